* test input for tests/benches.test: biopot_amp as a resistor from OUT back to INP, whose thermal noise is the input noise
.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
RNOISE OUT INP {noise_ohm}
RSUPPLY VDD VSS {supply_ohm}
RBIAS IBIAS VSS {bias_ohm}
VXN XN VREF dc 0
VXP XP VREF dc 0
.ends
