* scale parameters that the kit's parasitic well diode models expect
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1 sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1 sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1
