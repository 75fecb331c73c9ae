OTA supply current and output range against DC gain
.param vcmdc=0.9

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vsup1 vdd vdd1 0
vsup2 vdd vdd2 0
vcm vcm 0 {vcmdc}
von hi 0 {vdd}
voff lo 0 0

* BIAS CURRENTS
* One PMOS mirror output for each OTA, as the bias cell feeds the IBIAS pin.
iref1 nref1 0 1u
xmref1 nref1 nref1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmb1 ib1 nref1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
iref2 nref2 0 0.5u
xmref2 nref2 nref2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmb2 ib2 nref2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* OTA1 AND OTA2 IN UNITY FEEDBACK WITH A DIFFERENTIAL OFFSET
* vx splits symmetrically between the inputs, so the output moves by vx with
* the input common mode held at the output common mode, and the input
* difference that is left is vx over the gain.
vx x 0 0
x1 vdd1 0 ip1 in1 op1 on1 ib1 vcm lo hi hi lo ota
bn1 in1 0 v=v(op1)-v(x)/2
bp1 ip1 0 v=v(on1)+v(x)/2
x2 vdd2 0 ip2 in2 op2 on2 ib2 vcm lo hi hi lo ota
bn2 in2 0 v=v(op2)-v(x)/2
bp2 ip2 0 v=v(on2)+v(x)/2

* CMFB LEVEL
* The SC CMFB node has no DC path with the phases held. The servo through
* 1 TH gives it the level that the refresh settles to, held within the rails.
bs1 s1 0 v=max(0, min(v(vdd), v(ib1)+(v(op1)+v(on1))/2-v(vcm)))
ls1 s1 x1.cmfb 1T
bs2 s2 0 v=max(0, min(v(vdd), v(ib2)+(v(op2)+v(on2))/2-v(vcm)))
ls2 s2 x2.cmfb 1T

.control
set num_threads=1

* SUPPLY CURRENT AT THE VDD PIN
op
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
.endc
.end
