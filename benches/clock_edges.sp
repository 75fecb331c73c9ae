MUDSIG clock generator edge order
.param tclk = 3.90625u

vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {tclk - 0.2u} 0 {tclk - 0.2u + 2n} {vdd})
rrstn rstn_src rstn 50
* D toggles shortly after each P2 rise
vd d_src 0 pulse(0 {vdd} {tclk/4 + 60n} 2n 2n {tclk - 2n} {2 * tclk})
rd d_src d 1k
vtest test 0 0
vtpol tpol 0 {vdd}

xdut vdd 0 clk rstn test tpol d p1 p1b p2 p2b in1 in1b ra1 ra1b ra0 ra0b rb1 rb1b rb0 rb0b
+ int intb smp2 smp2b d2p d2pb d2n d2nb rst rstb clock_generator
cl1 p1 0 50f
cl2 p1b 0 50f
cl3 p2 0 50f
cl4 p2b 0 50f
cl5 in1 0 50f
cl6 in1b 0 50f
cl7 ra1 0 50f
cl8 ra1b 0 50f
cl9 ra0 0 50f
cl10 ra0b 0 50f
cl11 rb1 0 50f
cl12 rb1b 0 50f
cl13 rb0 0 50f
cl14 rb0b 0 50f
cl15 int 0 50f
cl16 intb 0 50f
cl17 smp2 0 50f
cl18 smp2b 0 50f
cl19 d2p 0 50f
cl20 d2pb 0 50f
cl21 d2n 0 50f
cl22 d2nb 0 50f
cl23 rst 0 50f
cl24 rstb 0 50f

.control
set num_threads=1
tran 1n 23.4375u 0 5n
* the fourth period, after reset
let half = v(vdd)[0] / 2
meas tran t_p2_fall when v(p2)=0.9 fall=4
meas tran t_int_fall when v(int)=0.9 fall=4
meas tran t_p2dd_fall when v(xdut.p2dd)=0.9 fall=4
meas tran t_p1_rise when v(p1)=0.9 rise=4
meas tran t_p1_fall when v(p1)=0.9 fall=4
meas tran t_in1_fall when v(in1)=0.9 fall=4
meas tran t_p2_rise when v(p2)=0.9 rise=4
meas tran idd avg i(vdd) from=7.8125u to=23.4375u
let sep_int = (t_int_fall - t_p2_fall) * 1e9
let sep_ref = (t_p2dd_fall - t_int_fall) * 1e9
let sep_p1 = (t_p1_rise - t_p2dd_fall) * 1e9
let gap_p2_end = (t_p1_rise - t_p2_fall) * 1e9
let gap_p1_end = (t_p2_rise - t_p1_fall) * 1e9
let sep_in1 = (t_p2_rise - t_in1_fall) * 1e9
let gap_ns = min(gap_p2_end, gap_p1_end)
let min_sep_ns = min(min(sep_int, sep_ref), min(sep_p1, sep_in1))
let idd_ua = abs(idd) * 1e6
echo "sep_int_ns = $&sep_int"
echo "sep_ref_ns = $&sep_ref"
echo "sep_p1_ns = $&sep_p1"
echo "sep_in1_ns = $&sep_in1"
echo "gap_p2_end_ns = $&gap_p2_end"
echo "gap_p1_end_ns = $&gap_p1_end"
echo "gap_ns = $&gap_ns"
echo "min_sep_ns = $&min_sep_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
