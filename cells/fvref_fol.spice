* floating vref follower, ND1 under ND2, g = cm - vref
.subckt fvref_fol vdd vss vref cm g

* ND1, isolated p-well at vss
* one unit of 0.5/20: W = 0.42 at L = 20 fails the ss model bin
* a single unit keeps the p-well small, so the g-node leakage stays near 0.2 pA at 70 C
XND1 g vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ND2, isolated p-well at g
* identical to ND1
XND2 vdd cm g g sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
