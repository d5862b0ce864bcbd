* ------------------------------------------------------------------------------
* ready_det.sp  Lagged replica comparator and Schmitt output
* ------------------------------------------------------------------------------

.subckt ready_det VDD VSS ENI ENB NGATE NCASC READY

* ------------------------------------------------------------------------------
* Replica gate lag
* ------------------------------------------------------------------------------

* 0.51 MOhm as drawn into 0.7 pF and the replica's gate, a time constant near
* 0.5 us at tt. READY rises once the replica has come within 10% of its
* final current, 3.4 us after EN at tt, and the core settles within 1% in
* 3.0 us at the slowest corner. The lag charges through NGATE and starves
* the bank diode while it does, so C is kept small.
* Written as Magic extracts the drawn array, which folds the 480 um into 32
* segments of 15 um. LVS merges the series segments into this one device of
* the same total length. The segments' heads add 30 kOhm (6%), which only
* the extracted netlist carries.
xrlag  NGATE RG  VSS sky130_fd_pr__res_high_po_0p35 l=480
xclag  VSS   RG  VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=13 ad=1.885 as=1.885 pd=13.58 ps=13.58

* Every wake-up restarts the delay from zero.
xmrst  RG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1.0 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------

* An unlagged copy of one sink unit, so that the threshold follows the
* trimmed reference at every code.
xmthc  TD  NCASC XT  VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmths  XT  NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* The output is 10% narrower than the diode in the same bin, so ITHR is
* 0.90 of the copy. 2 um long keeps TD at 0.38 V or more at ss_cold, where
* the copy's cascode needs about 0.3 V, and 40 um2 of gate keeps the
* ratio's sigma near 2% against READY's 10% margin.
xmtd   TD  TD    VDD VDD sky130_fd_pr__pfet_01v8 w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xmto   CMP TD    VDD VDD sky130_fd_pr__pfet_01v8 w=18  l=2   ad=5.22  as=5.22  pd=36.58 ps=36.58

* holds the threshold off while EN is low
xmtu   TD  ENI   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

* one sink unit and one cascode unit of the bank
xmrepc CMP NCASC XR  VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmreps XR  RG    VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* holds CMP high and READY low while EN is low
xmpre  CMP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Schmitt inverter
* ------------------------------------------------------------------------------

* long channels keep the power-down leakage low, speed is not needed
xmp1   SP    CMP   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2   READY CMP   SP  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3   SP    READY VSS VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn1   SN    CMP   VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn2   READY CMP   SN  VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn3   SN    READY VDD VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends ready_det
