* test input for tests/benches.test: biopot_amp with a transistor whose model nokit no file defines
.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
EGAIN OUT VSS INP INN 100
MLOAD VDD VDD OUT VSS nokit W=1u L=1u
RBIAS IBIAS VSS 1Meg
VXN XN VREF dc 0
VXP XP VREF dc 0
.ends
