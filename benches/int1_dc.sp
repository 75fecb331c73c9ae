MUDSIG first integrator DC error at -1/2, 0 and +1/2 FS
.include $ROOT/spice/integrator1.spice

.param tclk = 3.90625u
.param half = {tclk / 2}
* P2's delay after CLK's fall, set from .control after a first short run
.param tp2d = 40n
* Set from .control after the operating point: the CMFB node's level and the servo opened.
.param cmfb0 = 0
.param servo_r = 1

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 1n
crefn vrefn 0 1n

* BIAS CELL
xbias vdd 0 vrefp vrefn ib1 ib2 vcm bias
vib1 ib1 ib1_ota 0
vib2 ib2 ib2_load 0
* OTA2's bias input, as XMB0 in the OTA
xmb2a ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmb2b ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* CMFB START
* OTA1's CMFB node has no DC path, so the operating point finds its level through a servo, and
* the transients start from that level by .ic with the servo opened (servo_r = 1e20).
bservo servo 0 v=v(ib1_ota)+(v(x1p)+v(x1n))/2-v(vcm)
rservo servo xint1.xota.cmfb {servo_r}
.ic v(xint1.xota.cmfb)={cmfb0}
* Without a starting guess the servo can settle with the node at -0.77 V, where the CMFB switches
* conduct to IBIAS (int1_dc at ff_hot).
.nodeset v(xint1.xota.cmfb)=0.7

* CLOCK AND RESET
* CLK is high in P1 of cycle k from k tclk, and falls for P2 at k tclk + half.
vclk clk_src 0 pulse({vdd} 0 {half - 1n} 2n 2n {half - 2n} {tclk})
rclk clk_src clk 50
* RSTN rises in the middle of P1 of cycle 2
vrstn rstn_src 0 pwl(0 0 {2 * tclk + half / 2 - 1n} 0 {2 * tclk + half / 2 + 1n} {vdd})
rrstn rstn_src rstn 50
vtest test 0 0
vtpol tpol 0 0

* DECISIONS
* D stands in for the comparator and moves 2 ns after P2's rise. Cycle 2 leaves x1 at -FS/8, and
* in each block of four cycles the decisions cancel the input exactly while x1 stays near the
* loop's own mean: 0111 at +1/2 FS, 0101 at 0 and 0010 at -1/2 FS.
vd d_src 0 pwl(0 0 {2 * tclk + half + tp2d + 1n} 0 {2 * tclk + half + tp2d + 3n} {vdd}
+ {3 * tclk + half + tp2d + 1n} {vdd} {3 * tclk + half + tp2d + 3n} 0 {4 * tclk + half + tp2d + 1n} 0
+ {4 * tclk + half + tp2d + 3n} {vdd} {7 * tclk + half + tp2d + 1n} {vdd} {7 * tclk + half + tp2d + 3n} 0
+ {8 * tclk + half + tp2d + 1n} 0 {8 * tclk + half + tp2d + 3n} {vdd} {9 * tclk + half + tp2d + 1n} {vdd}
+ {9 * tclk + half + tp2d + 3n} 0 {10 * tclk + half + tp2d + 1n} 0 {10 * tclk + half + tp2d + 3n} {vdd}
+ {11 * tclk + half + tp2d + 1n} {vdd} {11 * tclk + half + tp2d + 3n} 0 {13 * tclk + half + tp2d + 1n} 0
+ {13 * tclk + half + tp2d + 3n} {vdd} {14 * tclk + half + tp2d + 1n} {vdd} {14 * tclk + half + tp2d + 3n} 0)
rd d_src d 1k

* INPUT, 1 kOhm a side
* +1/2 FS in cycles 3 to 6, 0 in cycles 7 to 10, -1/2 FS in cycles 11 to 14, each set in the
* middle of the P2 before
vinp inp_src 0 pwl(0 1.05 {6 * tclk + 3 * half / 2 - 1n} 1.05 {6 * tclk + 3 * half / 2 + 1n} 0.9
+ {10 * tclk + 3 * half / 2 - 1n} 0.9 {10 * tclk + 3 * half / 2 + 1n} 0.75)
vinn inn_src 0 pwl(0 0.75 {6 * tclk + 3 * half / 2 - 1n} 0.75 {6 * tclk + 3 * half / 2 + 1n} 0.9
+ {10 * tclk + 3 * half / 2 - 1n} 0.9 {10 * tclk + 3 * half / 2 + 1n} 1.05)
rinp inp_src inp 1k
rinn inn_src inn 1k

* SECOND INTEGRATOR OUTPUT AT VCM
vx2 x2_src 0 0.9
rx2p x2_src x2p 1k
rx2n x2_src x2n 1k
vai2 ai2 0 0.9

* BLOCKS
xclock vdd 0 clk rstn test tpol d p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b
+ int intb smp2 smp2b d2p d2pb d2n d2nb rst rstb clock_generator
xint1 vdd 0 inp inn vrefp vrefn vcm ib1_ota x1p x1n x2p x2n
+ p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b int intb rst rstb integrator1
xload x1p x1n vrefp vrefn vcm ai2 ai2 x2p x2n smp2 smp2b p2 p2b p1 p1b d2p d2pb d2n d2nb
+ rst rstb vdd 0 integrator2_sc

* Errors of 0.1% FS leave 0.15 mV on x1 a cycle, which the default tolerances blur.
.options reltol=1e-4 chgtol=1e-18

* estimated wire loads between blocks
cwx1p x1p 0 20f
cwx1n x1n 0 20f
cwx2p x2p 0 10f
cwx2n x2n 0 10f
cwvcm vcm 0 30f

.control
set num_threads=1
set ok = 1

