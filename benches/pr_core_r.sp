pr_core chain_r: small-signal resistance of chain p at 20 pA into vref
* gmin 1e-18 S, six decades under the 1.25 pS of one segment
.option gmin=1e-18
* KLU: the default sparse solver took 6 minutes for one operating point at ss_cold, KLU 10 s
.option klu

vdd vdd 0 dc {vdd}
iref 0 vref dc 20p
vpa pa 0 dc 0.855
vpb pb 0 dc 0.845
vna na 0 dc 0.85
vnb nb 0 dc 0.85
.include cells/pr_wells.spice
.include cells/pr_block.spice
xblk vdd 0 vref pa pb na nb pr_block

* R = dV/dI from +10 mV and -10 mV across the chain, which cancels the wells' own leakage
.control
set num_threads=1
op
let i_forward = -i(vpa)
let vref_v = v(vref)
* ND1's drain is the node under its cascode; g sits one cascode higher
let nd1_vds_min_v = 10
foreach node xblk.xcore.px1 xblk.xcore.px2 xblk.xcore.px3 xblk.xcore.px4 xblk.xcore.px5 xblk.xcore.px6 xblk.xcore.px7 xblk.xcore.px8 xblk.xcore.px9 xblk.xcore.nx1 xblk.xcore.nx2 xblk.xcore.nx3 xblk.xcore.nx4 xblk.xcore.nx5 xblk.xcore.nx6 xblk.xcore.nx7 xblk.xcore.nx8 xblk.xcore.nx9
  if v($node) < nd1_vds_min_v
    let nd1_vds_min_v = v($node)
  end
end
let g_min_v = 10
foreach node xblk.pg1 xblk.pg2 xblk.pg3 xblk.pg4 xblk.pg5 xblk.pg6 xblk.pg7 xblk.pg8 xblk.pg9 xblk.ng1 xblk.ng2 xblk.ng3 xblk.ng4 xblk.ng5 xblk.ng6 xblk.ng7 xblk.ng8 xblk.ng9
  if v($node) < g_min_v
    let g_min_v = v($node)
  end
end
let idd_na = -1e9 * i(vdd)
alter vpa dc = 0.845
alter vpb dc = 0.855
op
let i_reverse = -i(vpa)
let r_chain_gohm = 1e-9 * 0.02 / (op1.i_forward - i_reverse)
let i_forward_pa = 1e12 * op1.i_forward
let i_reverse_pa = 1e12 * i_reverse
echo "r_chain_gohm = $&r_chain_gohm"
echo "vref_v = $&op1.vref_v"
echo "nd1_vds_min_v = $&op1.nd1_vds_min_v"
echo "g_min_v = $&op1.g_min_v"
echo "idd_na = $&op1.idd_na"
echo "i_forward_pa = $&i_forward_pa"
echo "i_reverse_pa = $&i_reverse_pa"
.endc
.end
