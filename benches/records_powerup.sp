turtau record: supply ramp from zero, out against its operating point
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
.option klu

* ramp (s), length (s) and max_step (s) come from tools/records.py through --at, with no defaults here
.csparam ramp = {ramp}
.csparam length = {length}
.csparam max_step = {max_step}

vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsigp sp 0 dc 0.9
vsign sn 0 dc 0.9
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_op = v(out)
let inp_op = v(xdut.ota_p)
let inn_op = v(xdut.ota_n)
echo "out_op = $&out_op" > levels.txt
echo "inp_op = $&inp_op" >> levels.txt
echo "inn_op = $&inn_op" >> levels.txt
echo "event = 0" >> levels.txt
echo "ramp = $&ramp" >> levels.txt
let isrc_op = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_op_pa = $&isrc_op"

* every node from zero, as at power-up
save out xdut.ota_p xdut.ota_n @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
tran 10u $&length 0 $&max_step uic
let inp = v(xdut.ota_p)
let inn = v(xdut.ota_n)
let isrc = @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
wrdata record.txt out inp inn isrc
.endc
.include benches/bias_probe.inc
.end
