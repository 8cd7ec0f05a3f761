* P_REF, eight unit pfets in parallel
.subckt fvref_ref vdd vss ibias vref

* four rows of two fingers (S D S), each drain shared by its two fingers
* eight units: the S_ref half of the 8 x 7 ratio, drain leakage near 0.15 pA at 70 C
XP1 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP2 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP3 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP4 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP5 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP6 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP7 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP8 vss vss ibias vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
