MUDSIG first integrator settling, a1 and g
.include $ROOT/spice/integrator1.spice

.param tclk = 3.90625u
.param half = {tclk / 2}
* Set from .control: P1 and P2 of the step cycles 7 and 9 lengthened in the reference runs,
* and P2's delay after CLK's fall, measured in a first short run.
.param ext1 = 0
.param ext2 = 0
.param tp2d = 40n
* Set from .control after the operating point: the CMFB node's level and the servo opened.
.param cmfb0 = 0
.param servo_r = 1

* CYCLE TIMES
* Cycle k runs P1 from rise_k (CLK rises) and P2 from fall_k (CLK falls).
.param rise0 = 0
.param fall0 = {rise0 + half}
.param rise1 = {fall0 + half}
.param fall1 = {rise1 + half}
.param rise2 = {fall1 + half}
.param fall2 = {rise2 + half}
.param rise3 = {fall2 + half}
.param fall3 = {rise3 + half}
.param rise4 = {fall3 + half}
.param fall4 = {rise4 + half}
.param rise5 = {fall4 + half}
.param fall5 = {rise5 + half}
.param rise6 = {fall5 + half}
.param fall6 = {rise6 + half}
.param rise7 = {fall6 + half}
.param fall7 = {rise7 + half + ext1}
.param rise8 = {fall7 + half + ext2}
.param fall8 = {rise8 + half}
.param rise9 = {fall8 + half}
.param fall9 = {rise9 + half + ext1}
.param rise10 = {fall9 + half + ext2}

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
* every transient starts from that level by .ic with the servo opened (servo_r = 1e20).
bservo servo 0 v=v(ib1_ota)+(v(x1p)+v(x1n))/2-v(vcm)
rservo servo xint1.xota.cmfb {servo_r}
.ic v(xint1.xota.cmfb)={cmfb0}
* Without a starting guess the servo can settle with the node at -0.77 V, where the CMFB switches
* conduct to IBIAS (int1_dc at ff_hot).
.nodeset v(xint1.xota.cmfb)=0.7

* CLOCK AND RESET
vclk clk_src 0 pwl(0 {vdd} {fall0 - 1n} {vdd} {fall0 + 1n} 0 {rise1 - 1n} 0 {rise1 + 1n} {vdd}
+ {fall1 - 1n} {vdd} {fall1 + 1n} 0 {rise2 - 1n} 0 {rise2 + 1n} {vdd}
+ {fall2 - 1n} {vdd} {fall2 + 1n} 0 {rise3 - 1n} 0 {rise3 + 1n} {vdd}
+ {fall3 - 1n} {vdd} {fall3 + 1n} 0 {rise4 - 1n} 0 {rise4 + 1n} {vdd}
+ {fall4 - 1n} {vdd} {fall4 + 1n} 0 {rise5 - 1n} 0 {rise5 + 1n} {vdd}
+ {fall5 - 1n} {vdd} {fall5 + 1n} 0 {rise6 - 1n} 0 {rise6 + 1n} {vdd}
+ {fall6 - 1n} {vdd} {fall6 + 1n} 0 {rise7 - 1n} 0 {rise7 + 1n} {vdd}
+ {fall7 - 1n} {vdd} {fall7 + 1n} 0 {rise8 - 1n} 0 {rise8 + 1n} {vdd}
+ {fall8 - 1n} {vdd} {fall8 + 1n} 0 {rise9 - 1n} 0 {rise9 + 1n} {vdd}
+ {fall9 - 1n} {vdd} {fall9 + 1n} 0 {rise10 - 1n} 0 {rise10 + 1n} {vdd})
rclk clk_src clk 50
* RSTN rises in the middle of P1 of cycle 2
vrstn rstn_src 0 pwl(0 0 {rise2 + half/2 - 1n} 0 {rise2 + half/2 + 1n} {vdd})
rrstn rstn_src rstn 50
vtest test 0 0
vtpol tpol 0 0

