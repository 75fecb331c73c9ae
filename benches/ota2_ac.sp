OTA2 loop gains and phase margins in the second integrator, integrating and holding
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

* BIAS
* One bias cell for each OTA, since IB2 is one output. IB2 feeds the OTA's
* IBIAS pin, IB1 a replica of OTA1's IBIAS diode, and the cell's VCM is the
* VCM net of that OTA's switch network.
xbiasai vdd 0 vrefp vrefn ib1ai ib2ai vcmai bias
vib1ai ib1ai ib1air 0
vib2ai ib2ai ibai 0
xmrai0 ib1air ib1air 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrai1 ib1air ib1air 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmai vcmai 0 30f
xbiasah vdd 0 vrefp vrefn ib1ah ib2ah vcmah bias
vib1ah ib1ah ib1ahr 0
vib2ah ib2ah ibah 0
xmrah0 ib1ahr ib1ahr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrah1 ib1ahr ib1ahr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmah vcmah 0 30f
xbiasci vdd 0 vrefp vrefn ib1ci ib2ci vcmci bias
vib1ci ib1ci ib1cir 0
vib2ci ib2ci ibci 0
xmrci0 ib1cir ib1cir 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrci1 ib1cir ib1cir 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmci vcmci 0 30f
xbiasri vdd 0 vrefp vrefn ib1ri ib2ri vcmri bias
vib1ri ib1ri ib1rir 0
vib2ri ib2ri ibri 0
xmrri0 ib1rir ib1rir 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrri1 ib1rir ib1rir 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmri vcmri 0 30f
xbiasch vdd 0 vrefp vrefn ib1ch ib2ch vcmch bias
vib1ch ib1ch ib1chr 0
vib2ch ib2ch ibch 0
xmrch0 ib1chr ib1chr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrch1 ib1chr ib1chr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmch vcmch 0 30f
xbiasrh vdd 0 vrefp vrefn ib1rh ib2rh vcmrh bias
vib1rh ib1rh ib1rhr 0
vib2rh ib2rh ibrh 0
xmrrh0 ib1rhr ib1rhr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmrrh1 ib1rhr ib1rhr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
cwvcmrh vcmrh 0 30f

* INTEGRATING PHASE (P1), DIFFERENTIAL LOOP
* X2 closed, Cs2x and Cs2r on the summing nodes, the comparator input (CK
* low) and the resonator plates as load. Middlebrook's injection sits between
* the summing node (y*) and the OTA pin (x*).
xai vdd 0 xaip xain oaip oain ibai vcmai hi lo lo hi ota
xnai vcmai vcmai vrefp vrefn vcmai yaip yain oaip oain lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc
xkai vdd 0 oaip oain lo hi dai dbai doutai comparator
vtaip xaip yaip dc 0 ac 1
vtain xain yain dc 0 ac 1 180
itaip 0 xaip dc 0 ac 0
itain 0 xain dc 0 ac 0 180
* estimated wire loads
cwaip yaip 0 5f
cwain yain 0 5f
cwoaip oaip 0 20f
cwoain oain 0 20f
* resonator input plates
craip oaip 0 25f
crain oain 0 25f
* The inputs take their DC level from the outputs through 1 TH, and the CMFB
* node the level that its refresh settles to (sense capacitors holding VCM
* less the IBIAS level). Both paths are open at every frequency of the sweep.
lfaip oaip yain 1T
lfain oain yaip 1T
* The servo is held within the rails. Below ground it turns on the refresh
* switch to IBIAS and pulls the bias into a false operating point (ff_hot).
bsai sai 0 v=max(0, min(v(vdd), v(ibai)+(v(oaip)+v(oain))/2-v(vcmai)))
lsai sai xai.cmfb 1T

* HOLDING PHASE (P2), DIFFERENTIAL LOOP
* X2 open, Ci2 alone in the feedback, Cs2x sampling x1 on its left plates.
* The comparator's CK is held low, since with CK high its latch would sit
* metastable in the operating point.
xah vdd 0 xahp xahn oahp oahn ibah vcmah lo hi hi lo ota
xnah vcmah vcmah vrefp vrefn vcmah yahp yahn oahp oahn hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
xkah vdd 0 oahp oahn lo hi dah dbah doutah comparator
vtahp xahp yahp dc 0 ac 1
vtahn xahn yahn dc 0 ac 1 180
itahp 0 xahp dc 0 ac 0
itahn 0 xahn dc 0 ac 0 180
* estimated wire loads
cwahp yahp 0 5f
cwahn yahn 0 5f
cwoahp oahp 0 20f
cwoahn oahn 0 20f
* resonator input plates
crahp oahp 0 25f
crahn oahn 0 25f
lfahp oahp yahn 1T
lfahn oahn yahp 1T
bsah sah 0 v=max(0, min(v(vdd), v(ibah)+(v(oahp)+v(oahn))/2-v(vcmah)))
lsah sah xah.cmfb 1T

