* tune_decode: sel1 sel0 to the thermometer code of tune_mirror (00 full, 01 half, 10 third, 11 quarter)

.subckt tune_decode vdd vss sel1 sel0 t1 t2 t3 t1_b t2_b t3_b

* t1 = sel1 | sel0
XT1B sel1 sel0 vss vss vdd vdd t1_b sky130_fd_sc_hd__nor2_1
XT1 t1_b vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1

* t2 = sel1
XT2B sel1 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
XT2 t2_b vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1

* t3 = sel1 & sel0
XT3B sel1 sel0 vss vss vdd vdd t3_b sky130_fd_sc_hd__nand2_1
XT3 t3_b vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1

.ends tune_decode
