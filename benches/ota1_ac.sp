OTA1 loop gains and phase margins in the first integrator
.param ibias=1u
.param vcmdc=0.9
.param vrefp=1.2
.param vrefn=0.6

* SUPPLIES, REFERENCES AND CONTROL LEVELS
vdd vdd 0 {vdd}
vcm vcm 0 {vcmdc}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 100
crn vrefn 0 1n
vin in_src 0 {vcmdc}
rinp in_src inp 1k
rinn in_src inn 1k
von hi 0 {vdd}
voff lo 0 0

* BIAS CURRENT
* One PMOS mirror output for each OTA, as the bias cell feeds the IBIAS pin.
iref nref 0 {ibias}
xmref nref nref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmba iba nref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmbf ibf nref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmbc ibc nref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmbr ibr nref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* INTEGRATING PHASE, DIFFERENTIAL LOOP
* P2 with D high: INT closed, Cs1 on the references, the resonator plates on
* x2 (held at VCM), Cs2x of the second integrator sampling x1. Middlebrook's
* injection sits between the switch network's summing node (ya*) and the OTA
* pin (xa*).
xa vdd 0 xap xan oap oan iba vcm lo hi hi lo ota
xia inp inn vrefp vrefn yap yan oap oan vcm vcm vcm lo hi hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi vdd 0 integrator1_sc
xla oap oan vrefp vrefn vcm lda ldb ldc ldd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
vtap xap yap dc 0 ac 1
vtan xan yan dc 0 ac 1 180
itap 0 xap dc 0 ac 0
itan 0 xan dc 0 ac 0 180
* estimated wire loads
cwap yap 0 5f
cwan yan 0 5f
cwop oap 0 20f
cwon oan 0 20f
* OTA nodes of the load integrator held at VCM
vlda lda vcm 0
vldb ldb vcm 0
vldc ldc vcm 0
vldd ldd vcm 0
* Both inputs take their DC level from the outputs, as after the follower
* phase, through 1 TH, which is open at every frequency of the sweep.
lfap oap yan 1T
lfan oan yap 1T
* The SC CMFB node has no DC path with the phases held. The servo through
* 1 TH gives it the level that the refresh settles to (sense capacitors
* holding VCM less the IBIAS level) and is open at every frequency of the sweep.
* The servo is held within the rails. Below ground it turns on the refresh
* switch to IBIAS and pulls the bias into a false operating point (ff_hot).
bsa sa 0 v=max(0, min(v(vdd), v(iba)+(v(oap)+v(oan))/2-v(vcm)))
lsa sa xa.cmfb 1T

* FOLLOWER PHASE, DIFFERENTIAL LOOP
* P1: FOL and IN1 closed, Cs1 on the inputs, the second integrator holding.
xf vdd 0 xfp xfn ofp ofn ibf vcm hi lo lo hi ota
xif inp inn vrefp vrefn yfp yfn ofp ofn vcm vcm vcm hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi vdd 0 integrator1_sc
xlf ofp ofn vrefp vrefn vcm lfa lfb lfc lfd lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc
vtfp xfp yfp dc 0 ac 1
vtfn xfn yfn dc 0 ac 1 180
itfp 0 xfp dc 0 ac 0
itfn 0 xfn dc 0 ac 0 180
* estimated wire loads
cwfp yfp 0 5f
cwfn yfn 0 5f
cwofp ofp 0 20f
cwofn ofn 0 20f
* OTA nodes of the load integrator held at VCM
vlfa lfa vcm 0
vlfb lfb vcm 0
vlfc lfc vcm 0
vlfd lfd vcm 0
bsf sf 0 v=max(0, min(v(vdd), v(ibf)+(v(ofp)+v(ofn))/2-v(vcm)))
lsf sf xf.cmfb 1T

* INTEGRATING PHASE, COMMON-MODE LOOP
* Broken at the CMFB node: xc's node is driven through 1 F, and the replica
* xr, whose inputs and outputs copy xc's, returns the signal on its own node
* with the node's full load.
xc vdd 0 ycp ycn ocp ocn ibc vcm lo hi hi lo ota
xic inp inn vrefp vrefn ycp ycn ocp ocn vcm vcm vcm lo hi hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi vdd 0 integrator1_sc
xlc ocp ocn vrefp vrefn vcm lca lcb lcc lcd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
* estimated wire loads
cwcp ycp 0 5f
cwcn ycn 0 5f
cwocp ocp 0 20f
cwocn ocn 0 20f
* OTA nodes of the load integrator held at VCM
vlca lca vcm 0
vlcb lcb vcm 0
vlcc lcc vcm 0
vlcd lcd vcm 0
lfcp ocp ycn 1T
lfcn ocn ycp 1T
bsc sc 0 v=max(0, min(v(vdd), v(ibc)+(v(ocp)+v(ocn))/2-v(vcm)))
lsc sc xc.cmfb 1T
vcmi cmi 0 dc 0 ac 0
ccmi cmi xc.cmfb 1
xr vdd 0 yrp yrn orp orn ibr vcm lo hi hi lo ota
erop orp 0 ocp 0 1
eron orn 0 ocn 0 1
erip yrp 0 ycp 0 1
erin yrn 0 ycn 0 1
esr sr 0 xc.cmfb 0 1
lsr sr xr.cmfb 1T