* DECISIONS
* D stands in for the comparator and moves 2 ns after P2's rise: v = -1 except in cycle 8.
vd d_src 0 pwl(0 0 {fall8 + tp2d + 1n} 0 {fall8 + tp2d + 3n} {vdd}
+ {fall9 + tp2d + 1n} {vdd} {fall9 + tp2d + 3n} 0)
rd d_src d 1k

* INPUT, 1 kOhm a side
* u = -FS up to cycle 6, +FS in cycle 7, -0.4667 FS in cycle 8 and +FS in cycle 9, each set in the
* middle of the P2 before. Cycle 9 then ends at x1's peak of 0.19 V a side.
vinp inp_src 0 pwl(0 0.6 {fall6 + half/2 - 1n} 0.6 {fall6 + half/2 + 1n} 1.2
+ {fall7 + half/2 - 1n} 1.2 {fall7 + half/2 + 1n} 0.76 {fall8 + half/2 - 1n} 0.76 {fall8 + half/2 + 1n} 1.2)
vinn inn_src 0 pwl(0 1.2 {fall6 + half/2 - 1n} 1.2 {fall6 + half/2 + 1n} 0.6
+ {fall7 + half/2 - 1n} 0.6 {fall7 + half/2 + 1n} 1.04 {fall8 + half/2 - 1n} 1.04 {fall8 + half/2 + 1n} 0.6)
rinp inp_src inp 1k
rinn inn_src inn 1k

* SECOND INTEGRATOR OUTPUT
* x2 is +0.5 V, -0.5 V, -0.5 V and +0.5 V in cycles 3 to 6, which cancels a linear drift of the
* offset, and 0 elsewhere. It changes in the middle of P1, as the second integrator does.
vx2p x2p_src 0 pwl(0 0.9 {rise3 + half/2 - 1n} 0.9 {rise3 + half/2 + 1n} 1.15
+ {rise4 + half/2 - 1n} 1.15 {rise4 + half/2 + 1n} 0.65 {rise6 + half/2 - 1n} 0.65 {rise6 + half/2 + 1n} 1.15
+ {rise7 + half/2 - 1n} 1.15 {rise7 + half/2 + 1n} 0.9)
vx2n x2n_src 0 pwl(0 0.9 {rise3 + half/2 - 1n} 0.9 {rise3 + half/2 + 1n} 0.65
+ {rise4 + half/2 - 1n} 0.65 {rise4 + half/2 + 1n} 1.15 {rise6 + half/2 - 1n} 1.15 {rise6 + half/2 + 1n} 0.65
+ {rise7 + half/2 - 1n} 0.65 {rise7 + half/2 + 1n} 0.9)
rx2p x2p_src x2p 1k
rx2n x2n_src x2n 1k
* the second OTA's virtual ground
vai2 ai2 0 0.9

* BLOCKS
xclock vdd 0 clk rstn test tpol d p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b
+ int intb smp2 smp2b d2p d2pb d2n d2nb rst rstb clock_generator
xint1 vdd 0 inp inn vrefp vrefn vcm ib1_ota x1p x1n x2p x2n
+ p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b int intb rst rstb integrator1
xload x1p x1n vrefp vrefn vcm ai2 ai2 x2p x2n smp2 smp2b p2 p2b p1 p1b d2p d2pb d2n d2nb
+ rst rstb vdd 0 integrator2_sc

* Charge packets of 1 fC on floating nodes are measured, which the default tolerances blur.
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
    echo "int1_step: the servo found a false operating point"
  end
  set vcm_op = $&vcm_v
  set cmfb_op = $&cmfb_v
  set x1p_op = $&x1p_v
  set x1n_op = $&x1n_v
else
  set ok = 0
  echo "int1_step: the operating point did not converge"
end

