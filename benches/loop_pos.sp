MUDSIG whole loop, DC input at +1/2 FS
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/mudsig.spice

.param input_fs = 0.5
.param tclk = 3.90625u

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 1n
crefn vrefn 0 1n

* INPUT, 1 kOhm a side
vinp inp_src 0 {0.9 + 0.3 * input_fs}
vinn inn_src 0 {0.9 - 0.3 * input_fs}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK AND CONTROLS
* CLK starts high (P1) so that every multiple of tclk falls in the middle of P1, where DOUT is stable.
vclk clk_src 0 pulse({vdd} 0 {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_src clk 50
* RSTN rises in the second P1
vrstn rstn_src 0 pwl(0 0 {tclk - 0.2u} 0 {tclk - 0.2u + 2n} {vdd})
rrstn rstn_src rstn 50
vtest test 0 0
vtpol tpol 0 0

xdut vdd 0 inp inn vrefp vrefn clk rstn test tpol dout mudsig
cdout dout 0 20f

.control
set num_threads=1
save v(dout) i(vdd)
tran 20n {290 * 3.90625u} 0 20n
let idd_ua = abs(mean(i(vdd))) * 1e6
echo "idd_ua = $&idd_ua"
* samples at multiples of tclk, the middle of P1
linearize v(dout)
wrdata dout.txt v(dout)
.endc
.end
