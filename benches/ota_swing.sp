OTA supply current and output range against DC gain
.param vrefp=1.2
.param vrefn=0.6

* SUPPLIES, REFERENCES AND LEVELS
vdd vdd 0 {vdd}
vsup1 vdd vdd1 0
vsup2 vdd vdd2 0
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 100
crn vrefn 0 1n
von hi 0 {vdd}
voff lo 0 0

* BIAS
* IB1 feeds OTA1 and IB2 OTA2, as in the loop.
xbias vdd 0 vrefp vrefn ib1 ib2 vcm bias
vib1 ib1 ib1o 0
vib2 ib2 ib2o 0
cwvcm vcm 0 30f

* OTA1 AND OTA2 IN UNITY FEEDBACK WITH A DIFFERENTIAL OFFSET
* vx splits symmetrically between the inputs, so the output moves by vx with
* the input common mode held at the output common mode, and the input
* difference that is left is vx over the gain.
vx x 0 0
x1 vdd1 0 ip1 in1 op1 on1 ib1o vcm lo hi hi lo ota
bn1 in1 0 v=v(op1)-v(x)/2
bp1 ip1 0 v=v(on1)+v(x)/2
x2 vdd2 0 ip2 in2 op2 on2 ib2o vcm lo hi hi lo ota
bn2 in2 0 v=v(op2)-v(x)/2
bp2 ip2 0 v=v(on2)+v(x)/2

* CMFB LEVEL
* The SC CMFB node has no DC path with the phases held. The servo through
* 1 TH gives it the level that the refresh settles to, held within the rails.
bs1 s1 0 v=max(0, min(v(vdd), v(ib1o)+(v(op1)+v(on1))/2-v(vcm)))
ls1 s1 x1.cmfb 1T
bs2 s2 0 v=max(0, min(v(vdd), v(ib2o)+(v(op2)+v(on2))/2-v(vcm)))
ls2 s2 x2.cmfb 1T

.control
set num_threads=1
* The transient fallback is deselected, so that a failed operating point
* fails. Its state after 10 us is no DC solution with the 1 TH paths.
optran 1 1 1 0 10u 0

* OPERATING POINT
* A failed operating point leaves no vectors, so the bias figures stay at
* their sentinels and nothing below runs.
let ib1_ua = -1e30
let ib2_ua = -1e30
let vcm_v = -1e30
op
let ib1_ua = abs(i(vib1))*1e6
let ib2_ua = abs(i(vib2))*1e6
let vcm_v = v(vcm)
let op_ok = ib1_ua gt 0 and ib1_ua lt 100 and ib2_ua gt 0 and ib2_ua lt 100 and vcm_v gt 0 and vcm_v lt 2
if op_ok
  print ib1_ua ib2_ua vcm_v

  * SUPPLY CURRENT AT THE VDD PIN
  let idd_ua = i(vsup1)*1e6
  let idd_half_ua = i(vsup2)*1e6
  let ocm_mv = ((v(op1)+v(on1))/2 - v(vcm))*1000
  print idd_ua idd_half_ua ocm_mv

  * GAIN AGAINST OUTPUT
  * The input difference is below a millivolt, so the sweep runs with tight
  * tolerances. The offset keeps the log away from a zero slope where the
  * outputs clip.
  option reltol=1e-6 vntol=1e-10 abstol=1e-15
  dc vx -1.6 1.6 10m
  let gain1 = deriv(v(op1)-v(on1))/deriv(v(ip1)-v(in1))
  let gain1_db = 20*log10(abs(gain1) + 1e-6)
  let gain2 = deriv(v(op2)-v(on2))/deriv(v(ip2)-v(in2))
  let gain2_db = 20*log10(abs(gain2) + 1e-6)
  let out1 = v(op1)
  let out2 = v(op2)
  let limit = 60
  let gain_mid_db = -1e30
  let out_low_v = -1e30
  let out_high_v = -1e30
  let out_half_low_v = -1e30
  let out_half_high_v = -1e30
  meas dc gain_mid_db find gain1_db at=0
  meas dc out_low_v find out1 when gain1_db=limit rise=last to=0
  meas dc out_high_v find out1 when gain1_db=limit fall=1 from=0
  meas dc out_half_low_v find out2 when gain2_db=limit rise=last to=0
  meas dc out_half_high_v find out2 when gain2_db=limit fall=1 from=0

  * FIGURES
  * The range is taken from the crossings nearest zero offset, since the gain
  * rises again where the outputs clip.
  if gain_mid_db gt -1e29
    print gain_mid_db
  end
  if out_low_v gt -1e29 and out_high_v gt out_low_v
    print out_low_v out_high_v
  end
  if out_half_low_v gt -1e29 and out_half_high_v gt out_half_low_v
    print out_half_low_v out_half_high_v
  end
else
  echo operating point failed
end
.endc
.end
