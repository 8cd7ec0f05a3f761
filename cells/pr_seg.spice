* pseudo-resistor segment, two back-to-back groups of seven unit pfets
.subckt pr_seg a m b g

* group A, well at a
* seven units a group set S_ref/S_group = 8 x 7 with P_REF's eight units
* one strip of seven gates, inner diffusions uncontacted (0.21 um, shared)
XA1 a1 g a a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XA2 a2 g a1 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA3 a3 g a2 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA4 a4 g a3 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA5 a5 g a4 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA6 a6 g a5 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XA7 m g a6 a sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.0441 pd=1.42 ps=0.63

* group B, well at b
XB1 b1 g m b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XB2 b2 g b1 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB3 b3 g b2 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB4 b4 g b3 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB5 b5 g b4 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB6 b6 g b5 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XB7 b g b6 b sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
.ends
