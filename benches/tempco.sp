turtau tempco: full-setting response from 0 to 70 C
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
* keep the source current of this operating point: a device query later reads the 70 C state
save all @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
op

* the sweep overrides the corner's own temperature
option temp=0
ac dec 20 0.01 1k
let gain = mag(v(out))
wrdata ac_t0.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
let isrc_now = isrc[0]
echo "isrc_t0_pa = $&isrc_now"

option temp=27
ac dec 20 0.01 1k
let gain = mag(v(out))
wrdata ac_t27.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
let isrc_now = isrc[0]
echo "isrc_t27_pa = $&isrc_now"

option temp=50
ac dec 20 0.01 1k
let gain = mag(v(out))
wrdata ac_t50.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
let isrc_now = isrc[0]
echo "isrc_t50_pa = $&isrc_now"

option temp=70
ac dec 20 0.01 1k
let gain = mag(v(out))
wrdata ac_t70.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
let isrc_now = isrc[0]
echo "isrc_t70_pa = $&isrc_now"
.endc
.include benches/bias_probe.inc
.end
