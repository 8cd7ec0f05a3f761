turtau loop_open: loop gain with the - side electrode open, cut at the OTA output by a Tian probe
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9
vsign sn 0 dc 0.9
.include benches/fixture.inc

* open electrode on the - side: 1 GOhm of contact leakage in place of the skin model, 20 pF of lead to vss
clead en 0 20p
.control
alter ren = 1e9
alter cen = 1e-18
.endc

.include benches/loop.inc
.include benches/bias_probe.inc
.end
