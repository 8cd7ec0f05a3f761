* turtau bias: specific-current source, tuning mirror and decoder; Ibias leaves at vref into P_REF
.subckt bias_core vdd vss sel1 sel0 vref
Xdecode vdd vss sel1 sel0 t1 t2 t3 t1_b t2_b t3_b tune_decode
Xsource vdd vss isrc sbcs
Xtune vdd vss isrc t1 t2 t3 t1_b t2_b t3_b vref tune_mirror

* wire loads, estimated
Cw_isrc isrc vss 10f
* vref route from the mirror to the core's pin
Cw_vref vref vss 10f
.ends bias_core
