* deliberate test input: a pfet card whose two bins disagree on jss
.subckt sky130_fd_pr__pfet_01v8 d g s b
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w}
.model pshort_model.0 pmos
+ level = 54 tnom = 30 tempmod = 0 permod = 1
+ jss = 2.1483E-5 jsws = 8.04E-10 njs = 1.3632 xtis = 5.2
.model pshort_model.1 pmos
+ level = 54 tnom = 30 tempmod = 0 permod = 1
+ jss = 4.2966E-5 jsws = 8.04E-10 njs = 1.3632 xtis = 5.2
.ends sky130_fd_pr__pfet_01v8
