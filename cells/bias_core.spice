* turtau bias: specific-current source, tuning mirror and floating reference P_REF
.subckt bias_core vdd vss sel1 sel0 vref
Xdecode vdd vss sel1 sel0 t1 t2 t3 t1_b t2_b t3_b tune_decode
Xsource vdd vss isrc sbcs
Xtune vdd vss isrc t1 t2 t3 t1_b t2_b t3_b vref tune_mirror
Xref vdd vss vref vref fvref_ref
* P_REF's n-well at vref, 14.97 um^2 and 15.54 um, in no MOS model
Dw_pref vss vref sky130_fd_pr__model__parasitic__diode_ps2nw area=14.97 pj=15.54

* wire loads, estimated
Cw_isrc isrc vss 10f
* vref runs to P_REF and to the 2N followers of both chains
Cw_vref vref vss 60f
.ends bias_core
