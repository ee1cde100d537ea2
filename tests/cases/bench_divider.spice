* test input for tests/benches.test: biopot_amp as a gain on the difference of two dividers, one from each input to VREF
.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
RPTOP INP A {inp_top_ohm}
RPBOTTOM A VREF {inp_bottom_ohm}
RNTOP INN B {inn_top_ohm}
RNBOTTOM B VREF {inn_bottom_ohm}
EGAIN OUT VSS A B {gain}
RBIAS IBIAS VSS 1Meg
VXN XN VREF dc 0
VXP XP VREF dc 0
.ends