save v(vdd) v(clk) v(p1) v(p2) v(int) v(smp2) v(ra0) v(ra1) v(rb0) v(rb1) v(x2p) v(x2n)
+ v(inp) v(inn) v(vrefp) v(vrefn) v(xint1.xsc.cipl) v(xint1.xsc.cipr) v(xint1.xsc.cinl) v(xint1.xsc.cinr)
+ v(x1p) v(x1n) v(vcm) v(xint1.xota.cmfb)
if $ok = 1
  alterparam cmfb0 = $cmfb_op
  alterparam servo_r = 1e20

  * P2'S DELAY AFTER CLK'S FALL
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

  * MAIN RUN AND THE TWO REFERENCE RUNS
  * The references lengthen P1 or P2 of cycles 7 and 9 by two clock periods. All three start
  * from the same operating point.
  set runs = ( main long_p1 long_p2 )
  set ext1s = ( 0 7.8125u 0 )
  set ext2s = ( 0 0 7.8125u )
  set tstops = ( 39.4625u 55.0875u 55.0875u )
  foreach r 1 2 3
    set run = $runs[$r]
    alterparam ext1 = $ext1s[$r]
    alterparam ext2 = $ext2s[$r]
    reset
    tran 1n $tstops[$r] 0 100n
    let tend = time[length(time) - 1]
    if tend < $tstops[$r] * 0.999
      set ok = 0
    end
    let start_error = max(max(abs(v(vcm)[0] - ($vcm_op)), abs(v(xint1.xota.cmfb)[0] - ($cmfb_op))),
    + max(abs(v(x1p)[0] - ($x1p_op)), abs(v(x1n)[0] - ($x1n_op))))
    if start_error > 1m
      set ok = 0
    end
    let vmid = v(vdd)[0] / 2
    let x1 = v(xint1.xsc.cipr) - v(xint1.xsc.cipl) - v(xint1.xsc.cinr) + v(xint1.xsc.cinl)
    let out = v(x1p) - v(x1n)
    let cm = (v(x1p) + v(x1n)) / 2
    let x2 = v(x2p) - v(x2n)
    let u = v(inp) - v(inn)
    let ref = v(vrefp) - v(vrefn)

    * x1 AND THE OUTPUT OF CYCLES 2 TO 9
    * x1 is read on Ci1 20 ns after INT opens, so that it holds the charge left by every switch
    * that opens at P2's end. The OTA output, its common mode, VCM and x2 are read at P2's fall,
    * where VCM2 opens and Cs2x's sample is fixed. Edges are looked for from the middle of P2.
    set x1s = ( )
    set outs = ( )
    set cms = ( )
    set vcms = ( )
    set x2s = ( )
    foreach k 2 3 4 5 6 7 8 9
      let kn = $k + 1
      let clk_rise = -1
      let p2_end = -1
      let int_end = -1
      let x1_end = -99
      let out_end = -99
      let cm_end = -99
      let vcm_end = -99
      let x2_end = -99
      meas tran clk_rise when v(clk)=$&vmid rise=$&kn
      let look = clk_rise - 1u
      meas tran p2_end when v(p2)=$&vmid fall=1 td=$&look
      meas tran int_end when v(int)=$&vmid fall=1 td=$&look
      let held = int_end + 20n
      meas tran x1_end find x1 at=$&held
      meas tran out_end find out at=$&p2_end
      meas tran cm_end find cm at=$&p2_end
      meas tran vcm_end find v(vcm) at=$&p2_end
      meas tran x2_end find x2 at=$&p2_end
      if clk_rise < 0 or p2_end < look or int_end < look or x1_end < -9 or x2_end < -9
        set ok = 0
      end
      if out_end < -9 or cm_end < -9 or vcm_end < -9
        set ok = 0
      end
      set x1s = ( $x1s $&x1_end )
      set outs = ( $outs $&out_end )
      set cms = ( $cms $&cm_end )
      set vcms = ( $vcms $&vcm_end )
      set x2s = ( $x2s $&x2_end )
    end
    set x1_{$run} = ( $x1s )
    set out_{$run} = ( $outs )

    if $r = 1
      * x1 and INT for the settling plot (make doc/int1_settling.png)
      wrdata int1_step_wave.txt x1 v(int)

      * input and reference at P1's end of cycle 7
      let clk_fall = -1
      let u7 = -99
      let ref7 = -99
      meas tran clk_fall when v(clk)=$&vmid fall=8
      meas tran u7 find u at=$&clk_fall
      meas tran ref7 find ref at=$&clk_fall
      if clk_fall < 0 or u7 < -9 or ref7 < -9
        set ok = 0
      end
      set u7 = $&u7
      set ref7 = $&ref7
      set x2_main = ( $x2s )
      set cm_main = ( $cms )
      set vcm_main = ( $vcms )

      * edge order at P2's end of cycles 7 (v = -1), 8 (v = +1) and 9 (v = -1)
      let edge_sep = 1
      foreach k 8 9 10
        let clk_rise = -1
        let p2_fall = -1
        let int_fall = -1
        let smp2_fall = -1
        let ref_fall = -1
        let ref2_fall = -1
        let p1_rise = -1
        meas tran clk_rise when v(clk)=$&vmid rise=$k
        let look = clk_rise - 1u
        meas tran p2_fall when v(p2)=$&vmid fall=1 td=$&look
        meas tran int_fall when v(int)=$&vmid fall=1 td=$&look
        meas tran smp2_fall when v(smp2)=$&vmid fall=1 td=$&look
        if $k = 9
          meas tran ref_fall when v(ra1)=$&vmid fall=1 td=$&look
          meas tran ref2_fall when v(rb1)=$&vmid fall=1 td=$&look
        else
          meas tran ref_fall when v(ra0)=$&vmid fall=1 td=$&look
          meas tran ref2_fall when v(rb0)=$&vmid fall=1 td=$&look
        end
        meas tran p1_rise when v(p1)=$&vmid rise=1 td=$&look
        if clk_rise < 0 or p2_fall < look or int_fall < look or smp2_fall < look
          set ok = 0
        end
        if ref_fall < look or ref2_fall < look or p1_rise < look
          set ok = 0
        end
        let hold_first = min(int_fall, smp2_fall) - p2_fall
        let hold_last = max(int_fall, smp2_fall)
        let ref_first = min(ref_fall, ref2_fall) - hold_last
        let ref_last = p1_rise - max(ref_fall, ref2_fall)
        let edge_sep = min(edge_sep, min(hold_first, min(ref_first, ref_last)))
      end
      let edge_sep_ns = edge_sep * 1e9
      set edge_sep_ns = $&edge_sep_ns
    end
  end
