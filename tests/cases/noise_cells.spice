* a typed netlist of the record's three devices
.subckt ztc_core VDD VSS PIN PS D
X3 VDD PS VSS sky130_fd_pr__res_high_po_0p69 l=50
X4 D PIN PS VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
.ends ztc_core
.subckt out_bank VSS NGATE XREF
X0 XREF NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6
.ends out_bank
