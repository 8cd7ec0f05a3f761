turtau ac: band-pass response at the four settings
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
let supply = v(vdd)
set supply_v = "$&supply"

* full 00, half 01, third 10, quarter 11
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_full.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_full_pa = $&isrc"

alter vsel0 dc = $supply_v
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_half.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_half_pa = $&isrc"

alter vsel0 dc = 0
alter vsel1 dc = $supply_v
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_third.txt gain
let isrc = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
echo "isrc_third_pa = $&isrc"

alter vsel0 dc = $supply_v
op
let level_p = v(xdut.ota_p)
let level_n = v(xdut.ota_n)
echo "vinp_dc_quarter_v = $&level_p"
echo "vinn_dc_quarter_v = $&level_n"
ac dec 20 0.01 100k
let gain = mag(v(out))
wrdata ac_quarter.txt gain
.endc
.include benches/bias_probe.inc
.end
