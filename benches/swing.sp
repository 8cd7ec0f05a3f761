turtau swing: the stated input range's tone at 5 to 100 Hz, full setting, mean and gain of out
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

* 5 mV peak differential at 1.8 V and above, 4 mV at 1.62 V where out's window is narrowest
.param amplitude = {vdd < 1.7 ? 4m : 5m}
* the tone's frequency; the rows set 10, 30 and 100 Hz through their at points
.param frequency = 5
.csparam tone = {frequency}
* time steps a period of the tone, raised only to check the step's convergence
.param steps = 100
.csparam steps_per_period = {steps}

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 ac 0.5 sin(0.9 {amplitude / 2} {frequency})
vsign sn 0 dc 0.9 ac 0.5 180 sin(0.9 {amplitude / 2} {frequency} 0 0 180)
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

* Every tone is judged over windows of 0.2 s, whole cycles at each of 5, 10, 30 and 100 Hz, so the
* settling check between the last two windows is as strict at 100 Hz as at 5 Hz.
let cycles = 0.2 * tone
echo "out_op = $&out_op" > swing.txt
echo "amplitude = $&stated" >> swing.txt
echo "frequency = $&tone" >> swing.txt
echo "cycles = $&cycles" >> swing.txt

* small-signal response of the same run, read at 100 Hz for the passband gain and at the tone
* for its own gain, which the high-pass corner moves by a few tenths of a dB at 5 Hz
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_full.txt gain

* 1.2 s from the operating point, six windows, because out's mean settles with the high-pass
* corner whatever the tone (five left ss_cold at 1.98 V 3.8 uV from settled at 5 Hz). The post
* compares the last window with the one before. The step is 1 ms or a 100th of a period, whichever
* is shorter, for the run time. It has not converged: at tt and 100 Hz a 500th of a period reads the
* shift 5.8 uV larger (-49.4 against -43.6 uV), and that one run took 13 minutes.
let step = 1 / (steps_per_period * tone)
if step > 1m
  let step = 1m
end
set step = "$&step"
save v(sp) v(sn) v(out)
tran $step 1.2 0 $step
let vin = v(sp) - v(sn)
let vout = v(out)
wrdata swing_tone.txt vin vout
.endc
.include benches/bias_probe.inc
.end
