* tune_mirror: I_B from the sbcs divided by 1, 2, 3 or 4 into P_REF

.subckt tune_mirror vdd vss iin t1 t2 t3 t1_b t2_b t3_b iout

* input units, each 1 pfet_01v8 unit as in the sbcs: a diode sits near 0.6 V at 5 to 20 pA
XIN0 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN1 iin gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 iin gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN3 iin gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate switches, 1 unit each
* A selected unit's gate goes to iin and a deselected one's to vdd, so only PMOS
* leakage of a few fA reaches iin and none reaches iout.
XON1 gate1 t1_b iin vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF1 gate1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON2 gate2 t2_b iin vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF2 gate2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XON3 gate3 t3_b iin vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF3 gate3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output, 1 unit: identical to each input unit, its drain is the only junction on iout
XOUT iout iin vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends tune_mirror
