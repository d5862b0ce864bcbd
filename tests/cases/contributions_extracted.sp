* small macro for the grouping tests, renamed as extraction does

.subckt ztc_core VDD VSS ENI ENB IBANK ICASC ITHR
X0 t pcb net_22_56_54_76 VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X1 VDD pin net_7_10_54_76 VDD sky130_fd_pr__pfet_01v8 w=24 l=1
X2 psi pin pxi VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
X3 s2 t VSS sky130_fd_pr__res_high_po_1p41 l=23.5
X4 pin pcb pxi VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X5 VDD psi VSS sky130_fd_pr__res_high_po_0p69 l=100
X6 VSS s1 d VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
X7 net_22_56_54_76 pin pst1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
X8 pst1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=100
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X10 pcb pcb pscb VDD sky130_fd_pr__pfet_01v8 w=2 l=3
X11 pscb VDD VSS sky130_fd_pr__res_high_po_0p69 l=100
X12 d pcb pxd VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X13 pxd pin net_3_14_15_92 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
X14 VDD net_3_14_15_92 VSS sky130_fd_pr__res_high_po_0p69 l=100
X15 ITHR pcb pxr VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X16 psr pin pxr VDD sky130_fd_pr__pfet_01v8 w=64.8 l=0.35
X17 VDD psr VSS sky130_fd_pr__res_high_po_0p69 l=111.2
X18 d t VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
X19 s1 s2 VSS sky130_fd_pr__res_high_po_1p41 l=23.5
X20 VSS s1 VSS sky130_fd_pr__res_high_po_1p41 l=23.5
X21 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.5
X22 sf d pin VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5
X23 VSS sf VSS sky130_fd_pr__res_high_po_0p35 l=19.1
X24 IBANK pcb pxb1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X25 pxb1 pin psb1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
X26 VDD psb1 VSS sky130_fd_pr__res_high_po_0p69 l=100
X27 ICASC pcb pxc VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X28 psc pin pxc VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
X29 VDD psc VSS sky130_fd_pr__res_high_po_0p69 l=100
X30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
X31 VDD ENI pin VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X32 net_7_10_54_76 pcb t VDD sky130_fd_pr__pfet_01v8 w=8 l=1
Cw0 pin pcb 7.5e-15
Cw1 net_22_56_54_76 VSS 2.2e-16
.ends ztc_core

.subckt out_bank VDD VSS ENB NGATE NCASC IOUT0 IOUT1 IOUT2 IOUT3
xmrs0 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=6.1
xms00 IOUT0 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=6.1
.ends out_bank

.subckt en_buf VDD VSS EN ENI ENB
xmp1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xmn1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends en_buf
