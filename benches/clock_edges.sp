MUDSIG clock generator edge order at its pins, with the integrators and comparator as load
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.param tclk = 3.90625u
.param dshift = 40n

* SUPPLY, REFERENCES AND INPUT
vdd vdd 0 {vdd}
vddclock vdd vdd_clock 0
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 1n
crefn vrefn 0 1n
vinp inp_src 0 1.05
vinn inn_src 0 0.75
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK AND RESET
vclk clk_src 0 pulse({vdd} 0 {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {tclk - 0.2u} 0 {tclk - 0.2u + 2n} {vdd})
rrstn rstn_src rstn 50
vtest test 0 0
vtpol tpol 0 0

* DECISIONS
* D moves 2 ns after P2's rise, the comparator's fastest, with repeats and toggles. The
* shift is P2's delay after CLK's fall, measured by a first short run.
vd d_src 0 pwl(0 0
+ {2.25*tclk+dshift+2n} 0 {2.25*tclk+dshift+4n} {vdd}
+ {4.25*tclk+dshift+2n} {vdd} {4.25*tclk+dshift+4n} 0
+ {6.25*tclk+dshift+2n} 0 {6.25*tclk+dshift+4n} {vdd}
+ {7.25*tclk+dshift+2n} {vdd} {7.25*tclk+dshift+4n} 0
+ {8.25*tclk+dshift+2n} 0 {8.25*tclk+dshift+4n} {vdd}
+ {11.25*tclk+dshift+2n} {vdd} {11.25*tclk+dshift+4n} 0
+ {13.25*tclk+dshift+2n} 0 {13.25*tclk+dshift+4n} {vdd})
rd d_src d 100

* MODULATOR WITHOUT ITS COMPARATOR OUTPUT
xbias vdd 0 vrefp vrefn ib1 ib2 vcm bias
xclock vdd_clock 0 clk rstn test tpol d p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b
+ int intb smp2 smp2b d2p d2pb d2n d2nb rst rstb clock_generator
xint1 vdd 0 inp inn vrefp vrefn vcm ib1 x1p x1n x2p x2n
+ p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b int intb rst rstb integrator1
xint2 vdd 0 x1p x1n vrefp vrefn vcm ib2 x2p x2n
+ p1 p1b p2 p2b smp2 smp2b d2p d2pb d2n d2nb rst rstb integrator2
xcomp vdd 0 x2p x2n p2 rstn dcomp dcompb dout comparator
cdout dout 0 20f

* wire loads as in the modulator
cwx1p x1p 0 20f
cwx1n x1n 0 20f
cwx2p x2p 0 10f
cwx2n x2n 0 10f
cwvcm vcm 0 30f
cwd d 0 10f

.control
set num_threads=1
let tclk = 3.90625u

* P2'S DELAY
tran 1n 6u 0 10n
let half = v(vdd)[0] / 2
let t_first = -1
meas tran t_first when v(p2)=$&half rise=1 td=4.5u
if t_first < 0
  echo "no P2 rise in the first run"
  quit 1
end
let shift = t_first - 1.25 * tclk
alterparam dshift = $&shift
reset

save i(vddclock) v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(int) v(intb) v(smp2) v(smp2b) v(in1) v(in1b)
+ v(ra1) v(ra1b) v(ra0) v(ra0b) v(rb1) v(rb1b) v(rb0) v(rb0b) v(d2p) v(d2pb) v(d2n) v(d2nb)
tran 1n 54.6875u 0 10n
let half = v(vdd)[0] / 2
let tclk = 3.90625u

* EDGE ORDER, PERIODS 3 TO 12
* A switch opens at the later edge of its pair and closes at the earlier one. Every
* result is preset to -1, since a failed measure keeps its old value.
let worst = 1
let worst_gap = 1
let bad = 0
let k = 3
repeat 10
  let tcf = (k + 0.25) * tclk
  let tcr = (k + 0.75) * tclk

  * end of P2
  let t_p2 = -1
  let t_p2b = -1
  let t_int = -1
  let t_intb = -1
  let t_smp = -1
  let t_smpb = -1
  let t_p1 = -1
  let t_p1b = -1
  meas tran t_p2 when v(p2)=$&half fall=1 td=$&tcr
  meas tran t_p2b when v(p2b)=$&half rise=1 td=$&tcr
  meas tran t_int when v(int)=$&half fall=1 td=$&tcr
  meas tran t_intb when v(intb)=$&half rise=1 td=$&tcr
  meas tran t_smp when v(smp2)=$&half fall=1 td=$&tcr
  meas tran t_smpb when v(smp2b)=$&half rise=1 td=$&tcr
  meas tran t_p1 when v(p1)=$&half rise=1 td=$&tcr
  meas tran t_p1b when v(p1b)=$&half fall=1 td=$&tcr
  let window = tcr - 0.3u
  meas tran ra1_high find v(ra1) at=$&window
  let t_ref = -1
  let t_refb = -1
  let t_ref2 = -1
  let t_ref2b = -1
  if ra1_high > half
    meas tran t_ref when v(ra1)=$&half fall=1 td=$&tcr
    meas tran t_refb when v(ra1b)=$&half rise=1 td=$&tcr
    meas tran t_ref2 when v(rb1)=$&half fall=1 td=$&tcr
    meas tran t_ref2b when v(rb1b)=$&half rise=1 td=$&tcr
  else
    meas tran t_ref when v(ra0)=$&half fall=1 td=$&tcr
    meas tran t_refb when v(ra0b)=$&half rise=1 td=$&tcr
    meas tran t_ref2 when v(rb0)=$&half fall=1 td=$&tcr
    meas tran t_ref2b when v(rb0b)=$&half rise=1 td=$&tcr
  end
  let p2_open = max(t_p2, t_p2b)
  let sampling_first = min(min(t_int, t_intb), min(t_smp, t_smpb))
  let sampling_open = max(max(t_int, t_intb), max(t_smp, t_smpb))
  let ref_first = min(min(t_ref, t_refb), min(t_ref2, t_ref2b))
  let ref_open = max(max(t_ref, t_refb), max(t_ref2, t_ref2b))
  let p1_close = min(t_p1, t_p1b)
  let s1 = sampling_first - p2_open
  let s2 = ref_first - sampling_open
  let s3 = p1_close - ref_open
  let gap2 = t_p1 - t_p2
  if min(min(t_p2, t_p2b), min(min(t_int, t_intb), min(t_smp, t_smpb))) < 0
    let bad = bad + 1
  end
  if min(min(t_ref, t_refb), min(min(t_ref2, t_ref2b), min(t_p1, t_p1b))) < 0
    let bad = bad + 1
  end

  * end of P1
  let t_f1 = -1
  let t_f1b = -1
  let t_in = -1
  let t_inb = -1
  let t_q2 = -1
  let t_q2b = -1
  meas tran t_f1 when v(p1)=$&half fall=1 td=$&tcf
  meas tran t_f1b when v(p1b)=$&half rise=1 td=$&tcf
  meas tran t_in when v(in1)=$&half fall=1 td=$&tcf
  meas tran t_inb when v(in1b)=$&half rise=1 td=$&tcf
  meas tran t_q2 when v(p2)=$&half rise=1 td=$&tcf
  meas tran t_q2b when v(p2b)=$&half fall=1 td=$&tcf
  let window = tcf - 0.5u
  meas tran d2p_high find v(d2p) at=$&window
  let t_dd = -1
  let t_ddb = -1
  if d2p_high > half
    meas tran t_dd when v(d2p)=$&half fall=1 td=$&tcf
    meas tran t_ddb when v(d2pb)=$&half rise=1 td=$&tcf
  else
    meas tran t_dd when v(d2n)=$&half fall=1 td=$&tcf
    meas tran t_ddb when v(d2nb)=$&half rise=1 td=$&tcf
  end
  let p1_open = max(t_f1, t_f1b)
  let delayed_first = min(min(t_in, t_inb), min(t_dd, t_ddb))
  let delayed_open = max(max(t_in, t_inb), max(t_dd, t_ddb))
  let p2_close = min(t_q2, t_q2b)
  let s4 = delayed_first - p1_open
  let s5 = p2_close - delayed_open
  let gap1 = t_q2 - t_f1
  if min(min(min(t_f1, t_f1b), min(t_in, t_inb)), min(min(t_dd, t_ddb), min(t_q2, t_q2b))) < 0
    let bad = bad + 1
  end

  let sep = min(min(min(s1, s2), min(s3, s4)), s5)
  if sep < worst
    let worst = sep
  end
  if min(gap1, gap2) < worst_gap
    let worst_gap = min(gap1, gap2)
  end
  if k = 3
    let sep_int_ns = s1 * 1e9
    let sep_ref_ns = s2 * 1e9
    let sep_p1_ns = s3 * 1e9
    let sep_in1_ns = s4 * 1e9
    let sep_p2_ns = s5 * 1e9
    let gap_p2_end_ns = gap2 * 1e9
    let gap_p1_end_ns = gap1 * 1e9
    let p2_delay_ns = (t_q2 - tcf) * 1e9
  end
  let k = k + 1
end

* GLITCHES ON THE DATA-GATED CONTROLS
* Ten periods make ten reference pulses and ten D2 pulses; any more rising edge is a glitch.
let tstart = 3.25 * tclk
let tstop = 13.25 * tclk
let rises = 0
foreach node ra1 ra0 rb1 rb0 d2p d2n
  let count = 0
  let more = 1
  let index = 1
  while more > 0
    let edge = -1
    meas tran edge when v($node)=$&half rise=$&index
    if edge < 0
      let more = 0
    else
      if edge > tstop
        let more = 0
      else
        if edge > tstart
          let count = count + 1
        end
        let index = index + 1
      end
    end
  end
  let rises = rises + count
end
let glitches = rises - 30

* GENERATOR SUPPLY CURRENT, PERIODS 3 TO 12
let idd_clock = 1
let tstart = 3.25 * tclk
meas tran idd_clock avg i(vddclock) from=$&tstart to=$&tstop
if idd_clock > 0.5
  echo "no supply current measured"
  let bad = bad + 1
end

if bad > 0
  echo "edge measurement failed in $&bad places"
  quit 1
end
let idd_clock_ua = abs(idd_clock) * 1e6
let min_sep_ns = worst * 1e9
let gap_ns = worst_gap * 1e9
echo "sep_int_ns = $&sep_int_ns"
echo "sep_ref_ns = $&sep_ref_ns"
echo "sep_p1_ns = $&sep_p1_ns"
echo "sep_in1_ns = $&sep_in1_ns"
echo "sep_p2_ns = $&sep_p2_ns"
echo "gap_p2_end_ns = $&gap_p2_end_ns"
echo "gap_p1_end_ns = $&gap_p1_end_ns"
echo "p2_delay_ns = $&p2_delay_ns"
echo "gap_ns = $&gap_ns"
echo "min_sep_ns = $&min_sep_ns"
echo "glitches = $&glitches"
echo "idd_clock_ua = $&idd_clock_ua"
.endc
.end
