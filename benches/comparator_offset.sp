comparator input offset by a binary search on a DC input, one decision a transient

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* CK rises once at 20 ns, after the operating point with CK low has precharged the latch. RSTN
* stays high, and the SR latch starts with D low.
vck ckx 0 pulse(0 {vdd} 20n 2n 2n 1u 2u)
rck ckx ck 50
vrst rstx 0 {vdd}
rrst rstx rstn 50

* INPUT
vinp inpx 0 dc 0.9
vinn innx 0 dc 0.9
rinp inpx inp 1k
rinn innx inn 1k

xdut vdd vss inp inn ck rstn d db dout comparator
cd d 0 10f
cdb db 0 5f
cdout dout 0 20f

.ic v(xdut.b)=0 v(xdut.a)={vdd}

.control
set num_threads=1
save v(vdd) v(d) v(xdut.q) v(xdut.qb)
let bad_runs = 0
let decisions = 0
let wrong = 0
let limit = 0.1
let lo = -limit
let hi = limit
let ends_ok = 1

* SEARCH
* Each tran makes a plot of its own, so the search lives in the const plot and every run's plot is
* destroyed once read. up is 1 when D went high, and a decision whose latch did not regenerate is bad.
* The inputs are altered in place with no reset, so every decision sees the same mismatch draw.
let steps = 14
let trials = steps + 6
let probe = vector(trials)
let probe[0] = lo
let probe[1] = hi
let up = 0
let k = 0
while k < trials
  if k < 2
    let vtest = probe[k]
  end
  if k >= 2 and k < steps + 2
    let vtest = (lo + hi) / 2
  end
  if k >= steps + 2
    let vtest = trip + probe[k]
  end
  let level_p = 0.9 + vtest / 2
  let level_n = 0.9 - vtest / 2
  alter @vinp[dc] = $&level_p
  alter @vinn[dc] = $&level_n
  tran 0.05n 60n
  let vhalf = v(vdd)[0] / 2
  let split = abs(v(xdut.q) - v(xdut.qb))
  let tregen = -1
  let dsample = -1
  meas tran tregen when split=vhalf rise=1 td=21n
  meas tran dsample find v(d) at=55n
  let regenerated = tregen gt 0 and dsample ge 0
  let high = dsample gt vhalf
  set regenerated = $&regenerated
  set high = $&high
  set last = $curplot
  setplot const
  destroy $last
  let decisions = decisions + 1
  if $regenerated = 0
    let bad_runs = bad_runs + 1
  end
  let up = $high

  * ends of the range
  if k = 0 and up = 1
    let ends_ok = 0
  end
  if k = 1 and up = 0
    let ends_ok = 0
  end

  * search
  if k >= 2 and k < steps + 2
    if up
      let hi = vtest
    else
      let lo = vtest
    end
  end
  if k = steps + 1
    let trip = (lo + hi) / 2
    let probe[steps + 2] = -1m
    let probe[steps + 3] = 1m
    let probe[steps + 4] = -10m
    let probe[steps + 5] = 10m
  end

  * decisions around the trip point
  if k >= steps + 2
    if up ne (probe[k] gt 0)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* FIGURES
* No figure is printed when a run failed or the trip point lies outside +-0.1 V.
if bad_runs = 0 and ends_ok = 1
  let offset_mv = abs(trip) * 1000
  let trip_mv = trip * 1000
  let step_uv = (hi - lo) * 1e6
  print offset_mv trip_mv wrong decisions step_uv
else
  echo "comparator_offset: $&bad_runs runs without a decision, ends_ok = $&ends_ok; no figure"
end
.endc
.end