* OPERATING POINT AND BIAS
* A failed operating point leaves its vectors empty, and an empty comparison is false.
op
let op_points = length(v(vcm))
if op_points > 0
  let ib1_ua = abs(i(vib1)) * 1e6
  let ib2_ua = abs(i(vib2)) * 1e6
  let vcm_v = v(vcm)
  let cmfb_v = v(xint1.xota.cmfb)
  let x1p_v = v(x1p)
  let x1n_v = v(x1n)
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "vcm_v = $&vcm_v"
  echo "cmfb_v = $&cmfb_v"
  let servo_error = abs((v(x1p) + v(x1n)) / 2 - v(vcm))
  if v(ib1_ota) < 0.3 or servo_error > 50m
    set ok = 0
    echo "int1_dc: the servo found a false operating point"
  end
  set vcm_op = $&vcm_v
  set cmfb_op = $&cmfb_v
  set x1p_op = $&x1p_v
  set x1n_op = $&x1n_v
else
  set ok = 0
  set vcm_op = -9
  set cmfb_op = -9
  set x1p_op = -9
  set x1n_op = -9
  echo "int1_dc: the operating point did not converge"
end
alterparam cmfb0 = $cmfb_op
alterparam servo_r = 1e20

save v(vdd) v(clk) v(p2) v(int) v(vrefp) v(vrefn) v(x1p) v(x1n) v(vcm) v(xint1.xota.cmfb)
+ v(xint1.xsc.cipl) v(xint1.xsc.cipr) v(xint1.xsc.cinl) v(xint1.xsc.cinr)

* P2'S DELAY AFTER CLK'S FALL
* Each transient must start from the operating point above.
reset
tran 1n 6.5u 0 100n
let start_error = max(max(abs(v(vcm)[0] - ($vcm_op)), abs(v(xint1.xota.cmfb)[0] - ($cmfb_op))),
+ max(abs(v(x1p)[0] - ($x1p_op)), abs(v(x1n)[0] - ($x1n_op))))
if start_error > 1m
  set ok = 0
end
let vmid = v(vdd)[0] / 2
let clk_fall = -1
let p2_rise = -1
meas tran clk_fall when v(clk)=$&vmid fall=2
meas tran p2_rise when v(p2)=$&vmid rise=1 td=$&clk_fall
if clk_fall < 0 or p2_rise < clk_fall
  set ok = 0
end
let p2_delay = p2_rise - clk_fall
set p2_delay = $&p2_delay
alterparam tp2d = $p2_delay

* MAIN RUN
reset
tran 1n 58.8u 0 100n
let tend = time[length(time) - 1]
if tend < 58.8u * 0.999
  set ok = 0
end
let start_error = max(max(abs(v(vcm)[0] - ($vcm_op)), abs(v(xint1.xota.cmfb)[0] - ($cmfb_op))),
+ max(abs(v(x1p)[0] - ($x1p_op)), abs(v(x1n)[0] - ($x1n_op))))
if start_error > 1m
  set ok = 0
end
let vmid = v(vdd)[0] / 2
let x1 = v(xint1.xsc.cipr) - v(xint1.xsc.cipl) - v(xint1.xsc.cinr) + v(xint1.xsc.cinl)
let ref = v(vrefp) - v(vrefn)

* x1 at the end of cycles 2, 6, 7, 8, 10 and 14
* x1 is read on Ci1 20 ns after INT opens, so that it holds the charge left by every switch that
* opens at P2's end.
set x1s = ( )
foreach k 2 6 7 8 10 14
  let kn = $k + 1
  let clk_rise = -1
  let int_end = -1
  let x1_end = -99
  meas tran clk_rise when v(clk)=$&vmid rise=$&kn
  let look = clk_rise - 1u
  meas tran int_end when v(int)=$&vmid fall=1 td=$&look
  let held = int_end + 20n
  meas tran x1_end find x1 at=$&held
  if clk_rise < 0 or int_end < look or x1_end < -9
    set ok = 0
  end
  set x1s = ( $x1s $&x1_end )
end
* reference, VCM and output common mode late in P1 of cycle 8
let ref7 = -99
let vcm8 = -99
let cm8 = -99
let cm = (v(x1p) + v(x1n)) / 2
meas tran ref7 find ref at=33u
meas tran vcm8 find v(vcm) at=33u
meas tran cm8 find cm at=33u
if ref7 < 0.5 or vcm8 < 0 or cm8 < 0
  set ok = 0
end

* FIGURES
* List position 1 holds cycle 2. a1 comes from cycle 8 (u = 0, v = +1), then each block's
* change of x1 gives its input-referred error.
if $ok = 1
  let a1 = ($x1s[3] - $x1s[4]) / ref7
  let scale = 100 / (4 * a1 * ref7)
  let error_pos = ($x1s[2] - $x1s[1]) * scale
  let error_zero = ($x1s[5] - $x1s[2]) * scale
  let error_neg = ($x1s[6] - $x1s[5]) * scale
  let error_pct_fs = max(abs(error_pos), max(abs(error_zero), abs(error_neg)))
  let offset_mv = abs(error_zero) * ref7 * 10
  echo "error_pct_fs = $&error_pct_fs"
  echo "error_pos_pct_fs = $&error_pos"
  echo "error_zero_pct_fs = $&error_zero"
  echo "error_neg_pct_fs = $&error_neg"
  echo "offset_mv = $&offset_mv"
  echo "a1 = $&a1"
  echo "vcm_cycle8_v = $&vcm8"
  echo "cm_cycle8_v = $&cm8"
else
  echo "int1_dc: a run or a measurement failed, so no figure is printed"
end
.endc
.end
