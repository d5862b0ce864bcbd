ztcbias line and load regulation
* ------------------------------------------------------------------------------
* regulation.sp  Output change over supply and pin voltage
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
vdd    VDD    0  {vdd}
ven    ENDRV  0  {vdd}
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* trim latches held open
* A closed latch has two DC solutions, so its enable is held high and the
* code reaches the DAC straight from the pins. A plain source that follows
* the supply sweep holds it, since a behavioural one is left out of source
* stepping and sent some points to a transient operating point.
vopen  xdut.xdac.open 0 {vdd}

* ready load
xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output loads
* The four pin sources follow vpin, a staircase from 0.5 to 2.0 V in
* 0.05 V steps, one step every 4 us. Step j is reached at 4j - 3 us and read
* at 4j us, after 3 us at its level. The run at each supply stops at the
* step that reaches the supply.
vpin   NPIN   0      dc 0.5 pwl(0 0.5 1u 0.50 1.001u 0.55 5u 0.55 5.001u 0.60
+ 9u 0.60 9.001u 0.65 13u 0.65 13.001u 0.70 17u 0.70 17.001u 0.75 21u 0.75
+ 21.001u 0.80 25u 0.80 25.001u 0.85 29u 0.85 29.001u 0.90 33u 0.90 33.001u 0.95
+ 37u 0.95 37.001u 1.00 41u 1.00 41.001u 1.05 45u 1.05 45.001u 1.10 49u 1.10
+ 49.001u 1.15 53u 1.15 53.001u 1.20 57u 1.20 57.001u 1.25 61u 1.25 61.001u 1.30
+ 65u 1.30 65.001u 1.35 69u 1.35 69.001u 1.40 73u 1.40 73.001u 1.45 77u 1.45
+ 77.001u 1.50 81u 1.50 81.001u 1.55 85u 1.55 85.001u 1.60 89u 1.60 89.001u 1.65
+ 93u 1.65 93.001u 1.70 97u 1.70 97.001u 1.75 101u 1.75 101.001u 1.80 105u 1.80
+ 105.001u 1.85 109u 1.85 109.001u 1.90 113u 1.90 113.001u 1.95 117u 1.95
+ 117.001u 2.00)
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

* more iterations for the operating point at each supply, so that none
* falls back to a transient operating point
* In the sign-off's HSPICE mode every point of a DC sweep starts from a new
* operating point, about 2 s each here, while the staircase carries the
* solution from step to step.
.options itl1=500 itl2=200 method=gear

.control
save v(npin) vout0#branch vout1#branch vout2#branch vout3#branch
set wr_singlescale
set wr_vecnames

* running extremes per output
* kept as vectors made before the first sweep, so they live in the constants
* plot and survive every new plot
let top = vector(4) * 0 - 1
let bottom = vector(4) * 0 + 1
let supply_low = vector(4) * 0
let supply_step = vector(4) * 0
let pin_span = vector(4) * 0
let nominal = vector(4) * 0
let broken = 0

foreach supply 1.6 1.7 1.8 1.9 2.0
  alter vdd dc = $supply
  alter ven dc = $supply
  alter vopen dc = $supply
  let stop = 4e-6 * floor(($supply - 0.5) / 0.05 + 0.5)
  tran 4u $&stop 0 1u
  * one point on each read, 4 us apart
  linearize
  set staircase = $curplot

  * the read points as a sweep of the pin voltage, in a plot of their own,
  * and as a table for the plots, one file per supply (pin_sweep_1.6.txt ...)
  setplot new
  let v-sweep = {$staircase}.v(npin)
  let iout0 = -{$staircase}.vout0#branch
  let iout1 = -{$staircase}.vout1#branch
  let iout2 = -{$staircase}.vout2#branch
  let iout3 = -{$staircase}.vout3#branch
  setscale v-sweep
  wrdata pin_sweep_{$supply}.txt iout0 iout1 iout2 iout3

  * a short sweep means the run stopped, and a missing 0.9 V point breaks the reference
  * points is set to zero first, so that a run that left no record counts
  * as short instead of keeping the last supply's count
  let points = 0
  let points = length(iout0)
  let expected = ($supply - 0.5) / 0.05 + 1
  let sweep = "v-sweep"
  let middle = 8
  if (abs(points - expected) > 0.5) | (abs(sweep[middle] - 0.9) > 1e-6)
    let broken = 1
  end

  foreach k 0 1 2 3
    let sink = iout{$k}
    let high = vecmax(sink)
    let low = vecmin(sink)
    let centre = sink[middle]
    let top[$k] = max(top[$k], high)
    let bottom[$k] = min(bottom[$k], low)
    if $supply = 1.6
      let supply_low[$k] = centre
    end
    if $supply = 2.0
      let supply_step[$k] = centre - supply_low[$k]
    end
    if $supply = 1.8
      let nominal[$k] = centre
      let pin_span[$k] = high - low
    end
  end
end

* worst output
let change_pct = 0
let change_supply_pct = 0
let change_pin_pct = 0
foreach k 0 1 2 3
  let reference = nominal[$k]
  if (reference < 1e-6) | (reference > 100e-6)
    let broken = 1
    let reference = 1e-6
  end
  let whole = 100 * (top[$k] - bottom[$k]) / reference
  let line = 100 * abs(supply_step[$k]) / reference
  let load = 100 * pin_span[$k] / reference
  let change_pct = max(change_pct, whole)
  let change_supply_pct = max(change_supply_pct, line)
  let change_pin_pct = max(change_pin_pct, load)
end

if broken
  let change_pct = 100
  let change_supply_pct = 100
  let change_pin_pct = 100
end

echo "change_pct = $&change_pct"
echo "change_supply_pct = $&change_supply_pct"
echo "change_pin_pct = $&change_pin_pct"
.endc

.end
