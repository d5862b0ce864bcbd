ztcbias start-up on a slow supply ramp
* ------------------------------------------------------------------------------
* startup.sp  Supply ramp from zero with EN high
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
* EN follows the supply, so the core must start from zero current on its own
vdd    VDD    0  pwl(0 0 50u {vdd})
ren    VDD    EN 1k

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
save vdd ready vout0#branch vout1#branch vout2#branch vout3#branch
+    xdut.xdac.q0 xdut.xdac.q1 xdut.xdac.q2 xdut.xdac.q3 xdut.xdac.q4 xdut.xdac.q5 xdut.xdac.q6
tran 10n 80u 0 20n

* settled outputs, and each referred to code 0 by the DAC's nominal ratio
* (128 + code) / 128
foreach k 0 1 2 3
  let sink = 0
  meas tran sink avg vout{$k}#branch from=75u to=80u
  let iout_ua = -sink * 1e6
  let iout_code0_ua = iout_ua * 128 / (128 + applied_code)
  echo "iout_ua = $&iout_ua"
  echo "iout_code0_ua = $&iout_code0_ua"
end

* code held by the trim latches once the supply is up
let latch_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = v(xdut.xdac.q{$bit})
  if level[length(level) - 1] > 0.5 * v(vdd)[length(level) - 1]
    let latch_code = latch_code + weight
  end
  let weight = 2 * weight
end
if latch_code > 63
  let latch_code = latch_code - 128
end
let code_error = abs(latch_code - applied_code)
echo "latch_code = $&latch_code"
echo "code_error = $&code_error"

* READY while the supply is below its range, without a limit
let below = v(vdd) lt 1.6
let ready_ramp_max_v = vecmax(v(ready) * below)
let last = length(time) - 1
let ready_end_v = v(ready)[last]
echo "ready_ramp_max_v = $&ready_ramp_max_v"
echo "ready_end_v = $&ready_end_v"
.endc

.end
