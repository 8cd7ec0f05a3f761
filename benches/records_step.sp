turtau record: electrode offset step of either sign, out and both OTA inputs from the operating point
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
.option klu

* step (V), event (s), length (s) and max_step (s) come from tools/records.py through --at; the deck
* has no defaults, so that a run without them fails
.csparam step = {step}
.csparam event = {event}
.csparam length = {length}
.csparam max_step = {max_step}

vdd vdd 0 dc {vdd}
* the step on the + electrode alone, through its skin model
vsigp sp 0 dc 0.9 pwl(0 0.9 {event} 0.9 {event + 1m} {0.9 + step})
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
echo "event = $&event" >> levels.txt
echo "step = $&step" >> levels.txt
let isrc_op = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_op_pa = $&isrc_op"

* The long quiet tail sets the cost, so the step is capped rather than the point count.
save out xdut.ota_p xdut.ota_n @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
tran 1m $&length 0 $&max_step
let inp = v(xdut.ota_p)
let inn = v(xdut.ota_n)
let isrc = @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
wrdata record.txt out inp inn isrc
.endc
.include benches/bias_probe.inc
.end
