.subckt pass_unit VIN GATE VOUT VSS
xm VIN GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=1 ad=10 as=10 pd=41 ps=41
.ends
.subckt pass_array VIN GATE VOUT VSS
x1 VIN GATE VOUT VSS pass_unit
x2 VIN GATE VOUT VSS pass_unit
.ends
