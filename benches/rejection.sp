ztcbias supply rejection
* ------------------------------------------------------------------------------
* rejection.sp  IOUT0 change for a small signal on VDD
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
* EN and the latch enable are tied high to the supply, so they carry its
* signal too
vdd    VDD    0  {vdd} ac 1
ven    ENDRV  0  {vdd} ac 1
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* trim latches held open
* A closed latch has two DC solutions, so its enable is held high and the
* code reaches the DAC straight from the pins, as in the regulation deck.
vopen  xdut.xdac.open 0 {vdd} ac 1

* ready load
xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output loads
vpin   NPIN   0      0.9
cout0  IOUT0  0      2p
rout0  IOUT0  NOUT0  1k
vout0  NOUT0  NPIN   0
cout1  IOUT1  0      2p
rout1  IOUT1  NOUT1  1k
vout1  NOUT1  NPIN   0
cout2  IOUT2  0      2p
rout2  IOUT2  NOUT2  1k
vout2  NOUT2  NPIN   0
cout3  IOUT3  0      2p
rout3  IOUT3  NOUT3  1k
vout3  NOUT3  NPIN   0

* more iterations for the operating point, as in the regulation deck
.options itl1=500 itl2=200

.control
set wr_singlescale
set wr_vecnames

* figures and flags
* made before the first analysis, so that they live in the constants plot
let iout_ua = 0
let working = 1
let rejection_max_pct = 100
let rejection_100_pct = 100
let rejection_100k_pct = 100
let rejection_1meg_pct = 100
let rejection_10meg_pct = 100

* operating point
op
let iout_ua = -vout0#branch * 1e6
foreach k 0 1 2 3
  let sink = -vout{$k}#branch
  if (sink < 7e-6) | (sink > 13e-6)
    let working = 0
  end
end

* 1 V on the supply, 20 points a decade
ac dec 20 10 10meg
let rejection = 100 * mag(vout0#branch) / (iout_ua * 1e-6)
wrdata rejection.txt rejection

* 100 Hz, 100 kHz, 1 MHz and 10 MHz at points 20, 80, 100 and 120
* points is set to zero first, so that a sweep that left no record fails
let points = 0
let points = length(frequency)
if points <> 121
  let working = 0
else
  if abs(real(frequency[20]) / 100 - 1) > 1e-6
    let working = 0
  end
  if abs(real(frequency[80]) / 1e5 - 1) > 1e-6
    let working = 0
  end
  if abs(real(frequency[120]) / 1e7 - 1) > 1e-6
    let working = 0
  end
  let rejection_max_pct = vecmax(rejection[0,80])
  let rejection_100_pct = rejection[20]
  let rejection_100k_pct = rejection[80]
  let rejection_1meg_pct = rejection[100]
  let rejection_10meg_pct = rejection[120]
end

* no working point, no figures
if working = 0
  let rejection_max_pct = 100
  let rejection_100_pct = 100
  let rejection_100k_pct = 100
  let rejection_1meg_pct = 100
  let rejection_10meg_pct = 100
end
echo "iout_ua = $&iout_ua"
echo "working_point = $&working"
echo "rejection_max_pct = $&rejection_max_pct"
echo "rejection_100_pct = $&rejection_100_pct"
echo "rejection_100k_pct = $&rejection_100k_pct"
echo "rejection_1meg_pct = $&rejection_1meg_pct"
echo "rejection_10meg_pct = $&rejection_10meg_pct"
.endc

.end
