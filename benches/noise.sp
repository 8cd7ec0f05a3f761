turtau noise: input-referred noise, full setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
* Default sparse solver: KLU breaks .noise.
.option gmin=1e-18

vdd vdd 0 dc {vdd}
vsignal sp sn dc 0 ac 1
vbase sn 0 dc 0.9
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(out) vsignal dec 20 0.5 2k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.include benches/bias_probe.inc
.end
