* ------------------------------------------------------------------------------
* ztcbias.sp  ZTC bias macro, top level
* ------------------------------------------------------------------------------

.include cells/en_buf.sp
.include cells/ztc_core.sp
.include cells/out_bank.sp
.include cells/ready_det.sp
.include cells/trim_dac.sp

.subckt ztcbias VDD VSS EN READY IOUT0 IOUT1 IOUT2 IOUT3
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbuf   VDD VSS EN ENI ENB                                          en_buf

* The core's base units and ICASC land on the bank's diodes, so the nets
* are named after the gates they set.
xcore  VDD VSS ENI ENB NGATE ISEG0 ISEG1 ISEG2 ISEG3 NCASC SUG      ztc_core
xdac   VDD VSS ENI SUG XREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      ISEG0 ISEG1 ISEG2 ISEG3 NGATE                               trim_dac
xbank  VDD VSS ENB NGATE NCASC XREF IOUT0 IOUT1 IOUT2 IOUT3        out_bank
xready VDD VSS ENI ENB NGATE NCASC READY                           ready_det
.ends ztcbias
