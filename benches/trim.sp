ztcbias trim search, trimmed window and DAC steps
* ------------------------------------------------------------------------------
* trim.sp  Trim search at 27 C and 1.8 V, then the trimmed part
* ------------------------------------------------------------------------------

.include cells/ztcbias.sp

* trim condition, aim and the corner's own supply for the window
.param  aim_ua     = 10.1
.param  trim_vdd   = 1.8
.csparam aim_ua    = {aim_ua}
.csparam trim_vdd  = {trim_vdd}
.csparam corner_vdd = {vdd}

* supply and enable
vdd    VDD    0  {vdd}
ven    ENDRV  0  {vdd}
ren    ENDRV  EN 1k

xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    ztcbias

* code staircase, -64 to 63, one code every 4 us
vcode  CODE   0  dc 0 pwl(0 -64
+ 4u -64 4.001u -63 8u -63 8.001u -62 12u -62 12.001u -61 16u -61 16.001u -60
+ 20u -60 20.001u -59 24u -59 24.001u -58 28u -58 28.001u -57 32u -57 32.001u -56
+ 36u -56 36.001u -55 40u -55 40.001u -54 44u -54 44.001u -53 48u -53 48.001u -52
+ 52u -52 52.001u -51 56u -51 56.001u -50 60u -50 60.001u -49 64u -49 64.001u -48
+ 68u -48 68.001u -47 72u -47 72.001u -46 76u -46 76.001u -45 80u -45 80.001u -44
+ 84u -44 84.001u -43 88u -43 88.001u -42 92u -42 92.001u -41 96u -41 96.001u -40
+ 100u -40 100.001u -39 104u -39 104.001u -38 108u -38 108.001u -37 112u -37 112.001u -36
+ 116u -36 116.001u -35 120u -35 120.001u -34 124u -34 124.001u -33 128u -33 128.001u -32
+ 132u -32 132.001u -31 136u -31 136.001u -30 140u -30 140.001u -29 144u -29 144.001u -28
+ 148u -28 148.001u -27 152u -27 152.001u -26 156u -26 156.001u -25 160u -25 160.001u -24
+ 164u -24 164.001u -23 168u -23 168.001u -22 172u -22 172.001u -21 176u -21 176.001u -20
+ 180u -20 180.001u -19 184u -19 184.001u -18 188u -18 188.001u -17 192u -17 192.001u -16
+ 196u -16 196.001u -15 200u -15 200.001u -14 204u -14 204.001u -13 208u -13 208.001u -12
+ 212u -12 212.001u -11 216u -11 216.001u -10 220u -10 220.001u -9 224u -9 224.001u -8
+ 228u -8 228.001u -7 232u -7 232.001u -6 236u -6 236.001u -5 240u -5 240.001u -4
+ 244u -4 244.001u -3 248u -3 248.001u -2 252u -2 252.001u -1 256u -1 256.001u 0
+ 260u 0 260.001u 1 264u 1 264.001u 2 268u 2 268.001u 3 272u 3 272.001u 4
+ 276u 4 276.001u 5 280u 5 280.001u 6 284u 6 284.001u 7 288u 7 288.001u 8
+ 292u 8 292.001u 9 296u 9 296.001u 10 300u 10 300.001u 11 304u 11 304.001u 12
+ 308u 12 308.001u 13 312u 13 312.001u 14 316u 14 316.001u 15 320u 15 320.001u 16
+ 324u 16 324.001u 17 328u 17 328.001u 18 332u 18 332.001u 19 336u 19 336.001u 20
+ 340u 20 340.001u 21 344u 21 344.001u 22 348u 22 348.001u 23 352u 23 352.001u 24
+ 356u 24 356.001u 25 360u 25 360.001u 26 364u 26 364.001u 27 368u 27 368.001u 28
+ 372u 28 372.001u 29 376u 29 376.001u 30 380u 30 380.001u 31 384u 31 384.001u 32
+ 388u 32 388.001u 33 392u 33 392.001u 34 396u 34 396.001u 35 400u 35 400.001u 36
+ 404u 36 404.001u 37 408u 37 408.001u 38 412u 38 412.001u 39 416u 39 416.001u 40
+ 420u 40 420.001u 41 424u 41 424.001u 42 428u 42 428.001u 43 432u 43 432.001u 44
+ 436u 44 436.001u 45 440u 45 440.001u 46 444u 46 444.001u 47 448u 47 448.001u 48
+ 452u 48 452.001u 49 456u 49 456.001u 50 460u 50 460.001u 51 464u 51 464.001u 52
+ 468u 52 468.001u 53 472u 53 472.001u 54 476u 54 476.001u 55 480u 55 480.001u 56
+ 484u 56 484.001u 57 488u 57 488.001u 58 492u 58 492.001u 59 496u 59 496.001u 60
+ 500u 60 500.001u 61 504u 61 504.001u 62 508u 62 508.001u 63)

