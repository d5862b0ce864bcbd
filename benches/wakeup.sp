ztcbias wake-up and READY timing
* ------------------------------------------------------------------------------
* wakeup.sp  Wake-up, short pulse and re-pulse of EN
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
* a clean wake-up, a 1 us pulse cut off before anything settles, then a
* re-pulse 0.3 us later
vdd    VDD    0  {vdd}
ven    ENDRV  0  pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0 24u 0 24.002u {vdd}
+                    25u {vdd} 25.002u 0 25.3u 0 25.302u {vdd})
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* TRIM write while EN is high
* Every pin but TRIM5 flips at 12 us, in the settled first wake-up, which
* would move the current by at least 33 codes through an open latch. The
* re-pulse then loads the written code.
.param write_at = 12u
.param flip     = 95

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
save en ready trim6 vout0#branch vout1#branch vout2#branch vout3#branch
+    xdut.xdac.q0 xdut.xdac.q1 xdut.xdac.q2 xdut.xdac.q3 xdut.xdac.q4 xdut.xdac.q5 xdut.xdac.q6
tran 10n 45u 0 20n

* record for the post script
let en = v(en)
let ready = v(ready)
let trim6 = v(trim6)
let iout0 = -vout0#branch
let iout1 = -vout1#branch
let iout2 = -vout2#branch
let iout3 = -vout3#branch
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en ready trim6 iout0 iout1 iout2 iout3

* code held by the latches after the re-pulse
let held_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = v(xdut.xdac.q{$bit})
  if level[length(level) - 1] > 0.5 * vecmax(en)
    let held_code = held_code + weight
  end
  let weight = 2 * weight
end
if held_code > 63
  let held_code = held_code - 128
end
let reload_error = abs(held_code - written_code)
echo "reload_error = $&reload_error"
.endc

.end
