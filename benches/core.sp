ztc_core bank current drift over temperature, core alone
* ------------------------------------------------------------------------------
* core.sp  Core alone into the bank's reference branch
* ------------------------------------------------------------------------------

.include cells/en_buf.sp
.include cells/ztc_core.sp

* supply and enable
vdd    VDD    0      {vdd}
ven    ENDRV  0      {vdd}
ren    ENDRV  EN     1k

xbuf   VDD 0 EN ENI ENB                 en_buf
* The base and the two lower segments feed the reference, as at code 0, and
* the upper segments run into the trim DAC's dump diode.
xdut   VDD 0 ENI ENB NGATE NGATE NGATE DMP DMP NCASC SUG ztc_core

* reference branch of the output bank
* The diode sources return through vsense, which reads the bank current.
xmrc0  NGATE NCASC XREF  0 sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc1  NGATE NCASC XREF  0 sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc2  NGATE NCASC XREF  0 sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrc3  NGATE NCASC XREF  0 sky130_fd_pr__nfet_01v8 w=2.8 l=1   ad=0.812 as=0.812 pd=6.18 ps=6.18
xmrs0  XREF  NGATE XSENSE 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs1  XREF  NGATE XSENSE 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs2  XREF  NGATE XSENSE 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmrs3  XREF  NGATE XSENSE 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
vsense XSENSE 0      0

* cascode bias diode
xmcb   NCASC NCASC 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78

* dump of the trim DAC
xmdp0  DMP   DMP   0 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38
xmdp1  DMP   DMP   0 0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38

* The start-up's sense node makes some sweep points converge slowly. With
* too few iterations ngspice falls back to a transient operating point, whose
* branch currents still carry charging current.
.options itl2=200

.control
set num_threads=1
save vsense#branch
dc temp -40 125 5

* a short sweep means the run stopped, and 25 C must sit at index 13
let ibank = vsense#branch
let sweep = "temp-sweep"
let broken = length(ibank) ne 34
if broken = 0
  let broken = abs(sweep[13] - 25) > 1e-6
end

* value at 27 C, between 25 and 30 C
let room = 0
let drift_pct = 100
if broken = 0
  let room = ibank[13] + 0.4 * (ibank[14] - ibank[13])
  if (vecmin(ibank) > 1e-6) & (vecmax(ibank) < 100e-6)
    let drift_pct = 100 * (vecmax(ibank) - vecmin(ibank)) / room
  end
end
let ibank_ua = room * 1e6

echo "drift_pct = $&drift_pct"
echo "ibank_ua = $&ibank_ua"
.endc

.end
