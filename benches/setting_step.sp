turtau setting_step: out's DC step from the full to the quarter setting, referred to the input
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu
* The step is a few mV at out, on nodes that the chains hold through pA. The default abstol of 1 pA
* is as large as a chain's whole current and vntol of 1 uV is near the resolution we need, so both
* are tightened. reltol stays at 1e-3, because 3e-4 and 1e-4 left the source at its zero-current
* state at ss_cold. Six tolerance sets at tt and 70 C and at ss_cold gave steps within 0.31 mV of
* each other at out (3 uV at the input).
.option abstol=1e-17 vntol=1e-9

vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 ac 0.5
vsign sn 0 dc 0.9 ac 0.5 180
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
let out_full = v(out)
echo "out_full_v = $&out_full" > setting_step.txt
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_full_pa = $&isrc"
ac lin 1 100 100
let gain = mag(v(out))
echo "gain_full = $&gain" >> setting_step.txt

* quarter setting, 11
alter vsel1 dc = $supply_v
alter vsel0 dc = $supply_v
op
let step = v(out) - op1.out_full
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "step_out_v = $&step" >> setting_step.txt
echo "isrc_quarter_pa = $&isrc" >> setting_step.txt
ac lin 1 100 100
let gain = mag(v(out))
echo "gain_quarter = $&gain" >> setting_step.txt
.endc
.include benches/bias_probe.inc
.end
