* test input for tests/benches.test: biopot_amp as a gain, a CR high-pass and an RC low-pass between buffers, its values given as parameters
.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
RIN INP SENSE {input_ohm}
EGAIN A VSS SENSE INN {gain}
CHIGH A H {high_pass_farad}
RHIGH H VSS {high_pass_ohm}
EHIGH B VSS H VSS 1
RLOW B L {low_pass_ohm}
CLOW L VSS {low_pass_farad}
ELOW OUT VSS L VSS 1
RSUPPLY VDD VSS {supply_ohm}
RBIAS IBIAS VSS {bias_ohm}
VXN XN VREF dc {xn_offset}
VXP XP VREF dc {xp_offset}
.ends
