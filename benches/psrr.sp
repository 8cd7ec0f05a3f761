turtau psrr: differential gain against the gain from a ripple on vdd or vss to out, full setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

vdd vdd 0 dc {vdd} ac 0
* the IP's own ground pin, so that a ripple can ride on it
vvss vss 0 dc 0 ac 0
vsigp sp 0 dc 0.9 ac 0.5
vsign sn 0 dc 0.9 ac 0.5 180
.include benches/fixture.inc
xdut vdd vss ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10 20k
let gdm = mag(v(out))

* electrodes quiet from here on
alter vsigp acmag = 0
alter vsign acmag = 0
alter vdd acmag = 1
ac dec 20 10 20k
let gvdd = mag(v(out))

* vcm taken from vdd as 0.58 vdd, so the ripple rides on it too
alter vvcm acmag = 0.58
ac dec 20 10 20k
let gvdd_vcm = mag(v(out))

alter vvcm acmag = 0
alter vdd acmag = 0
alter vvss acmag = 1
ac dec 20 10 20k
let gvss = mag(v(out))

let gdm = ac1.gdm
let gvdd = ac2.gvdd
let gvdd_vcm = ac3.gvdd_vcm
wrdata psrr.txt gdm gvdd gvdd_vcm gvss
.endc
.include benches/bias_probe.inc
.end
