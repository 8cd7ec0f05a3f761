turtau ibias_leak: Ibias at vref split into channel and junction currents, quarter setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu
.csparam supply = {vdd}

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9
vsign sn 0 dc 0.9
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

* Device names: the source's output, the tuning mirror's output stack from its schematic, and
* P_REF's six units as Magic numbers them in the extracted nine-segment core (the two dummies
* beside them have every terminal on vref and carry nothing). tools/records.py
* compares the units printed here with the XREF lines of cells/pr_core.spice and checks that the
* listed currents add up at vref, so a redrawn or renumbered core fails instead of reading the
* wrong devices.
.control
set num_threads=1
alter vsel1 dc = $&supply
alter vsel0 dc = $&supply
op
let vref = v(xdut.vref)
echo "vref = $&vref" > leak.txt
print @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id] >> leak.txt
print @m.xdut.xbias.xtune.xout_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_1.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_1.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xbias.xtune.xout_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_2.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_2.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xbias.xtune.xout_3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_3.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_3.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xbias.xtune.xout_4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_4.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_4.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xbias.xtune.xout_5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_5.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_5.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xbias.xtune.xout_6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xtune.xout_6.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xbias.xtune.xout_6.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x7.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x7.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x128.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x128.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x128.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x130.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x130.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x130.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x143.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x143.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x143.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x156.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x156.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x156.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @m.xdut.xpr.xcore.x163.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.xcore.x163.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpr.xcore.x163.msky130_fd_pr__pfet_01v8[ibs] >> leak.txt
print @d.xdut.xpr.dw_ref[id] >> leak.txt
.endc
.include benches/bias_probe.inc
.end