end

* FIGURES
* List position k - 1 holds cycle k. The step is cycle 7 and x1's peak cycle 9, each read on Ci1
* and at the OTA output.
if $?x1_main = 0 or $?x1_long_p1 = 0 or $?x1_long_p2 = 0 or $?x2_main = 0 or $?u7 = 0 or $?edge_sep_ns = 0
  set ok = 0
end
if $?out_main = 0 or $?out_long_p1 = 0 or $?out_long_p2 = 0 or $?cm_main = 0
  set ok = 0
end
if $ok = 1
  let step_main = $x1_main[6] - $x1_main[5]
  let step_p1 = $x1_long_p1[6] - $x1_long_p1[5]
  let step_p2 = $x1_long_p2[6] - $x1_long_p2[5]
  let peak_main = $x1_main[8] - $x1_main[7]
  let peak_p1 = $x1_long_p1[8] - $x1_long_p1[7]
  let peak_p2 = $x1_long_p2[8] - $x1_long_p2[7]
  let out_step_main = $out_main[6] - $out_main[5]
  let out_step_p1 = $out_long_p1[6] - $out_long_p1[5]
  let out_step_p2 = $out_long_p2[6] - $out_long_p2[5]
  let out_peak_main = $out_main[8] - $out_main[7]
  let out_peak_p1 = $out_long_p1[8] - $out_long_p1[7]
  let out_peak_p2 = $out_long_p2[8] - $out_long_p2[7]

  let x1_step_p1 = 100 * abs(step_main - step_p1) / abs(step_p1)
  let x1_step_p2 = 100 * abs(step_main - step_p2) / abs(step_p2)
  let x1_peak_p1 = 100 * abs(peak_main - peak_p1) / abs(peak_p1)
  let x1_peak_p2 = 100 * abs(peak_main - peak_p2) / abs(peak_p2)
  let out_step_p1_error = 100 * abs(out_step_main - out_step_p1) / abs(out_step_p1)
  let out_step_p2_error = 100 * abs(out_step_main - out_step_p2) / abs(out_step_p2)
  let out_peak_p1_error = 100 * abs(out_peak_main - out_peak_p1) / abs(out_peak_p1)
  let out_peak_p2_error = 100 * abs(out_peak_main - out_peak_p2) / abs(out_peak_p2)

  let error_x1_pct = max(max(x1_step_p1, x1_step_p2), max(x1_peak_p1, x1_peak_p2))
  let error_out_pct = max(max(out_step_p1_error, out_step_p2_error), max(out_peak_p1_error, out_peak_p2_error))
  let error_p1_pct = max(max(x1_step_p1, x1_peak_p1), max(out_step_p1_error, out_peak_p1_error))
  let error_p2_pct = max(max(x1_step_p2, x1_peak_p2), max(out_step_p2_error, out_peak_p2_error))
  let error_step_pct = max(max(x1_step_p1, x1_step_p2), max(out_step_p1_error, out_step_p2_error))
  let error_peak_pct = max(max(x1_peak_p1, x1_peak_p2), max(out_peak_p1_error, out_peak_p2_error))
  let error_pct = max(error_x1_pct, error_out_pct)

  * coefficients from cycles 3 to 6 (u = v, x2 at +, -, -, +) and the full-scale step of cycle 7
  let change3 = $x1_main[2] - $x1_main[1]
  let change4 = $x1_main[3] - $x1_main[2]
  let change5 = $x1_main[4] - $x1_main[3]
  let change6 = $x1_main[5] - $x1_main[4]
  let x2_swing = $x2_main[2] - $x2_main[3] - $x2_main[4] + $x2_main[5]
  let g = -(change3 - change4 - change5 + change6) / x2_swing
  let offset = (change3 + change4 + change5 + change6) / 4
  let a1 = (step_main - offset) / ($u7 + $ref7)
  let x1_peak_v = $x1_main[8] / 2
  let p2_delay_ns = $p2_delay * 1e9
  let cm_cycle2_v = $cm_main[1]
  let cm_cycle6_v = $cm_main[5]
  let cm_step_v = $cm_main[6]
  let vcm_step_v = $vcm_main[6]
  echo "error_pct = $&error_pct"
  echo "error_x1_pct = $&error_x1_pct"
  echo "error_out_pct = $&error_out_pct"
  echo "error_p1_pct = $&error_p1_pct"
  echo "error_p2_pct = $&error_p2_pct"
  echo "error_step_pct = $&error_step_pct"
  echo "error_peak_pct = $&error_peak_pct"
  echo "a1 = $&a1"
  echo "g = $&g"
  echo "offset_v = $&offset"
  echo "x1_peak_v = $&x1_peak_v"
  echo "cm_cycle2_v = $&cm_cycle2_v"
  echo "cm_cycle6_v = $&cm_cycle6_v"
  echo "cm_step_v = $&cm_step_v"
  echo "vcm_step_v = $&vcm_step_v"
  echo "edge_sep_ns = $edge_sep_ns"
  echo "p2_delay_ns = $&p2_delay_ns"
else
  echo "int1_step: a run or a measurement failed, so no figure is printed"
end
.endc
.end
