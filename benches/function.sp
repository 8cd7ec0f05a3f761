turtau function: 100 Hz tone through the electrodes, whole IP in a transient
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

vdd vdd 0 dc {vdd}
* 1 mV differential, 0.1 V at out
vsigp sp 0 dc 0.9 sin(0.9 0.5m 100)
vsign sn 0 dc 0.9 sin(0.9 0.5m 100 0 0 180)
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
tran 20u 50m
let vin = v(sp) - v(sn)
let vout = v(out)
wrdata function.txt vin vout
echo "frequency = 100" > tone.txt
echo "cycles = 3" >> tone.txt
.endc
.include benches/bias_probe.inc
.end
