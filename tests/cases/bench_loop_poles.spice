* test input for tests/benches.test: the loop cells as a two-pole OTA, an inner RC pole and the output resistor into the 10 pF load, in unity feedback
.subckt biopot_ota INN INP OUT IBIAS VDD VSS
EGAIN A VSS INP INN {gain}
RINNER A B {inner_ohm}
CINNER B VSS {inner_farad}
EBUFFER C VSS B VSS 1
ROUT C OUT {output_ohm}
.ends
.subckt biopot_mim INN INP XN XP OUT VREF
RBACK OUT XN 1
RTIE XP VREF 1
.ends
.subckt biopot_pres XN XP OUT VREF IBIAS RST VDD VSS
RBIAS IBIAS VSS 1Meg
.ends
