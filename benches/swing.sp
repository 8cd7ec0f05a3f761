turtau swing: the stated input range's tone at 5 Hz, full setting, mean and gain of out
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

* 5 mV peak differential at 1.8 V and above, 4 mV at 1.62 V where out's window is narrowest
.param amplitude = {vdd < 1.7 ? 4m : 5m}

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 ac 0.5 sin(0.9 {amplitude / 2} 5)
vsign sn 0 dc 0.9 ac 0.5 180 sin(0.9 {amplitude / 2} 5 0 0 180)
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

* the stated amplitude as a node, so that the control block can write it down
vamplitude amplitude 0 dc {amplitude}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_op = v(out)
let stated = v(amplitude)
echo "out_op = $&out_op" > swing.txt
echo "amplitude = $&stated" >> swing.txt
echo "frequency = 5" >> swing.txt
echo "cycles = 1" >> swing.txt

* small-signal response of the same run, read at 100 Hz for the passband gain and at 5 Hz
* for the tone's own gain. The tone is compared at 5 Hz because the high-pass corner
* already moves the gain there by a few tenths of a dB from its passband value.
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_full.txt gain

* Six cycles from the operating point. The post measures the last one and compares its mean with
* the cycle before, because out's mean settles with the high-pass corner. Five cycles left the
* slowest corner run (ss_cold at 1.98 V) 3.8 uV apart against the 10 uV allowed.
save v(sp) v(sn) v(out)
tran 1m 1.2 0 1m
let vin = v(sp) - v(sn)
let vout = v(out)
wrdata swing_tone.txt vin vout
.endc
.include benches/bias_probe.inc
.end
