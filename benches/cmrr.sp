turtau cmrr: differential and common-mode gain, full setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 ac 0.5
vsign sn 0 dc 0.9 ac 0.5 180
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 10 10 100
let gdm = mag(v(out))

* both electrodes in phase, 1 V common mode
alter vsigp acmag = 1
alter vsign acmag = 1
alter vsign acphase = 0
ac dec 10 10 100
let gcm = mag(v(out))
let gdm = ac1.gdm
wrdata cmrr.txt gdm gcm
.endc
.include benches/bias_probe.inc
.end
