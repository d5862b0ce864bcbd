* ready_det as Magic names an extracted netlist, cut to the sinks
.subckt ready_det VDD VSS ENI ENB NGATE NCASC READY
X0 lag1 lag2 VSS sky130_fd_pr__res_high_po_0p35 l=15
X11 VSS rg VSS VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=1.885 ps=13.58 w=6.5 l=13
X13 VSS ENB rg VSS sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=1
X20 xr rg VSS VSS sky130_fd_pr__nfet_01v8 ad=2.291 pd=16.38 as=2.291 ps=16.38 w=7.9 l=8.6
X21 VSS NGATE xt VSS sky130_fd_pr__nfet_01v8 ad=2.291 pd=16.38 as=2.291 ps=16.38 w=7.9 l=8.6
X22 cmp NCASC xr VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=1
Cw0 rg VSS 1.1e-14
.ends
