OTA1 loop gains and phase margins in the first integrator
.param vinc=0.9
.param vrefp=1.2
.param vrefn=0.6

* SUPPLIES, REFERENCES AND CONTROL LEVELS
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 100
crn vrefn 0 1n
von hi 0 {vdd}
voff lo 0 0

* INPUT AT ITS COMMON MODE
vin in_src 0 {vinc}
rinp in_src inp 1k
rinn in_src inn 1k

* BIAS
* One bias cell for each OTA, since IB1 is one output. IB1 feeds the OTA's
* IBIAS pin, IB2 a replica of OTA2's IBIAS diode, and the cell's VCM is the
* VCM net of that OTA's switch network.
xbiasa vdd 0 vrefp vrefn ib1a ib2a vcma bias
vib1a ib1a iba 0
vib2a ib2a ib2ar 0
xmra0 ib2ar ib2ar 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmra1 ib2ar ib2ar 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcma vcma 0 30f
xbiasf vdd 0 vrefp vrefn ib1f ib2f vcmf bias
vib1f ib1f ibf 0
vib2f ib2f ib2fr 0
xmrf0 ib2fr ib2fr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrf1 ib2fr ib2fr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmf vcmf 0 30f
xbiasc vdd 0 vrefp vrefn ib1c ib2c vcmc bias
vib1c ib1c ibc 0
vib2c ib2c ib2cr 0
xmrc0 ib2cr ib2cr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrc1 ib2cr ib2cr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmc vcmc 0 30f
xbiasr vdd 0 vrefp vrefn ib1r ib2r vcmr bias
vib1r ib1r ibr 0
vib2r ib2r ib2rr 0
xmrr0 ib2rr ib2rr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrr1 ib2rr ib2rr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmr vcmr 0 30f
xbiascf vdd 0 vrefp vrefn ib1cf ib2cf vcmcf bias
vib1cf ib1cf ibcf 0
vib2cf ib2cf ib2cfr 0
xmrcf0 ib2cfr ib2cfr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrcf1 ib2cfr ib2cfr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmcf vcmcf 0 30f
xbiasrf vdd 0 vrefp vrefn ib1rf ib2rf vcmrf bias
vib1rf ib1rf ibrf 0
vib2rf ib2rf ib2rfr 0
xmrrf0 ib2rfr ib2rfr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrrf1 ib2rfr ib2rfr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmrf vcmrf 0 30f

* INTEGRATING PHASE, DIFFERENTIAL LOOP
* P2 with D high: INT closed, Cs1 on the references, the resonator plates on
* x2 (held at VCM), Cs2x of the second integrator sampling x1. Middlebrook's
* injection sits between the switch network's summing node (ya*) and the OTA
* pin (xa*).
xa vdd 0 xap xan oap oan iba vcma lo hi hi lo ota
xia inp inn vrefp vrefn yap yan oap oan vcma vcma vcma lo hi hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi vdd 0 integrator1_sc
xla oap oan vrefp vrefn vcma lda ldb ldc ldd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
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
vlda lda vcma 0
vldb ldb vcma 0
vldc ldc vcma 0
vldd ldd vcma 0
* Both inputs take their DC level from the outputs, as after the follower
* phase, through 1 TH, which is open at every frequency of the sweep.
lfap oap yan 1T
lfan oan yap 1T
* The SC CMFB node has no DC path with the phases held. The servo through
* 1 TH gives it the level that the refresh settles to (sense capacitors
* holding VCM less the IBIAS level) and is open at every frequency of the sweep.
* The servo is held within the rails. Below ground it turns on the refresh
* switch to IBIAS and pulls the bias into a false operating point (ff_hot).
bsa sa 0 v=max(0, min(v(vdd), v(iba)+(v(oap)+v(oan))/2-v(vcma)))
lsa sa xa.cmfb 1T

* FOLLOWER PHASE, DIFFERENTIAL LOOP
* P1: FOL and IN1 closed, Cs1 on the inputs, the second integrator holding.
xf vdd 0 xfp xfn ofp ofn ibf vcmf hi lo lo hi ota
xif inp inn vrefp vrefn yfp yfn ofp ofn vcmf vcmf vcmf hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi vdd 0 integrator1_sc
xlf ofp ofn vrefp vrefn vcmf lfa lfb lfc lfd lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc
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
vlfa lfa vcmf 0
vlfb lfb vcmf 0
vlfc lfc vcmf 0
vlfd lfd vcmf 0
bsf sf 0 v=max(0, min(v(vdd), v(ibf)+(v(ofp)+v(ofn))/2-v(vcmf)))
lsf sf xf.cmfb 1T

