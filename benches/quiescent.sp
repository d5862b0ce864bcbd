ztcbias quiescent supply current
* ------------------------------------------------------------------------------
* quiescent.sp  Supply current with EN high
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
save vdd#branch vout0#branch vout1#branch vout2#branch vout3#branch
tran 10n 30u 0 20n

* supply current
let idd = 1
meas tran idd avg vdd#branch from=25u to=30u
let idd_ua = -idd * 1e6

* every output must be alive at the end
let last = length(time) - 1
let alive = 1
foreach k 0 1 2 3
  let iout = -vout{$k}#branch[last]
  if (iout < 1e-6) | (iout > 100e-6)
    let alive = 0
  end
end
if alive = 0
  let idd_ua = 1000
end

echo "idd_ua = $&idd_ua"
.endc

.end
