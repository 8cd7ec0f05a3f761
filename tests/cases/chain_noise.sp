One pseudo-resistor chain at zero bias: kit noise, admittance and DC resistance
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/cells/pr_core.spice
.option gmin=1e-18
.temp 27

vdd vdd 0 dc 1.8
iref 0 vref dc 20p

* chain p from a quiet end at 0.85 V to a node held at 0.85 V through a noiseless 1 GOhm
vend end 0 dc 0.85
vpa end pa dc 0
vpb x pb dc 0
vhold hold 0 dc 0.85 ac 0
rhold hold x 1g noisy=0
itest 0 x dc 0 ac 1

* chain n idle, both ends at 0.85 V
xcore vdd 0 vref pa pb pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 end end nn1 nn2 nn3 nn4 nn5 nn6 nn7 nn8 nm1 nm2 nm3 nm4 nm5 nm6 nm7 nm8 nm9 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 pr_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(x) vhold dec 10 1 100
setplot noise1
wrdata chain_noise.txt onoise_spectrum
setplot op1

ac dec 10 1 100
let x_re = real(v(x))
let x_im = imag(v(x))
let va_re = real(v(pa))
let va_im = imag(v(pa))
let vb_re = real(v(pb))
let vb_im = imag(v(pb))
let ia_re = real(i(vpa))
let ia_im = imag(i(vpa))
let ib_re = real(i(vpb))
let ib_im = imag(i(vpb))
wrdata chain_ac.txt x_re x_im va_re va_im vb_re vb_im ia_re ia_im ib_re ib_im

* DC resistance: 10 mV across the chain, both ways
alter vhold dc = 0.855
op
let up = i(vpb)
alter vhold dc = 0.845
op
let down = i(vpb)
let r_dc = 0.01 / (op2.up - down)
echo "r_dc = $&r_dc" > chain_dc.txt
.endc
.end
