ztcbias output pair mismatch
* ------------------------------------------------------------------------------
* mismatch.sp  Output 0 against output 3, one sample
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
vdd    VDD    0  {vdd}
ven    ENDRV  0  pwl(0 0 1u 0 1.002u {vdd})
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* ready load
xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output loads
cout0  IOUT0  0      2p
rout0  IOUT0  NOUT0  1k
vout0  NOUT0  0      0.9
cout1  IOUT1  0      2p
rout1  IOUT1  NOUT1  1k
vout1  NOUT1  0      0.9
cout2  IOUT2  0      2p
rout2  IOUT2  NOUT2  1k
vout2  NOUT2  0      0.9
cout3  IOUT3  0      2p
rout3  IOUT3  NOUT3  1k
vout3  NOUT3  0      0.9

* Gear integration, since trapezoidal ringing on the trim latches' enable
* flipped a latch within one time step as it closed
.options method=gear

.control
save vout0#branch vout3#branch
tran 10n 15u 0 20n

* settled outputs
let branch0 = 1
let branch3 = 1
meas tran branch0 avg vout0#branch from=13u to=15u
meas tran branch3 avg vout3#branch from=13u to=15u
let sink0 = -branch0
let sink3 = -branch3
let mean = (sink0 + sink3) / 2
let pair_pct = 100 * (sink0 - sink3) / mean

if (mean < 1e-6) | (mean > 100e-6)
  let pair_pct = 100
end

echo "pair_pct = $&pair_pct"

* the settled currents as a one-row table for the plots, written from a new
* plot whose scale is the start of the averaging window
set measured = $curplot
setplot new
let settle_from = 13u
let sink0 = {$measured}.sink0
let sink3 = {$measured}.sink3
setscale settle_from
set wr_singlescale
set wr_vecnames
wrdata settled.txt sink0 sink3
.endc

.end