* TRIM pins from the code
* Each bit is a function of the code source. The half offset keeps floor()
* away from its jumps at whole codes.
btrim6 TDRV6  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 64) - 2 * floor((v(CODE) + 128.5) / 128))
btrim5 TDRV5  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 32) - 2 * floor((v(CODE) + 128.5) / 64))
btrim4 TDRV4  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 16) - 2 * floor((v(CODE) + 128.5) / 32))
btrim3 TDRV3  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 8)  - 2 * floor((v(CODE) + 128.5) / 16))
btrim2 TDRV2  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 4)  - 2 * floor((v(CODE) + 128.5) / 8))
btrim1 TDRV1  0  v = v(VDD) * (floor((v(CODE) + 128.5) / 2)  - 2 * floor((v(CODE) + 128.5) / 4))
btrim0 TDRV0  0  v = v(VDD) * (floor(v(CODE) + 128.5)        - 2 * floor((v(CODE) + 128.5) / 2))
rtrim6 TDRV6  TRIM6 1k
rtrim5 TDRV5  TRIM5 1k
rtrim4 TDRV4  TRIM4 1k
rtrim3 TDRV3  TRIM3 1k
rtrim2 TDRV2  TRIM2 1k
rtrim1 TDRV1  TRIM1 1k
rtrim0 TDRV0  TRIM0 1k

* latches held open
* A closed latch has two DC solutions, so its enable is held high and the
* code reaches the DAC straight from the pins. The post script checks that
* the latch outputs followed every code. Loading and holding the code
* through EN are shown by the wakeup and startup benches.
bopen  xdut.xdac.open 0 v = v(VDD)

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

* more iterations per point, so that no point falls back to a transient
* operating point. Every point of a DC sweep starts from a new operating
* point here, and gmin stepping straight away saves a third of the time.
.options itl1=500 itl2=200 method=gear noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every code at 27 C and 1.8 V
* In the sign-off's HSPICE mode every point of a DC sweep starts from a new
* operating point, near 0.5 s each, while the staircase carries the
* solution from code to code. Each code is read 1 us before the next one,
* where it agrees with a DC sweep within 0.002% of the current.
alter vdd dc = $&trim_vdd
alter ven dc = $&trim_vdd
option temp = 27
save vdd vout0#branch vout1#branch vout2#branch vout3#branch xdut.xdac.q6 xdut.xdac.q0
tran 1u 512u 0 1u
linearize
let iout0 = -vout0#branch
let iout1 = -vout1#branch
let iout2 = -vout2#branch
let iout3 = -vout3#branch
let q6 = v(xdut.xdac.q6)
let q0 = v(xdut.xdac.q0)
let supply = v(vdd)
wrdata codes.txt iout0 iout1 iout2 iout3 q6 q0 supply

* code nearest the aim, the mean of the four outputs 1 us before each step
let mean = (iout0 + iout1 + iout2 + iout3) / 4
let aim = aim_ua * 1e-6
let found = 0
let best = 1
let count = 0
repeat 128
  let error = abs(mean[4 * count + 3] - aim)
  if error < best
    let best = error
    let found = count
  end
  let count = count + 1
end
let trim_code = found - 64
let searched_code = trim_code
wrdata search.txt aim searched_code

* trimmed window at the corner's supply, every output
* 15 C steps, which missed the extremes of the drift bench's 5 C sweep by
* under 0.01% at ff_rhigh and ss_rlow
alter vdd dc = $&corner_vdd
alter ven dc = $&corner_vdd
alter vcode dc = $&trim_code
dc temp -40 125 15
let iout0 = -vout0#branch
let iout1 = -vout1#branch
let iout2 = -vout2#branch
let iout3 = -vout3#branch
wrdata window.txt iout0 iout1 iout2 iout3

* ratio to code 0 over temperature at both ends of the range, in 33 C
* steps, since the ratio moves by hundredths of a percent over the range
foreach code 0 -64 63
  alter vcode dc = $code
  dc temp -40 125 33
  let mean = -(vout0#branch + vout1#branch + vout2#branch + vout3#branch) / 4
  wrdata ratio_{$code}.txt mean
end
.endc

.end
