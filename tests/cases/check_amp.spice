* stand-in for biopot_amp in tests/check.test, with tests/cases/check_sizing.tcl
.subckt biopot_core IBIAS VSS VREF RST
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
XMPA PM RST VREF VREF sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1
XMPB PM RST VREF VREF sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1
.ends

.subckt biopot_amp VDD VSS INP INN OUT VREF IBIAS RST
XCORE IBIAS VSS VREF RST biopot_core
R1 INP OUT 1e6
.ends
