Tian probe on a one-pole loop of known gain
* The loop gain is gm (r1 || rl) / (1 + s (r1 || rl) c1) = 75 at DC, one pole at 2.12 kHz.
g1 drive 0 load 0 1m
r1 drive 0 100k
c1 drive 0 1n
rl load 0 300k
vprobe drive load dc 0 ac 1
iprobe 0 load dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 10meg
let v_re = real(v(load))
let v_im = imag(v(load))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_v.txt v_re v_im i_re i_im
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 10 10meg
let v_re = real(v(load))
let v_im = imag(v(load))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_i.txt v_re v_im i_re i_im
.endc
.end
