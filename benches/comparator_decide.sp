comparator decision time, errors and supply current

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vddc 0

* CLOCK AND RESET
vck ckx 0 pulse(0 {vdd} 1.953u 2n 2n 1.951u 3.906u)
rck ckx ck 50
vrst rstx 0 pwl(0 0 3.9u 0 3.902u {vdd})
rrst rstx rstn 50

* INPUT STEPS
* Cycle 0 is held in reset, then the steps run +1 mV, -1 mV, +0.3 V, -0.3 V, so D toggles at every decision.
vdm dm 0 pwl(0 -0.5m 3.906u -0.5m 3.907u 0.5m 7.812u 0.5m 7.813u -0.5m 11.718u -0.5m 11.719u 0.15 15.624u 0.15
+ 15.625u -0.15 19.53u -0.15 19.531u 0.5m 23.436u 0.5m 23.437u -0.5m 27.342u -0.5m 27.343u 0.15 31.25u 0.15)
ep inpx 0 vol='0.9 + v(dm)'
en innx 0 vol='0.9 - v(dm)'
rinp inpx inp 1k
rinn innx inn 1k

xdut vddc vss inp inn ck rstn d db dout comparator
cd d 0 5f
cdb db 0 5f
cdout dout 0 20f

.ic v(xdut.b)=0 v(xdut.a)={vdd}

.control
set num_threads=1
tran 0.2n 31.25u
meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let errors = 0
let worst = 0
let k = 1

* DECISIONS
repeat 7
  let tck = 1.953u + 1n + k*3.906u
  let tlook = tck + 0.5u
  meas tran tdec when v(d)=$&half td=$&tck
  meas tran dsample find v(d) at=$&tlook
  meas tran insample find v(dm) at=$&tck
  let delay = tdec - tck
  if delay > worst
    let worst = delay
  end
  if (dsample > half) ne (insample > 0)
    let errors = errors + 1
  end
  let k = k + 1
end

* SUPPLY
meas tran iavg avg i(vidd) from=3.906u to=31.25u
let decide_ns = worst*1e9
let idd_ua = abs(iavg)*1e6
echo "decide_ns = $&decide_ns"
echo "errors = $&errors"
echo "idd_ua = $&idd_ua"
.endc
.end
