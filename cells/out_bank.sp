* ------------------------------------------------------------------------------
* out_bank.sp  Four cascoded 10 uA sink mirrors
* ------------------------------------------------------------------------------

.subckt out_bank VDD VSS ENB NGATE NCASC XREF IOUT0 IOUT1 IOUT2 IOUT3

* Every branch is four copies of one sink unit (2.5 uA, 7.9/8.6, Vov near
* 0.15 V) under four copies of one cascode unit (2.8/1, W/L three times the
* sink's). The sink unit has twice the 34 um2 that output-to-output matching
* needs, because the error of the diode-to-output ratio is common to the
* outputs and adds to the core's in the absolute current. The cascode unit
* is kept small so that NCASC charges as fast as NGATE at wake-up. The
* core's base units and the trim DAC's current enter at NGATE, ICASC at
* NCASC. VDD is not used in this block.

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------

* cascode
xmrc0 NGATE NCASC XREF VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc1 NGATE NCASC XREF VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc2 NGATE NCASC XREF VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc3 NGATE NCASC XREF VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18

* diode
xmrs0 XREF  NGATE VSS  VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs1 XREF  NGATE VSS  VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs2 XREF  NGATE VSS  VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs3 XREF  NGATE VSS  VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* The long diode's extra overdrive sets the sink drain just above its Vdsat
* at every corner.
xmcb  NCASC NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=10  ad=0.464 as=0.464 pd=3.78 ps=3.78

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* output 0
xmc00 IOUT0 NCASC X0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc01 IOUT0 NCASC X0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc02 IOUT0 NCASC X0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc03 IOUT0 NCASC X0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xms00 X0    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms01 X0    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms02 X0    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms03 X0    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* output 1
xmc10 IOUT1 NCASC X1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc11 IOUT1 NCASC X1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc12 IOUT1 NCASC X1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc13 IOUT1 NCASC X1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xms10 X1    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms11 X1    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms12 X1    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms13 X1    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* output 2
xmc20 IOUT2 NCASC X2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc21 IOUT2 NCASC X2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc22 IOUT2 NCASC X2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc23 IOUT2 NCASC X2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xms20 X2    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms21 X2    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms22 X2    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms23 X2    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* output 3
xmc30 IOUT3 NCASC X3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc31 IOUT3 NCASC X3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc32 IOUT3 NCASC X3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc33 IOUT3 NCASC X3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xms30 X3    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms31 X3    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms32 X3    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xms33 X3    NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* long switches keep their leakage off NGATE at 125 C
xmoffg NGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmoffc NCASC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends out_bank
