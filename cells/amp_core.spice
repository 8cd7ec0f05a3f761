* turtau band-pass amplifier: OTA with C1 and C2; the chains of the core close the DC loop at ota_p and ota_n
* out is the OTA output and fb the feedback side of C2; the IP joins them, the loop bench cuts there.
.subckt amp_core vdd vss inp inn vcm out fb ib ota_p ota_n
Xota vdd vss ota_p ota_n out ib ota

* top plates face the OTA inputs, so the bottom plates' substrate load sits on the driven side
Xc1p ota_p inp cap_c1
Xc1n ota_n inn cap_c1
* C2: one unit of the C1 array, for a ratio that tracks
Xc2p ota_p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xc2n ota_n fb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* wire and plate loads, estimated
* C1 bottom plate, 10000 um^2 of metal3 at 12.4 aF/um^2
Cw_inp inp vss 124f
Cw_inn inn vss 124f
Cw_ota_p ota_p vss 15f
Cw_ota_n ota_n vss 15f
* coupling across C2 from the feedback route, kept under 5 fF
Cw_fb ota_n fb 2f
Cw_vcm vcm vss 10f
Cw_out out vss 30f
.ends amp_core
