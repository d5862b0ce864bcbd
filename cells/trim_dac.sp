* ------------------------------------------------------------------------------
* trim_dac.sp  Seven-bit trim of the bank reference, latched code
* ------------------------------------------------------------------------------

* The code u = TRIM + 64 is split as u = 32 t + f. The core's base units feed
* NGATE directly. Segments below t go to NGATE, segment t feeds the fine
* divider, which passes f/32 of it, and segments above t are dumped. The
* segment that feeds the divider is the next one to go whole to NGATE, so
* every carry step is one finger of the divider, whatever the segments'
* mismatch. Code 0 (t = 2, f = 0) takes the base and segments 0 and 1, the
* four units of the untrimmed macro.
.subckt trim_dac VDD VSS ENI SUG XREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ ISEG0 ISEG1 ISEG2 ISEG3 NGATE

* ------------------------------------------------------------------------------
* Latch control
* ------------------------------------------------------------------------------

* OPEN is high, latches open, while EN is low or while the core's start-up
* injector is on (SUG low). On a supply ramp with EN tied high the latches
* load the pins until the loop has started, and they close at the
* injector's release, before the outputs settle.
xmgp1  OPEN   ENI    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgp2  OPEN   SUG    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgn1  OPEN   ENI    OPENS  VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgn2  OPENS  SUG    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgbp  OPENB  OPEN   VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgbn  OPENB  OPEN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

* Every logic device is 1 um long, which keeps the power-down leakage of
* about a hundred gates far below its budget. Q follows TRIM while OPEN is
* high and holds it while OPEN is low.

* bit 6, the sign
xml6a  TRIM6  OPEN   M6     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml6b  TRIM6  OPENB  M6     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml6c  Q6     OPENB  M6     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml6d  Q6     OPEN   M6     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml6e  QB6    M6     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml6f  QB6    M6     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml6g  Q6     QB6    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml6h  Q6     QB6    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 5
xml5a  TRIM5  OPEN   M5     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml5b  TRIM5  OPENB  M5     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml5c  Q5     OPENB  M5     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml5d  Q5     OPEN   M5     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml5e  QB5    M5     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml5f  QB5    M5     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml5g  Q5     QB5    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml5h  Q5     QB5    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4
xml4a  TRIM4  OPEN   M4     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml4b  TRIM4  OPENB  M4     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml4c  Q4     OPENB  M4     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml4d  Q4     OPEN   M4     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml4e  QB4    M4     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml4f  QB4    M4     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml4g  Q4     QB4    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml4h  Q4     QB4    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
xml3a  TRIM3  OPEN   M3     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3b  TRIM3  OPENB  M3     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3c  Q3     OPENB  M3     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3d  Q3     OPEN   M3     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3e  QB3    M3     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3f  QB3    M3     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3g  Q3     QB3    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3h  Q3     QB3    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xml2a  TRIM2  OPEN   M2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2b  TRIM2  OPENB  M2     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2c  Q2     OPENB  M2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2d  Q2     OPEN   M2     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2e  QB2    M2     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2f  QB2    M2     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2g  Q2     QB2    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2h  Q2     QB2    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xml1a  TRIM1  OPEN   M1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1b  TRIM1  OPENB  M1     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1c  Q1     OPENB  M1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1d  Q1     OPEN   M1     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1e  QB1    M1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1f  QB1    M1     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1g  Q1     QB1    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1h  Q1     QB1    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0
xml0a  TRIM0  OPEN   M0     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0b  TRIM0  OPENB  M0     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0c  Q0     OPENB  M0     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0d  Q0     OPEN   M0     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0e  QB0    M0     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0f  QB0    M0     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0g  Q0     QB0    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0h  Q0     QB0    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Segment decoder
* ------------------------------------------------------------------------------

* t = 2 (1 - Q6) + Q5, and Nk is low for t = k - 1