* INTEGRATING PHASE, COMMON-MODE LOOP
* Broken at the CMFB node: xc's node is driven through 1 F, and the replica
* xr, whose inputs and outputs copy xc's, returns the signal on its own node
* with the node's full load.
xc vdd 0 ycp ycn ocp ocn ibc vcmc lo hi hi lo ota
xic inp inn vrefp vrefn ycp ycn ocp ocn vcmc vcmc vcmc lo hi hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi vdd 0 integrator1_sc
xlc ocp ocn vrefp vrefn vcmc lca lcb lcc lcd hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
* estimated wire loads
cwcp ycp 0 5f
cwcn ycn 0 5f
cwocp ocp 0 20f
cwocn ocn 0 20f
* OTA nodes of the load integrator held at VCM
vlca lca vcmc 0
vlcb lcb vcmc 0
vlcc lcc vcmc 0
vlcd lcd vcmc 0
lfcp ocp ycn 1T
lfcn ocn ycp 1T
bsc sc 0 v=max(0, min(v(vdd), v(ibc)+(v(ocp)+v(ocn))/2-v(vcmc)))
lsc sc xc.cmfb 1T
vcmi cmi 0 dc 0 ac 0
ccmi cmi xc.cmfb 1
xr vdd 0 yrp yrn orp orn ibr vcmr lo hi hi lo ota
erop orp 0 ocp 0 1
eron orn 0 ocn 0 1
erip yrp 0 ycp 0 1
erin yrn 0 ycn 0 1
esr sr 0 xc.cmfb 0 1
lsr sr xr.cmfb 1T

* FOLLOWER PHASE, COMMON-MODE LOOP
* As above with the phases of P1. The refresh capacitors sit between VCM and
* IBIAS, so the sense capacitors alone hold the CMFB node.
xcf vdd 0 ycfp ycfn ocfp ocfn ibcf vcmcf hi lo lo hi ota
xicf inp inn vrefp vrefn ycfp ycfn ocfp ocfn vcmcf vcmcf vcmcf hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi vdd 0 integrator1_sc
xlcf ocfp ocfn vrefp vrefn vcmcf lcfa lcfb lcfc lcfd lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc
* estimated wire loads
cwcfp ycfp 0 5f
cwcfn ycfn 0 5f
cwocfp ocfp 0 20f
cwocfn ocfn 0 20f
* OTA nodes of the load integrator held at VCM
vlcfa lcfa vcmcf 0
vlcfb lcfb vcmcf 0
vlcfc lcfc vcmcf 0
vlcfd lcfd vcmcf 0
bscf scf 0 v=max(0, min(v(vdd), v(ibcf)+(v(ocfp)+v(ocfn))/2-v(vcmcf)))
lscf scf xcf.cmfb 1T
vcmif cmif 0 dc 0 ac 0
ccmif cmif xcf.cmfb 1
xrf vdd 0 yrfp yrfn orfp orfn ibrf vcmrf hi lo lo hi ota
erofp orfp 0 ocfp 0 1
erofn orfn 0 ocfn 0 1
erifp yrfp 0 ycfp 0 1
erifn yrfn 0 ycfn 0 1
esrf srf 0 xcf.cmfb 0 1
lsrf srf xrf.cmfb 1T

.control
set num_threads=1
* The transient fallback is deselected, so that a failed operating point
* fails. Its state after 10 us is no DC solution with the 1 TH paths.
optran 1 1 1 0 10u 0
save v(yap) v(yan) v(xap) v(xan) v(oap) v(oan) v(yfp) v(yfn) v(xfp) v(xfn) i(vtap) i(vtan) i(vtfp) i(vtfn) v(xc.cmfb) v(xr.cmfb) v(xcf.cmfb) v(xrf.cmfb) i(vib1a) i(vib2a) v(vcma)