* INTEGRATING PHASE, COMMON-MODE LOOP
* Broken at the CMFB node: xci's node is driven through 1 F, and the replica
* xri, whose inputs and outputs copy xci's, returns the signal on its own
* node with the node's full load.
xci vdd 0 ycip ycin ocip ocin ibci vcmci hi lo lo hi ota
xnci vcmci vcmci vrefp vrefn vcmci ycip ycin ocip ocin lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 integrator2_sc
xkci vdd 0 ocip ocin lo hi dci dbci doutci comparator
* estimated wire loads
cwcip ycip 0 5f
cwcin ycin 0 5f
cwocip ocip 0 20f
cwocin ocin 0 20f
* resonator input plates
crcip ocip 0 25f
crcin ocin 0 25f
lfcip ocip ycin 1T
lfcin ocin ycip 1T
bsci sci 0 v=max(0, min(v(vdd), v(ibci)+(v(ocip)+v(ocin))/2-v(vcmci)))
lsci sci xci.cmfb 1T
vcmii cmii 0 dc 0 ac 0
ccmii cmii xci.cmfb 1
xri vdd 0 yrip yrin orip orin ibri vcmri hi lo lo hi ota
eroip orip 0 ocip 0 1
eroin orin 0 ocin 0 1
eriip yrip 0 ycip 0 1
eriin yrin 0 ycin 0 1
esri sri 0 xci.cmfb 0 1
lsri sri xri.cmfb 1T

* HOLDING PHASE, COMMON-MODE LOOP
xch vdd 0 ychp ychn ochp ochn ibch vcmch lo hi hi lo ota
xnch vcmch vcmch vrefp vrefn vcmch ychp ychn ochp ochn hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 integrator2_sc
xkch vdd 0 ochp ochn lo hi dch dbch doutch comparator
* estimated wire loads
cwchp ychp 0 5f
cwchn ychn 0 5f
cwochp ochp 0 20f
cwochn ochn 0 20f
* resonator input plates
crchp ochp 0 25f
crchn ochn 0 25f
lfchp ochp ychn 1T
lfchn ochn ychp 1T
bsch sch 0 v=max(0, min(v(vdd), v(ibch)+(v(ochp)+v(ochn))/2-v(vcmch)))
lsch sch xch.cmfb 1T
vcmih cmih 0 dc 0 ac 0
ccmih cmih xch.cmfb 1
xrh vdd 0 yrhp yrhn orhp orhn ibrh vcmrh lo hi hi lo ota
erohp orhp 0 ochp 0 1
erohn orhn 0 ochn 0 1
erihp yrhp 0 ychp 0 1
erihn yrhn 0 ychn 0 1
esrh srh 0 xch.cmfb 0 1
lsrh srh xrh.cmfb 1T

.control
set num_threads=1
* The transient fallback is deselected, so that a failed operating point
* fails. Its state after 10 us is no DC solution with the 1 TH paths.
optran 1 1 1 0 10u 0
save v(yaip) v(yain) v(xaip) v(xain) v(oaip) v(oain) v(yahp) v(yahn) v(xahp) v(xahn) v(oahp) v(oahn) i(vtaip) i(vtain) i(vtahp) i(vtahn) v(xci.cmfb) v(xri.cmfb) v(xch.cmfb) v(xrh.cmfb) i(vib1ai) i(vib2ai) v(vcmai)

