turtau startup: supply ramp from zero, time until the source stays within 10% of its operating-point current
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

* 10 us supply ramp; the operating point takes the dc value
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsigp sp 0 dc 0.9
vsign sn 0 dc 0.9
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let isrc_op = @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_op = $&isrc_op" > op.txt

* from all nodes at zero, as at power-up
* 300 ms: the source settles in 60 to 75 ms, and a late one must fail with a figure, not pass unseen
save @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
tran 100u 300m uic
let isrc = @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt isrc
.endc
.include benches/bias_probe.inc
.end
