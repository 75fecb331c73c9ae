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
* Cycle 0 is held in reset. The ten decisions then take +1, +1, -1, -1 mV, +0.3, +0.3, -0.3, -0.3 V,
* +1 mV and -0.3 V, so D both holds and toggles after small and large inputs.
vdm dm 0 pwl(0 -0.5m 3.906u -0.5m 3.907u 0.5m 7.812u 0.5m 7.813u 0.5m 11.718u 0.5m 11.719u -0.5m
+ 15.624u -0.5m 15.625u -0.5m 19.53u -0.5m 19.531u 0.15 23.436u 0.15 23.437u 0.15 27.342u 0.15
+ 27.343u -0.15 31.248u -0.15 31.249u -0.15 35.154u -0.15 35.155u 0.5m 39.06u 0.5m 39.061u -0.15 42.966u -0.15)
ep inpx 0 vol='0.9 + v(dm)'
en innx 0 vol='0.9 - v(dm)'
rinp inpx inp 1k
rinn innx inn 1k

xdut vddc vss inp inn ck rstn d db dout comparator
cd d 0 10f
cdb db 0 5f
cdout dout 0 20f

.ic v(xdut.b)=0 v(xdut.a)={vdd}

* STEP MARKERS
* Corners 0.2 ns apart from 1.4 ns before to 4 ns after each CK rise from cycle 0's (tck0), where a
* long step can let the latch regenerate the wrong way. They end at twice the slowest CK to D (1.96 ns
* at ss_cold). Each source drives only its resistor and gives four corners a period.
.param tck0 = {1.953u + 1n}
vmark1 mark1 0 pulse(0 1 {tck0 - 1.4n} 0.2n 0.2n 0.2n 3.906u)
vmark2 mark2 0 pulse(0 1 {tck0 - 0.6n} 0.2n 0.2n 0.2n 3.906u)
vmark3 mark3 0 pulse(0 1 {tck0 + 0.2n} 0.2n 0.2n 0.2n 3.906u)
vmark4 mark4 0 pulse(0 1 {tck0 + 1n} 0.2n 0.2n 0.2n 3.906u)
vmark5 mark5 0 pulse(0 1 {tck0 + 1.8n} 0.2n 0.2n 0.2n 3.906u)
vmark6 mark6 0 pulse(0 1 {tck0 + 2.6n} 0.2n 0.2n 0.2n 3.906u)
vmark7 mark7 0 pulse(0 1 {tck0 + 3.4n} 0.2n 0.2n 0.2n 3.906u)
rmark1 mark1 0 1meg
rmark2 mark2 0 1meg
rmark3 mark3 0 1meg
rmark4 mark4 0 1meg
rmark5 mark5 0 1meg
rmark6 mark6 0 1meg
rmark7 mark7 0 1meg

.control
set num_threads=1
* At ff, 85 C and 1.62 V the latch regenerates in 0.8 ns, and 0.2 ns steps throughout decided every
* 1 mV input wrongly. The markers hold steps to about 0.1 ns through each decision, and 5 ns is the
* largest step elsewhere.
tran 0.1n 42.966u 0 5n
meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let split = abs(v(xdut.q) - v(xdut.qb))
let errors = 0
let glitches = 0
let worst_regen = 0
let worst_d = 0
let k = 1

* DECISIONS
* A failed measure keeps its old value, so each result is preset to -1 and checked.
repeat 10
  let tck = 1.953u + 1n + k*3.906u
  let tlook = tck + 0.5u
  let tend = tck + 1.9u
  let tprev = tck - 0.5u
  let tregen = -1
  meas tran tregen when split=$&half rise=1 td=$&tck
  if tregen < 0
    let errors = errors + 1
  else
    if tregen - tck > worst_regen
      let worst_regen = tregen - tck
    end
  end
  meas tran dsample find v(d) at=$&tlook
  meas tran dbefore find v(d) at=$&tprev
  meas tran insample find v(dm) at=$&tck
  * D enters decision 1 from cycle 0's decision at -1 mV, taken as RSTN rises.
  if (k eq 1) and (dbefore > half)
    let errors = errors + 1
  end
  if (dsample > half) ne (insample > 0)
    let errors = errors + 1
  end
  if (dsample > half) ne (dbefore > half)
    let tdec = -1
    meas tran tdec when v(d)=$&half cross=1 td=$&tck
    if tdec < 0
      let errors = errors + 1
    else
      if tdec - tck > worst_d
        let worst_d = tdec - tck
      end
    end
  else
    meas tran dmin min v(d) from=$&tck to=$&tend
    meas tran dmax max v(d) from=$&tck to=$&tend
    if (dbefore > half) and (dmin < half)
      let glitches = glitches + 1
    end
    if (dbefore < half) and (dmax > half)
      let glitches = glitches + 1
    end
  end
  let k = k + 1
end

* SUPPLY
meas tran iavg avg i(vidd) from=3.906u to=42.966u
let decide_ns = worst_d*1e9
let regen_ns = worst_regen*1e9
let idd_ua = abs(iavg)*1e6
echo "decide_ns = $&decide_ns"
echo "regen_ns = $&regen_ns"
echo "errors = $&errors"
echo "d_glitches = $&glitches"
echo "idd_ua = $&idd_ua"
.endc
.end
