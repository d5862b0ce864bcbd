* ------------------------------------------------------------------------------
* en_buf.sp  Enable buffer, two inverters
* ------------------------------------------------------------------------------

.subckt en_buf VDD VSS EN ENI ENB

* first stage
* Every device is 0.5 um long, because the minimum length leaked 570 nA
* with EN low at ff_hot.
xmp1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* drives every enable gate in the macro, about 0.2 pF
xmp2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends en_buf
