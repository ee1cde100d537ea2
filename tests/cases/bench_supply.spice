* test input for tests/benches.test: biopot_amp as a gain on the input difference plus a fixed part of VDD
.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
EGAIN A VSS INP INN {gain}
ESUPPLY OUT A VDD VSS {supply_gain}
RBIAS IBIAS VSS 1Meg
VXN XN VREF dc 0
VXP XP VREF dc 0
.ends
