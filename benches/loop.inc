* the loop cut at the OTA output by a Tian probe, and its two ac runs
* turtau with the OTA output cut from out; ota_out drives, out is the loaded side
.subckt turtau_cut vdd vss inp inn vcm out ib sel1 sel0
Xbias vdd vss sel1 sel0 vref bias_core
Xpr vdd vss vref vcm ota_p out ota_n pr_block
Xamp vdd vss inp inn vcm ota_out out ib ota_p ota_n amp_core
vprobe ota_out out dc 0 ac 1
iprobe vss out dc 0 ac 0
.ends turtau_cut
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau_cut

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 1m 100meg
let v_re = real(v(out))
let v_im = imag(v(out))
let i_re = real(i(v.xdut.vprobe))
let i_im = imag(i(v.xdut.vprobe))
wrdata loop_v.txt v_re v_im i_re i_im

alter v.xdut.vprobe acmag = 0
alter i.xdut.iprobe acmag = 1
ac dec 20 1m 100meg
let v_re = real(v(out))
let v_im = imag(v(out))
let i_re = real(i(v.xdut.vprobe))
let i_im = imag(i(v.xdut.vprobe))
wrdata loop_i.txt v_re v_im i_re i_im
.endc
