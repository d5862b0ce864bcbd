ztcbias enable cycles of the whole macro
* ------------------------------------------------------------------------------
* function.sp  Two EN cycles, outputs and READY
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply and enable
vdd    VDD    0  {vdd}
ven    ENDRV  0  pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0
+                    31u 0 31.002u {vdd} 51u {vdd} 51.002u 0)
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
save vdd ready vout0#branch vout1#branch vout2#branch vout3#branch
tran 10n 61u 0 20n

let half = vecmax(v(vdd)) / 2
let good_cycles = 0

* cycles, named by the end of their on-phase
foreach stop 21e-6 51e-6
  let on_start = $stop - 1e-6
  let off_stop = $stop + 10e-6
  let off_start = off_stop - 1e-6
  let on_probe = $stop - 0.1e-6
  let off_probe = off_stop - 0.1e-6

  * READY at the end of each phase
  let ready_on = 0
  let ready_off = vecmax(v(vdd))
  meas tran ready_on find v(ready) at=$&on_probe
  meas tran ready_off find v(ready) at=$&off_probe
  let good = (ready_on gt half) and (ready_off lt half)

  * outputs on and off
  foreach k 0 1 2 3
    let sink_on = 0
    let sink_off = 1
    meas tran sink_on avg vout{$k}#branch from=$&on_start to=$stop
    meas tran sink_off avg vout{$k}#branch from=$&off_start to=$&off_stop
    let iout_ua = -sink_on * 1e6
    let leak_ua = abs(sink_off) * 1e6
    let good = good and (iout_ua ge 7) and (iout_ua le 13) and (leak_ua lt 0.1)
    echo "iout_ua = $&iout_ua"
  end

  let good_cycles = good_cycles + good
end

* READY rise after the first EN edge, 1000 us if it never rises
let high = (v(ready) gt half) * (time gt 1e-6)
let first = vecmin(time * high + 1.001e-3 * (1 - high))
let ready_us = (first - 1e-6) * 1e6

echo "good_cycles = $&good_cycles"
echo "ready_us = $&ready_us"
.endc

.end
