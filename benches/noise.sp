ztcbias output current noise
* ------------------------------------------------------------------------------
* noise.sp  Noise density of IOUT0, pin at 0.9 V
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
vdd    VDD    0  {vdd} ac 1
ven    ENDRV  0  {vdd}
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* trim latches held open
* A closed latch has two DC solutions, so its enable is held high and the
* code reaches the DAC straight from the pins, as in the regulation deck.
vopen  xdut.xdac.open 0 {vdd}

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

* IOUT0 as a voltage, 1 V/A
hsense SENSE  0      vout0 1

* more iterations for the operating point, as in the regulation deck
.options itl1=500 itl2=200

* KLU, which ngspice 45 can take by default, breaks .noise, so the sparse
* solver is named here, and the run's log says "Using SPARSE 1.3"
.options sparse

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* figures and flags
* made before the first analysis, so that they live in the constants plot
* and every later plot reads and sets the same vectors
let iout_ua = 0
let working = 1
let noise_pct = 100
let density_10_pa = 0
let density_1k_pa = 0
let density_100k_pa = 0

* operating point
op
let iout_ua = -vout0#branch * 1e6
foreach k 0 1 2 3
  let sink = -vout{$k}#branch
  if (sink < 7e-6) | (sink > 13e-6)
    let working = 0
  end
end

* density from 10 Hz to 10 MHz, 20 points a decade
* Each .noise leaves its densities in one plot and their integrals in the
* next, the latter current, so the densities are picked by name.
noise v(SENSE) vdd dec 20 10 10meg
setplot noise1
let density = onoise_spectrum
wrdata noise_density.txt density
* points is set to zero first, so that a run that left no record fails
let points = 0
let points = length(frequency)
if points <> 121
  let working = 0
else
  if (abs(frequency[0] / 10 - 1) > 1e-6) | (abs(frequency[40] / 1e3 - 1) > 1e-6)
    let working = 0
  end
  if abs(frequency[80] / 1e5 - 1) > 1e-6
    let working = 0
  end
  let density_10_pa = density[0] * 1e12
  let density_1k_pa = density[40] * 1e12
  let density_100k_pa = density[80] * 1e12
end

* integrated from 10 Hz to 100 kHz
noise v(SENSE) vdd dec 20 10 100k
let noise_pct = 100 * onoise_total / (iout_ua * 1e-6)

* every device's share at 1 kHz, for noise_post.py
* The whole plot goes to one ASCII raw file because the extracted devices
* are renumbered, so the deck cannot name them.
noise v(SENSE) vdd dec 1 1k 1k 1
setplot noise5
write contributions_1k.raw

* no working point, no figures
if working = 0
  let noise_pct = 100
  shell rm -f contributions_1k.raw
end
echo "iout_ua = $&iout_ua"
echo "noise_pct = $&noise_pct"
echo "density_10_pa = $&density_10_pa"
echo "density_1k_pa = $&density_1k_pa"
echo "density_100k_pa = $&density_100k_pa"
.endc

.end
