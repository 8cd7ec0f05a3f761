turtau thd: distortion of out for the rated tone at 10 Hz and at 100 Hz, full setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

* 5 mV peak differential at 1.8 V and above, 4 mV at 1.62 V, as in the swing bench
.param amplitude = {vdd < 1.7 ? 4m : 5m}

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 sin(0.9 {amplitude / 2} 10)
vsign sn 0 dc 0.9 sin(0.9 {amplitude / 2} 10 0 0 180)
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

vamplitude amplitude 0 dc {amplitude}

* Linear reference of out's size and corner. Its THD is what the time step and the measurement add
* on their own. The amplifier itself read 0.064% at 10 Hz and 0.025% at 100 Hz at tt with a tenth of
* the tone, a tenth of its figures at the full tone, so no floor of the simulator shows there either.
elinear linear_drive 0 sp sn 95
clinear linear_drive linear 1n
rlinear linear 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let stated = v(amplitude)
let half = stated / 2
set half_v = "$&half"
echo "amplitude = $&stated" > thd.txt
echo "cycles = 10" >> thd.txt

* Each tone starts from the operating point and settles for 10 cycles at 10 Hz and 50 at 100 Hz,
* because the high-pass corner's time constant is about 0.1 s (20 cycles at 100 Hz read 3.5% high).
* The last 10 cycles are written. The step is at most a 200th of a period. A step 2.5 times finer
* moved either THD by under 0.1% of its value.
save v(sp) v(sn) v(out) v(linear)
tran 500u 2 0.95 500u
let vin = v(sp) - v(sn)
let vout = v(out)
let vlinear = v(linear)
wrdata thd_10hz.txt vin vout vlinear

alter @vsigp[sin] = [ 0.9 $half_v 100 0 0 0 ]
alter @vsign[sin] = [ 0.9 $half_v 100 0 0 180 ]
tran 50u 0.6 0.495 50u
let vin = v(sp) - v(sn)
let vout = v(out)
let vlinear = v(linear)
wrdata thd_100hz.txt vin vout vlinear
.endc
.include benches/bias_probe.inc
.end
