ztcbias supply headroom
* ------------------------------------------------------------------------------
* headroom.sp  Working point and regulation below the supply range
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* supply, enable tied high through 1k
vdd    VDD    0  pwl(0 1.6 {t_hold} 1.6 {t_hold + t_ramp} 1.5 {t_end} 1.5)
ren    VDD    EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias
.include benches/trim_pins.inc

* trim latches held open on the supply itself, as in the regulation deck
vopen  xdut.xdac.open VDD 0

* ready load
xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output loads, swept together from vpin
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

* supply ramp from 1.6 to 1.5 V, slow against the loop's settling
.param t_hold = 20u
.param t_ramp = 100u
.param t_end  = 130u

.options itl1=500 itl2=200 method=gear

.control
save vout0#branch vout1#branch vout2#branch vout3#branch v(READY) v(VDD)
set wr_singlescale
set wr_vecnames

* made before the first analysis, so they live in the constants plot and
* are reached from every later plot by element
let broken = vector(2) * 0
let top = vector(4) * 0 - 1
let bottom = vector(4) * 0 + 1
let nominal = vector(4) * 0

* no second state: slow fall from 1.6 to 1.5 V, pin at 0.9 V
tran 0.1u 130u
linearize
let state_pct = 0
foreach k 0 1 2 3
  let sink = -vout{$k}#branch
  let before = sink[190]
  if (before < 1e-6) | (before > 100e-6)
    let broken[0] = 1
    let before = 1e-6
  end
  let after = sink[200,1300]
  let state_pct = max(state_pct, 100 * vecmax(abs(after - before)) / before)
end
if length(time) <> 1301
  let broken[0] = 1
end
let iout_1v6_ua = -1e6 * vout0#branch[190]
let iout_1v5_ua = -1e6 * vout0#branch[1300]
let iout = -vout0#branch
wrdata headroom_ramp.txt iout v(VDD) v(READY)
if broken[0]
  let state_pct = 100
end
echo "state_pct = $&state_pct"
echo "iout_1v6_ua = $&iout_1v6_ua"
echo "iout_1v5_ua = $&iout_1v5_ua"

* regulation from 1.55 V, pin from 0.5 V to the supply
foreach supply 1.55 1.6 1.8 2.0
  alter vdd dc = $supply
  dc vpin 0.5 $supply 0.05
  let points = length(vout0#branch)
  let expected = ($supply - 0.5) / 0.05 + 1
  let sweep = "v-sweep"
  if (abs(points - expected) > 0.5) | (abs(sweep[8] - 0.9) > 1e-6)
    let broken[0] = 1
  end
  foreach k 0 1 2 3
    let sink = -vout{$k}#branch
    let top[$k] = max(top[$k], vecmax(sink))
    let bottom[$k] = min(bottom[$k], vecmin(sink))
    if $supply = 1.8
      let nominal[$k] = sink[8]
    end
  end
end

let change_pct = 0
foreach k 0 1 2 3
  let reference = nominal[$k]
  if (reference < 1e-6) | (reference > 100e-6)
    let broken[0] = 1
    let reference = 1e-6
  end
  let change_pct = max(change_pct, 100 * (top[$k] - bottom[$k]) / reference)
end
if broken[0]
  let change_pct = 100
end
echo "change_pct = $&change_pct"
.endc

.end
