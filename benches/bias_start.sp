bias start-up as the supply ramps

.param vrefp_final=1.2 vrefn_final=0.6

* SUPPLY AND REFERENCES
* The references follow the supply ramp scaled to their final values, so they never rise above VDD.
vsup vdd 0 pwl(0 0 10u {vdd})
vsense vdd vdd_cell 0
vrp vrp_src 0 pwl(0 0 10u {vrefp_final})
rrp vrp_src vrefp 100
crp vrefp 0 1n
vrn vrn_src 0 pwl(0 0 10u {vrefn_final})
rrn vrn_src vrefn 100
crn vrefn 0 1n

* CELL AND OTA BIAS LOADS
xdut vdd_cell 0 vrefp vrefn ib1 ib2 vcm bias
vib1 ib1 ib1_load 0
vib2 ib2 ib2_load 0
xload1 ib1_load ib1_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xload2 ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

.tran 10n 60u uic

.control
set num_threads=1
run

* FINAL VALUES
meas tran ib1_final avg i(vib1) from=58u to=60u
meas tran ib2_final avg i(vib2) from=58u to=60u
meas tran vcm_final avg v(vcm) from=58u to=60u
meas tran isup_final avg i(vsense) from=58u to=60u

* SETTLING
* Scan backwards for the last sample outside the 2 % band, so a late excursion counts.
let band = 0.02 * abs(ib1_final)
let err = abs(i(vib1) - ib1_final)
let npts = length(time)
let settle = 1000
let k = npts - 1
let found = 0
while k >= 0
  if found = 0
    if err[k] > band
      let found = 1
      if k < npts - 1
        let settle = time[k + 1] * 1e6
      end
    end
  end
  let k = k - 1
end
if found = 0
  let settle = 0
end
if abs(ib1_final) < 1e-9
  let settle = 1000
end

let ib1 = abs(ib1_final) * 1e6
let ib2 = abs(ib2_final) * 1e6
let idd = abs(isup_final) * 1e6
let ib_sum = ib1 + ib2
let idd_core = idd - ib_sum
echo "t_start_us = $&settle"
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
echo "vcm_v = $&vcm_final"
echo "idd_ua = $&idd"
echo "idd_core_ua = $&idd_core"
.endc
.end
