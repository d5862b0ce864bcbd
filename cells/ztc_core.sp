* ------------------------------------------------------------------------------
* ztc_core.sp  ZTC loop, pfet mirror, string and start-up
* ------------------------------------------------------------------------------

.subckt ztc_core VDD VSS ENI ENB IBASE ISEG0 ISEG1 ISEG2 ISEG3 ICASC SUG

* ------------------------------------------------------------------------------
* ZTC devices
* ------------------------------------------------------------------------------
* one unit for both, L >= 2 um keeps the Vds term of D's swing under 0.5%
* Longer units with a second M_LO centre the drift vertex better, but sink
* too little at the string's highest top and let the loop latch at 1.6 V.
xmhi   D   T    VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmlo1  D   S10  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* 20 equal segments, 1.41 um wide so poly CD stays small against the sheet spread
* The segment length sets tt near 9.58 uA, which centres the mismatch run's
* extremes at ff_rhigh and ss_rlow in 7 to 13 uA as far as function_typ allows.
xrs1   T    S19  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs2   S19  S18  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs3   S18  S17  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs4   S17  S16  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs5   S16  S15  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs6   S15  S14  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs7   S14  S13  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs8   S13  S12  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs9   S12  S11  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs10  S11  S10  VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs11  S10  S9   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs12  S9   S8   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs13  S8   S7   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs14  S7   S6   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs15  S6   S5   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs16  S5   S4   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs17  S4   S3   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs18  S3   S2   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs19  S2   S1   VSS sky130_fd_pr__res_high_po_1p41 l=23.65
xrs20  S1   VSS  VSS sky130_fd_pr__res_high_po_1p41 l=23.65

* ------------------------------------------------------------------------------
* Feedback device and compensation
* ------------------------------------------------------------------------------
* The degeneration (about 120 kOhm) keeps M_F's current from growing much
* as D rises, and its drop sets D about as high as the string top (1.30
* against 1.28 V at slow devices, low resistors and 125 C). Below 1.6 V the
* D load and the string units then lose headroom together, and the loop
* holds its current instead of running away to lift the string top. At
* 80 kOhm that case gave 15.3 uA at 1.5 V instead of 12.6.
* six series segments each, as drawn
xmf    PIN  D    SF   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf1   SF   SF1  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrf2   SF1  SF2  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrf3   SF2  SF3  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrf4   SF3  SF4  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrf5   SF4  SF5  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrf6   SF5  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
* copy of xmf, biases the cascode gate
xmfb   PCB  D    SFB  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrfb1  SFB  SFB1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrfb2  SFB1 SFB2 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrfb3  SFB2 SFB3 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrfb4  SFB3 SFB4 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrfb5  SFB4 SFB5 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrfb6  SFB5 VSS  VSS sky130_fd_pr__res_high_po_0p35 l=19.1

* dominant pole at D
* Two units hold 71.1 deg of margin at ss_cold with the larger
* degeneration, on the extracted core. A third one slowed the schematic's
* wake-up at ss_cold to 5.1 us.
xcd1   VSS  D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd2   VSS  D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Cascoded pfet mirror
* ------------------------------------------------------------------------------
* Every unit is a pfet with its own source resistor. The unit runs in weak
* inversion (gm/I near 20 /V), where the resistor's drop of about 0.06 V
* divides its threshold mismatch by 1 + gm*R, near 2. The wide, short
* device gives back that drop in Vsg, so the mirror input stays above
* 0.45 V at ss_cold. Its 25 um2 of gate keeps the gate capacitance of a
* 24/1 unit.
* The resistor is half its first length, because at slow devices and
* 125 C the string top sits near 1.29 V, and the full length's drop of
* 0.13 V there left the string's cascodes in triode below 1.6 V.
* The input unit is degenerated like the others, so that every ratio is a
* count of one unit at every corner and temperature.
* The layout draws each 72 um unit as six fingers of 12 um, in the same
* model bin. The junction areas below are those of one 72 um finger; the
* extracted netlist, on which every row runs, carries the drawn ones.
* cascode unit short and wide to keep its overdrive low

* input
xrpi   VDD  PSI  VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpi   PXI  PIN  PSI  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmci   PIN  PCB  PXI  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
* the narrow, long diode gives the extra overdrive that the cascode needs,
* and the unit's resistor lowers PCB with the units' sources
xrcb   VDD  PSCB VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb   PCB  PCB  PSCB VDD sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* D load, one unit
xrpd   VDD  PSD  VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpd   PXD  PIN  PSD  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcd   D    PCB  PXD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* string, four units
xrpt1  VDD  PST1 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpt1  PXT1 PIN  PST1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmct1  T    PCB  PXT1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpt2  VDD  PST2 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpt2  PXT2 PIN  PST2 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmct2  T    PCB  PXT2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpt3  VDD  PST3 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpt3  PXT3 PIN  PST3 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmct3  T    PCB  PXT3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpt4  VDD  PST4 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpt4  PXT4 PIN  PST4 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmct4  T    PCB  PXT4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output bank, two units straight into the bank's reference and two
* segments for the trim DAC, so that code 0 takes the same four units
* outer pair to the base, inner pair as segments, each pair about the centre
xrpb1  VDD  PSB1 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb1  PXB1 PIN  PSB1 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb1  IBASE PCB PXB1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb2  VDD  PSB2 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb2  PXB2 PIN  PSB2 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb2  ISEG0 PCB PXB2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb3  VDD  PSB3 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb3  PXB3 PIN  PSB3 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb3  ISEG1 PCB PXB3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb4  VDD  PSB4 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb4  PXB4 PIN  PSB4 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb4  IBASE PCB PXB4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* upper trim segments, dumped below code 0
xrpb5  VDD  PSB5 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb5  PXB5 PIN  PSB5 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb5  ISEG2 PCB PXB5 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb6  VDD  PSB6 VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpb6  PXB6 PIN  PSB6 VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcb6  ISEG3 PCB PXB6 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bank cascode bias, one unit
xrpc   VDD  PSC  VSS sky130_fd_pr__res_high_po_0p69 l=50
xmpc   PXC  PIN  PSC  VDD sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmcc   ICASC PCB PXC  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The injector is released on M_F's own current, sensed by a copy of M_F
* and its degeneration (drawn as xrf is). Sensing on the string top
* released it only after the mirror input had discharged, with D 0.1 to
* 0.2 V past its working point, and every wake-up overshot by 60 to 100%.
xmsn   X    D    SSN  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrsn1  SSN  SSN1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrsn2  SSN1 SSN2 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrsn3  SSN2 SSN3 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrsn4  SSN3 SSN4 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrsn5  SSN4 SSN5 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xrsn6  SSN5 VSS  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
* pull-up of 21 to 60% of M_F's final current over the corners, so the
* injector lets go below the working point and never holds on
xmsp   X    ENB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds the injector off while EN is low
xmsd   X    ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverter, small because it drives only the injector and the trim latches' enable
xmip   SUG  X    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin   SUG  X    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* three times the first injector's width, which lifts D in about 0.7 us at
* ss_cold
* The release on M_F's current, not this width, keeps D below its working point.
xmsu   D    SUG  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* minimum size, since they carry no current once the loop is off
xmepg  PIN  ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmend  D    ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ztc_core