* N1 = NAND(Q6, QB5)
xmd1a  N1     Q6     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd1b  N1     QB5    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd1c  N1     Q6     D1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1d  D1     QB5    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* N2 = NAND(Q6, Q5)
xmd2a  N2     Q6     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd2b  N2     Q5     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd2c  N2     Q6     D2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2d  D2     Q5     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* N3 = NAND(QB6, QB5)
xmd3a  N3     QB6    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd3b  N3     QB5    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd3c  N3     QB6    D3     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd3d  D3     QB5    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* N4 = NAND(QB6, Q5)
xmd4a  N4     QB6    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd4b  N4     Q5     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd4c  N4     QB6    D4     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd4d  D4     Q5     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P1 and P4 are the complements of N1 and N4
xmd5a  P1     N1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd5b  P1     N1     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd6a  P4     N4     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd6b  P4     N4     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Segment switches
* ------------------------------------------------------------------------------

* Each segment is a cascoded mirror unit of the core, so the switch at its
* drain does not enter its current. Low-threshold pfets with their gates at
* VSS pass it with a small drop, keeping the segment inside the core's
* output compliance with the divider's input above NGATE.

* segment 0, to NGATE for t >= 1
xms0o  NGATE  P1     ISEG0  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0f  LIN    N1     ISEG0  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 1, to NGATE for t >= 2
xms1o  NGATE  Q6     ISEG1  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1f  LIN    N2     ISEG1  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1d  DMP    N1     ISEG1  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 2, to NGATE for t = 3
xms2o  NGATE  N4     ISEG2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2f  LIN    N3     ISEG2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2d  DMP    QB6    ISEG2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 3, never whole to NGATE
xms3f  LIN    N4     ISEG3  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3d  DMP    P4     ISEG3  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Fine divider
* ------------------------------------------------------------------------------

* 32 equal fingers share the segment on LIN, 16, 8, 4, 2 and 1 of them for
* bits 4 to 0 and one always dumped. Parallel fingers split by count in the
* kit's models, where a series stack of the same device was 4% off its
* fraction. The gates sit on XREF, the bank diode's drain, a low-impedance
* node near 0.2 V that holds LIN 0.18 to 0.46 V above NGATE, so every finger
* stays saturated. The core's cascode gate did the same but slowed the
* cascodes at wake-up. Low-threshold devices keep LIN inside the segments'
* compliance, and 20 um2 of gate puts one finger's sigma near 3% of a step.
xmf00  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf01  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf02  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf03  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf04  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf05  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf06  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf07  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf08  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf09  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf10  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf11  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf12  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf13  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf14  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf15  F4     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf16  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf17  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf18  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf19  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf20  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf21  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf22  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf23  F3     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf24  F2     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf25  F2     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf26  F2     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf27  F2     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf28  F1     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf29  F1     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf30  F0     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf31  FT     XREF    LIN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Fine switches
* ------------------------------------------------------------------------------

* driven by the latch outputs, active low like the segment switches
xmo4   NGATE  QB4    F4     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd4   DMP    Q4     F4     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmo3   NGATE  QB3    F3     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd3   DMP    Q3     F3     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmo2   NGATE  QB2    F2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd2   DMP    Q2     F2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmo1   NGATE  QB1    F1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd1   DMP    Q1     F1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmo0   NGATE  QB0    F0     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd0   DMP    Q0     F0     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* always on, so the dumped finger sees the drain of its neighbours
xmdt   DMP    VSS    FT     VDD  sky130_fd_pr__pfet_01v8_lvt  w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Dump
* ------------------------------------------------------------------------------

* Two sink units of the bank as a diode, so that the dump sits at NGATE's
* voltage when it takes two units, as it does at code 0.
xmdp0  DMP    DMP    VSS    VSS  sky130_fd_pr__nfet_01v8      w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmdp1  DMP    DMP    VSS    VSS  sky130_fd_pr__nfet_01v8      w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

.ends trim_dac
