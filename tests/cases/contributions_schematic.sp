* small macro for the grouping tests, schematic names

.subckt ztc_core VDD VSS ENI ENB IBANK ICASC ITHR
xmhi   D    T    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
xmlo1  D    S1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
xrs1   T    S2   VSS sky130_fd_pr__res_high_po_1p41 l=23.5
xrs2   S2   S1   VSS sky130_fd_pr__res_high_po_1p41 l=23.5
xrs3   S1   VSS  VSS sky130_fd_pr__res_high_po_1p41 l=23.5
xmf    PIN  D    SF   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5
+ ad=0.348 as=0.348
xrf1   SF   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrpi   VDD  PSI  VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpi   PXI  PIN  PSI  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmci   PIN  PCB  PXI  VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrcb   VDD  PSCB VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpb   PCB  PCB  PSCB VDD sky130_fd_pr__pfet_01v8 w=2 l=3
xrpd   VDD  PSD  VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpd   PXD  PIN  PSD  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmcd   D    PCB  PXD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrpt1  VDD  PST1 VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpt1  PXT1 PIN  PST1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmct1  T    PCB  PXT1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrpt2  VDD  PST2 VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpt2  PXT2 PIN  PST2 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmct2  T    PCB  PXT2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrpb1  VDD  PSB1 VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpb1  PXB1 PIN  PSB1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmcb1  IBANK PCB PXB1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrpc   VDD  PSC  VSS sky130_fd_pr__res_high_po_0p69 l=100
xmpc   PXC  PIN  PSC  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35
xmcc   ICASC PCB PXC  VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xrpr   VDD  PSR  VSS sky130_fd_pr__res_high_po_0p69 l=111.2
xmpr   PXR  PIN  PSR  VDD sky130_fd_pr__pfet_01v8 w=64.8 l=0.35
xmcr   ITHR PCB  PXR  VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xmepg  PIN  ENI  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmend  D    ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cw_d   D    VSS  10f
.ends ztc_core

.subckt out_bank VDD VSS ENB NGATE NCASC IOUT0 IOUT1 IOUT2 IOUT3
xmrs0 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=6.1
xms00 IOUT0 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=6.1
.ends out_bank

.subckt en_buf VDD VSS EN ENI ENB
xmp1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
xmn1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends en_buf
