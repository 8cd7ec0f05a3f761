turtau zin: input impedance of inp, of inn and of both together, full setting
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

* Each admittance is the source's current over the voltage at the pin, behind the skin model.
vdd vdd 0 dc {vdd}
vsigp sp 0 dc 0.9 ac 0
vsign sn 0 dc 0.9 ac 0
.include benches/fixture.inc
xdut vdd 0 ep en vcm out ib sel1 sel0 turtau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vsigp acmag = 1
ac dec 20 0.1 1k
let yp_re = real(-i(vsigp) / v(ep))
let yp_im = imag(-i(vsigp) / v(ep))

alter vsigp acmag = 0
alter vsign acmag = 1
ac dec 20 0.1 1k
let yn_re = real(-i(vsign) / v(en))
let yn_im = imag(-i(vsign) / v(en))

* common mode: both pins together, the admittance is the sum of both currents
alter vsigp acmag = 1
ac dec 20 0.1 1k
let ycm_re = real(-2 * (i(vsigp) + i(vsign)) / (v(ep) + v(en)))
let ycm_im = imag(-2 * (i(vsigp) + i(vsign)) / (v(ep) + v(en)))

let yp_re = ac1.yp_re
let yp_im = ac1.yp_im
let yn_re = ac2.yn_re
let yn_im = ac2.yn_im
wrdata zin.txt yp_re yp_im yn_re yn_im ycm_re ycm_im
.endc
.include benches/bias_probe.inc
.end