* OPERATING POINT
* A failed operating point leaves no vectors, so the bias figures stay at
* their sentinels and no analysis follows.
let ib1_ua = -1e30
let ib2_ua = -1e30
let vcm_v = -1e30
op
let ib1_ua = abs(i(vib1a))*1e6
let ib2_ua = abs(i(vib2a))*1e6
let vcm_v = v(vcma)
let op_ok = ib1_ua gt 0 and ib1_ua lt 100 and ib2_ua gt 0 and ib2_ua lt 100 and vcm_v gt 0 and vcm_v lt 2
if op_ok
  print ib1_ua ib2_ua vcm_v

  * VOLTAGE INJECTION, CURRENT INJECTION, THEN THE CMFB NODES
  * The CMFB loops get a run of their own, since the differential injections
  * reach them through the shared input and reference nodes and, with the
  * drawn OTA's asymmetry, swamp their common mode above 1 MHz.
  ac dec 40 1 1e9
  alter @vtap[acmag]=0
  alter @vtan[acmag]=0
  alter @vtfp[acmag]=0
  alter @vtfn[acmag]=0
  alter @itap[acmag]=1
  alter @itan[acmag]=1
  alter @itfp[acmag]=1
  alter @itfn[acmag]=1
  ac dec 40 1 1e9
  alter @itap[acmag]=0
  alter @itan[acmag]=0
  alter @itfp[acmag]=0
  alter @itfn[acmag]=0
  alter @vcmi[acmag]=1
  alter @vcmif[acmag]=1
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
  let tc = -ac3.v(xr.cmfb)/ac3.v(xc.cmfb)
  let tcf = -ac3.v(xrf.cmfb)/ac3.v(xcf.cmfb)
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
  let tcf_db = db(tcf)
  let tcf_ph = 180/pi*cph(tcf)
  let tcf_re = real(tcf)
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
  let ugf_cm_follower_hz = -1e30
  let ph_cm_follower = -1e30
  let ta_re10 = -1e30
  let tf_re10 = -1e30
  let tc_re10 = -1e30
  let tcf_re10 = -1e30
  meas ac gain_db find adiff_db at=1
  meas ac ugf_hz when ta_db=0 fall=1
  meas ac ph_loop find ta_ph at=ugf_hz
  meas ac ugf_follower_hz when tf_db=0 fall=1
  meas ac ph_follower find tf_ph at=ugf_follower_hz
  meas ac ugf_cm_hz when tc_db=0 fall=1
  meas ac ph_cm find tc_ph at=ugf_cm_hz
  meas ac ugf_cm_follower_hz when tcf_db=0 fall=1
  meas ac ph_cm_follower find tcf_ph at=ugf_cm_follower_hz
  meas ac ta_re10 find ta_re at=10
  meas ac tf_re10 find tf_re at=10
  meas ac tc_re10 find tc_re at=10
  meas ac tcf_re10 find tcf_re at=10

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
  let cm_pm_integrating_deg = 180 + ph_cm
  if tc_re10 lt 0
    let cm_pm_integrating_deg = ph_cm - 180
  end
  let cm_pm_follower_deg = 180 + ph_cm_follower
  if tcf_re10 lt 0
    let cm_pm_follower_deg = ph_cm_follower - 180
  end
  let ok_cm_integrating = ugf_cm_hz gt 0 and ph_cm gt -1e29 and tc_re10 gt -1e29
  let ok_cm_follower = ugf_cm_follower_hz gt 0 and ph_cm_follower gt -1e29 and tcf_re10 gt -1e29

  * FIGURES
  if gain_db gt -1e29
    print gain_db
  end
  if ugf_hz gt 0
    print ugf_hz
  end
  if ugf_hz gt 0 and ph_loop gt -1e29 and ta_re10 gt -1e29
    print pm_deg
  end
  if ugf_follower_hz gt 0
    print ugf_follower_hz
  end
  if ugf_follower_hz gt 0 and ph_follower gt -1e29 and tf_re10 gt -1e29
    print follower_pm_deg
  end
  if ugf_cm_hz gt 0
    print ugf_cm_hz
  end
  if ugf_cm_follower_hz gt 0
    print ugf_cm_follower_hz
  end
  if ok_cm_integrating
    print cm_pm_integrating_deg
  end
  if ok_cm_follower
    print cm_pm_follower_deg
  end
  if ok_cm_integrating and ok_cm_follower
    let cm_pm_deg = cm_pm_integrating_deg
    if cm_pm_follower_deg lt cm_pm_integrating_deg
      let cm_pm_deg = cm_pm_follower_deg
    end
    print cm_pm_deg
  end
else
  echo operating point failed
end
.endc
.end
