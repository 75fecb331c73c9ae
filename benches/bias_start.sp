bias start-up as the supply ramps

.param vrefp_final=1.2 vrefn_final=0.6

* SUPPLY AND REFERENCES
* The DC values give the static operating point; the ramps drive the transient.
* The references follow the supply ramp scaled to their final values, so they never rise above VDD.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsense vdd vdd_cell 0
vrp vrp_src 0 dc {vrefp_final} pwl(0 0 10u {vrefp_final})
rrp vrp_src vrefp 100
crp vrefp 0 1n
vrn vrn_src 0 dc {vrefn_final} pwl(0 0 10u {vrefn_final})
rrn vrn_src vrefn 100
crn vrefn 0 1n

* CELL AND OTA BIAS LOADS
xdut vdd_cell 0 vrefp vrefn ib1 ib2 vcm bias
vib1 ib1 ib1_load 0
vib2 ib2 ib2_load 0
xload1 ib1_load ib1_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload2 ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* CONDUCTING OPERATING POINT AT STATIC VDD
op
let ib1_op = abs(i(vib1))
let ib2_op = abs(i(vib2))
let isup_op = abs(i(vsense))
let vcm_op = v(vcm)

* RAMP
tran 10n 60u uic

* LAST ENTRY INTO 2 % OF THE CONDUCTING VALUE
* No entry, or a conducting value outside 0.5 to 2 uA, gives 1000.
let final = op1.ib1_op
let band = 0.02 * final
let err = abs(abs(i(vib1)) - final)
let npts = length(time)
let settle = 1000
let k = npts - 1
let found = 0
if err[npts - 1] <= band
  while k >= 0
    if found = 0
      if err[k] > band
        let found = 1
        let settle = time[k + 1] * 1e6
      end
    end
    let k = k - 1
  end
end
if final < 0.5e-6
  let settle = 1000
end
if final > 2e-6
  let settle = 1000
end

meas tran ib1_end avg i(vib1) from=58u to=60u
let ib1 = final * 1e6
let ib2 = op1.ib2_op * 1e6
let ib1_end_ua = abs(ib1_end) * 1e6
let idd = op1.isup_op * 1e6
let idd_core = idd - ib1 - ib2
let vcm_v = op1.vcm_op
echo "t_start_us = $&settle"
echo "ib1_ua = $&ib1"
echo "ib1_end_ua = $&ib1_end_ua"
echo "ib2_ua = $&ib2"
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd"
echo "idd_core_ua = $&idd_core"
.endc
.end