.control
set num_threads=1
save v(yap) v(yan) v(xap) v(xan) v(oap) v(oan) v(yfp) v(yfn) v(xfp) v(xfn) i(vtap) i(vtan) i(vtfp) i(vtfn) v(xc.cmfb) v(xr.cmfb)

* VOLTAGE INJECTION, THEN CURRENT INJECTION AND THE CMFB NODE
ac dec 40 1 1e9
alter @vtap[acmag]=0
alter @vtan[acmag]=0
alter @vtfp[acmag]=0
alter @vtfn[acmag]=0
alter @itap[acmag]=1
alter @itan[acmag]=1
alter @itfp[acmag]=1
alter @itfn[acmag]=1
alter @vcmi[acmag]=1
ac dec 40 1 1e9

* LOOP GAINS
let tva = -(ac1.v(yap) - ac1.v(yan))/(ac1.v(xap) - ac1.v(xan))
let iya = ac2.i(vtap) - ac2.i(vtan)
let tia = iya/(2 - iya)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvf = -(ac1.v(yfp) - ac1.v(yfn))/(ac1.v(xfp) - ac1.v(xfn))
let iyf = ac2.i(vtfp) - ac2.i(vtfn)
let tif = iyf/(2 - iyf)
let tf = (tvf*tif - 1)/(tvf + tif + 2)
let tc = -ac2.v(xr.cmfb)/ac2.v(xc.cmfb)
let adiff = (ac1.v(oap) - ac1.v(oan))/(ac1.v(xap) - ac1.v(xan))
let ta_db = db(ta)
let ta_ph = 180/pi*cph(ta)
let ta_re = real(ta)
let tf_db = db(tf)
let tf_ph = 180/pi*cph(tf)
let tf_re = real(tf)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
let tc_re = real(tc)
let adiff_db = db(adiff)

* MEASUREMENTS
* Every result is preset to a sentinel, since a failed meas leaves the
* vector as it was, and a figure still at its sentinel is not printed.
let gain_db = -1e30
let ugf_hz = -1e30
let ph_loop = -1e30
let ugf_follower_hz = -1e30
let ph_follower = -1e30
let ugf_cm_hz = -1e30
let ph_cm = -1e30
let ta_re10 = -1e30
let tf_re10 = -1e30
let tc_re10 = -1e30
meas ac gain_db find adiff_db at=1
meas ac ugf_hz when ta_db=0 fall=1
meas ac ph_loop find ta_ph at=ugf_hz
meas ac ugf_follower_hz when tf_db=0 fall=1
meas ac ph_follower find tf_ph at=ugf_follower_hz
meas ac ugf_cm_hz when tc_db=0 fall=1
meas ac ph_cm find tc_ph at=ugf_cm_hz
meas ac ta_re10 find ta_re at=10
meas ac tf_re10 find tf_re at=10
meas ac tc_re10 find tc_re at=10

* MARGINS
* A loop that is positive at low frequency is unstable whatever its phase
* at crossover, so its margin is taken a full turn lower.
let pm_deg = 180 + ph_loop
if ta_re10 lt 0
  let pm_deg = ph_loop - 180
end
let follower_pm_deg = 180 + ph_follower
if tf_re10 lt 0
  let follower_pm_deg = ph_follower - 180
end
let cm_pm_deg = 180 + ph_cm
if tc_re10 lt 0
  let cm_pm_deg = ph_cm - 180
end

* FIGURES
if gain_db gt -1e29
  print gain_db
end
if ugf_hz gt 0
  print ugf_hz
end
if ph_loop gt -1e29 and ta_re10 gt -1e29
  print pm_deg
end
if ugf_follower_hz gt 0
  print ugf_follower_hz
end
if ph_follower gt -1e29 and tf_re10 gt -1e29
  print follower_pm_deg
end
if ugf_cm_hz gt 0
  print ugf_cm_hz
end
if ph_cm gt -1e29 and tc_re10 gt -1e29
  print cm_pm_deg
end
.endc
.end
