turtau noise: input-referred noise, full setting, with each chain's thermal noise taken as 4kT Re(Y)
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
* Default sparse solver: KLU breaks .noise.
.option gmin=1e-18

vdd vdd 0 dc {vdd}
vsignal sp sn dc 0 ac 1
vbase sn 0 dc 0.9
.include benches/fixture.inc

* turtau with zero-volt probes at both ends of each chain and a test current into each OTA input.
* The kit's channel noise at V_DS = 0 gives a chain a small part of its thermal noise, so the post
* script adds 4kT Re(Y_bb) of each chain, from the admittances that the probes measure.
.subckt turtau_noise vdd vss inp inn vcm out ib sel1 sel0
Xbias vdd vss sel1 sel0 vref bias_core
Xpr vdd vss vref pa pb na nb pr_block
vpa vcm pa dc 0
vpb ota_p pb dc 0
vna out na dc 0
vnb ota_n nb dc 0
Xamp vdd vss inp inn vcm out out ib ota_p ota_n amp_core
itest_p vss ota_p dc 0 ac 0
itest_n vss ota_n dc 0 ac 0
.ends turtau_noise
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(out) vsignal dec 20 0.5 2k
setplot noise1
wrdata noise.txt inoise_spectrum

* the same grid three times: signal, test current into ota_p, test current into ota_n
ac dec 20 0.5 2k
let out_re = real(v(out))
let out_im = imag(v(out))
let pva_re = real(v(xdut.pa))
let pva_im = imag(v(xdut.pa))
let pvb_re = real(v(xdut.pb))
let pvb_im = imag(v(xdut.pb))
let pia_re = real(i(v.xdut.vpa))
let pia_im = imag(i(v.xdut.vpa))
let pib_re = real(i(v.xdut.vpb))
let pib_im = imag(i(v.xdut.vpb))
let nva_re = real(v(xdut.na))
let nva_im = imag(v(xdut.na))
let nvb_re = real(v(xdut.nb))
let nvb_im = imag(v(xdut.nb))
let nia_re = real(i(v.xdut.vna))
let nia_im = imag(i(v.xdut.vna))
let nib_re = real(i(v.xdut.vnb))
let nib_im = imag(i(v.xdut.vnb))
wrdata ac_signal.txt out_re out_im pva_re pva_im pvb_re pvb_im pia_re pia_im pib_re pib_im nva_re nva_im nvb_re nvb_im nia_re nia_im nib_re nib_im

alter vsignal acmag = 0
alter i.xdut.itest_p acmag = 1
ac dec 20 0.5 2k
let out_re = real(v(out))
let out_im = imag(v(out))
let pva_re = real(v(xdut.pa))
let pva_im = imag(v(xdut.pa))
let pvb_re = real(v(xdut.pb))
let pvb_im = imag(v(xdut.pb))
let pia_re = real(i(v.xdut.vpa))
let pia_im = imag(i(v.xdut.vpa))
let pib_re = real(i(v.xdut.vpb))
let pib_im = imag(i(v.xdut.vpb))
wrdata ac_test_p.txt out_re out_im pva_re pva_im pvb_re pvb_im pia_re pia_im pib_re pib_im

alter i.xdut.itest_p acmag = 0
alter i.xdut.itest_n acmag = 1
ac dec 20 0.5 2k
let out_re = real(v(out))
let out_im = imag(v(out))
let nva_re = real(v(xdut.na))
let nva_im = imag(v(xdut.na))
let nvb_re = real(v(xdut.nb))
let nvb_im = imag(v(xdut.nb))
let nia_re = real(i(v.xdut.vna))
let nia_im = imag(i(v.xdut.vna))
let nib_re = real(i(v.xdut.vnb))
let nib_im = imag(i(v.xdut.vnb))
wrdata ac_test_n.txt out_re out_im nva_re nva_im nvb_re nvb_im nia_re nia_im nib_re nib_im
.endc
.include benches/bias_probe.inc
.end
