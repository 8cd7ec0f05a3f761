* turtau behavioural amplifier: the two pseudo-resistor ladders, C1 and C2, and the OTA as a transconductor
* The model cards (section_p1 .. section_n6, ota_fit) and the capacitances come from the model bench's
* block runs at 27 C and the kit's junction laws (params.spice in its run folder). bias carries Ibias
* in pA as a voltage, and the simulator's temperature sets the junctions and the thermal voltage.
.subckt turtau_model vss inp inn vcm out bias

* chain p from vcm to the + input, chain n from out to the - input
Nsection_p1 vcm p_n1 bias vss section_p1
Nsection_p2 p_n1 p_n2 bias vss section_p2
Nsection_p3 p_n2 p_n3 bias vss section_p3
Nsection_p4 p_n3 p_n4 bias vss section_p4
Nsection_p5 p_n4 p_n5 bias vss section_p5
Nsection_p6 p_n5 ota_p bias vss section_p6
Nsection_n1 out n_n1 bias vss section_n1
Nsection_n2 n_n1 n_n2 bias vss section_n2
Nsection_n3 n_n2 n_n3 bias vss section_n3
Nsection_n4 n_n3 n_n4 bias vss section_n4
Nsection_n5 n_n4 n_n5 bias vss section_n5
Nsection_n6 n_n5 ota_n bias vss section_n6

* C1 from the electrodes, C2 to vcm and to out
C1p ota_p inp {c1p}
C1n ota_n inn {c1n}
C2p ota_p vcm {c2p}
C2n ota_n out {c2n}

* OTA input and output nodes, wiring included
Cin_p ota_p vss {cin_p}
Cin_n ota_n vss {cin_n}
Cout out vss {c_out}
Namp ota_p ota_n out vss ota_fit
.ends turtau_model
