* bias figures from the run's first operating point
* isrc_pa is a device query, so it reads the state of the last analysis unless the deck saved
* the vector. Decks whose analyses take other operating points print those as isrc_NAME_pa.
.control
setplot op1
let isrc_pa = 1e12 * @m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id]
let vref_v = v(xdut.vref)
let vinp_dc_v = v(xdut.ota_p)
let vinn_dc_v = v(xdut.ota_n)
* ND1's drain is the node under its cascode NC1; g, NC1's drain, sits one cascode higher
let nd1_vds_min_v = 10
foreach node xdut.xpr.xcore.px1 xdut.xpr.xcore.px2 xdut.xpr.xcore.px3 xdut.xpr.xcore.px4 xdut.xpr.xcore.px5 xdut.xpr.xcore.px6 xdut.xpr.xcore.px7 xdut.xpr.xcore.px8 xdut.xpr.xcore.px9 xdut.xpr.xcore.nx1 xdut.xpr.xcore.nx2 xdut.xpr.xcore.nx3 xdut.xpr.xcore.nx4 xdut.xpr.xcore.nx5 xdut.xpr.xcore.nx6 xdut.xpr.xcore.nx7 xdut.xpr.xcore.nx8 xdut.xpr.xcore.nx9
  if v($node) < nd1_vds_min_v
    let nd1_vds_min_v = v($node)
  end
end
let g_min_v = 10
foreach node xdut.xpr.pg1 xdut.xpr.pg2 xdut.xpr.pg3 xdut.xpr.pg4 xdut.xpr.pg5 xdut.xpr.pg6 xdut.xpr.pg7 xdut.xpr.pg8 xdut.xpr.pg9 xdut.xpr.ng1 xdut.xpr.ng2 xdut.xpr.ng3 xdut.xpr.ng4 xdut.xpr.ng5 xdut.xpr.ng6 xdut.xpr.ng7 xdut.xpr.ng8 xdut.xpr.ng9
  if v($node) < g_min_v
    let g_min_v = v($node)
  end
end
echo "isrc_pa = $&isrc_pa"
echo "vref_v = $&vref_v"
echo "vinp_dc_v = $&vinp_dc_v"
echo "vinn_dc_v = $&vinn_dc_v"
echo "nd1_vds_min_v = $&nd1_vds_min_v"
echo "g_min_v = $&g_min_v"
.endc