* OPERATING POINT
* A failed operating point leaves no vectors, so the bias figures stay at
* their sentinels and no analysis follows.
let ib1_ua = -1e30
let ib2_ua = -1e30
let vcm_v = -1e30
op
let ib1_ua = abs(i(vib1ai))*1e6
let ib2_ua = abs(i(vib2ai))*1e6
let vcm_v = v(vcmai)
let op_ok = ib1_ua gt 0 and ib1_ua lt 100 and ib2_ua gt 0 and ib2_ua lt 100 and vcm_v gt 0 and vcm_v lt 2
if op_ok
  print ib1_ua ib2_ua vcm_v

  * VOLTAGE INJECTION, CURRENT INJECTION, THEN THE CMFB NODES
  * The CMFB loops get a run of their own, since the differential injections
  * reach them through the shared reference nodes.
  ac dec 40 1 1e9
  alter @vtaip[acmag]=0
  alter @vtain[acmag]=0
  alter @vtahp[acmag]=0
  alter @vtahn[acmag]=0
  alter @itaip[acmag]=1
  alter @itain[acmag]=1
  alter @itahp[acmag]=1
  alter @itahn[acmag]=1
  ac dec 40 1 1e9
  alter @itaip[acmag]=0
  alter @itain[acmag]=0
  alter @itahp[acmag]=0
  alter @itahn[acmag]=0
  alter @vcmii[acmag]=1
  alter @vcmih[acmag]=1
  ac dec 40 1 1e9

  * LOOP GAINS
  let tvi = -(ac1.v(yaip) - ac1.v(yain))/(ac1.v(xaip) - ac1.v(xain))
  let iyi = ac2.i(vtaip) - ac2.i(vtain)
  let tii = iyi/(2 - iyi)
  let ti = (tvi*tii - 1)/(tvi + tii + 2)
  let tvh = -(ac1.v(yahp) - ac1.v(yahn))/(ac1.v(xahp) - ac1.v(xahn))
  let iyh = ac2.i(vtahp) - ac2.i(vtahn)
  let tih = iyh/(2 - iyh)
  let th = (tvh*tih - 1)/(tvh + tih + 2)
  let tci = -ac3.v(xri.cmfb)/ac3.v(xci.cmfb)
  let tch = -ac3.v(xrh.cmfb)/ac3.v(xch.cmfb)
  let ai = (ac1.v(oaip) - ac1.v(oain))/(ac1.v(xaip) - ac1.v(xain))
  let ah = (ac1.v(oahp) - ac1.v(oahn))/(ac1.v(xahp) - ac1.v(xahn))
  let ti_db = db(ti)
  let ti_ph = 180/pi*cph(ti)
  let ti_re = real(ti)
  let th_db = db(th)
  let th_ph = 180/pi*cph(th)
  let th_re = real(th)
  let tci_db = db(tci)
  let tci_ph = 180/pi*cph(tci)
  let tci_re = real(tci)
  let tch_db = db(tch)
  let tch_ph = 180/pi*cph(tch)
  let tch_re = real(tch)
  let ai_db = db(ai)
  let ah_db = db(ah)

  * MEASUREMENTS
  * Every result is preset to a sentinel, since a failed meas leaves the
  * vector as it was, and a figure resting on a sentinel is not printed.
  let gain_int_db = -1e30
  let gain_hold_db = -1e30
  let ugf_int_hz = -1e30
  let ph_int = -1e30
  let ugf_hold_hz = -1e30
  let ph_hold = -1e30
  let ugf_cm_int_hz = -1e30
  let ph_cm_int = -1e30
  let ugf_cm_hold_hz = -1e30
  let ph_cm_hold = -1e30
  let ti_re10 = -1e30
  let th_re10 = -1e30
  let tci_re10 = -1e30
  let tch_re10 = -1e30
  meas ac gain_int_db find ai_db at=1
  meas ac gain_hold_db find ah_db at=1
  meas ac ugf_int_hz when ti_db=0 fall=1
  meas ac ph_int find ti_ph at=ugf_int_hz
  meas ac ugf_hold_hz when th_db=0 fall=1
  meas ac ph_hold find th_ph at=ugf_hold_hz
  meas ac ugf_cm_int_hz when tci_db=0 fall=1
  meas ac ph_cm_int find tci_ph at=ugf_cm_int_hz
  meas ac ugf_cm_hold_hz when tch_db=0 fall=1
  meas ac ph_cm_hold find tch_ph at=ugf_cm_hold_hz
  meas ac ti_re10 find ti_re at=10
  meas ac th_re10 find th_re at=10
  meas ac tci_re10 find tci_re at=10
  meas ac tch_re10 find tch_re at=10

  * MARGINS
  * A loop that is positive at low frequency is unstable whatever its phase
  * at crossover, so its margin is taken a full turn lower.
  let pm_int_deg = 180 + ph_int
  if ti_re10 lt 0
    let pm_int_deg = ph_int - 180
  end
  let pm_hold_deg = 180 + ph_hold
  if th_re10 lt 0
    let pm_hold_deg = ph_hold - 180
  end
  let cm_pm_int_deg = 180 + ph_cm_int
  if tci_re10 lt 0
    let cm_pm_int_deg = ph_cm_int - 180
  end
  let cm_pm_hold_deg = 180 + ph_cm_hold
  if tch_re10 lt 0
    let cm_pm_hold_deg = ph_cm_hold - 180
  end
  let ok_int = ph_int gt -1e29 and ti_re10 gt -1e29
  let ok_hold = ph_hold gt -1e29 and th_re10 gt -1e29
  let ok_cm_int = ph_cm_int gt -1e29 and tci_re10 gt -1e29
  let ok_cm_hold = ph_cm_hold gt -1e29 and tch_re10 gt -1e29

  * FIGURES
  if gain_int_db gt -1e29
    print gain_int_db
  end
  if gain_hold_db gt -1e29
    print gain_hold_db
  end
  if ok_int
    print pm_int_deg
  end
  if ok_hold
    print pm_hold_deg
  end
  if ok_cm_int
    print cm_pm_int_deg
  end
  if ok_cm_hold
    print cm_pm_hold_deg
  end
  if ok_int and ok_hold
    let pm_deg = pm_int_deg
    if pm_hold_deg lt pm_int_deg
      let pm_deg = pm_hold_deg
    end
    print pm_deg
  end
  if ok_cm_int and ok_cm_hold
    let cm_pm_deg = cm_pm_int_deg
    if cm_pm_hold_deg lt cm_pm_int_deg
      let cm_pm_deg = cm_pm_hold_deg
    end
    print cm_pm_deg
  end
else
  echo operating point failed
end
.endc
.end
