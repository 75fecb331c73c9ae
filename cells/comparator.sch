v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=CK}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=RSTN}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=D}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=DB}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=DOUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {tail switch, fast evaluation start} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 370 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 240 400 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 280 430 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 400 0 0 {name=l8 lab=VSS}
T {input pair, long L for offset} 300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 370 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 540 430 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 400 0 0 {name=l12 lab=VSS}
T {input pair, long L for offset} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 370 0 0 {name=l13 lab=qb}
C {devices/lab_pin.sym} 760 400 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 800 430 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 800 400 0 0 {name=l16 lab=VSS}
T {latch nmos, short for fast regeneration} 820 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l20 lab=VSS}
T {latch nmos, short for fast regeneration} 1080 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l24 lab=VDD}
T {latch pmos, matches nmos strength} 1340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l26 lab=qb}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l28 lab=VDD}
T {latch pmos, matches nmos strength} 1600 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l32 lab=VDD}
T {precharge, resets well within CK low} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l36 lab=VDD}
T {precharge, resets well within CK low} 2120 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l38 lab=CK}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l40 lab=VDD}
T {precharge, resets well within CK low} 2380 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l44 lab=VDD}
T {precharge, resets well within CK low} 2640 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 400 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 370 0 0 {name=l45 lab=qn}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 2880 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l48 lab=VSS}
T {identical load on both latch outputs} 2900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 lab=qn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=VDD}
T {identical load on both latch outputs} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 0 {name=l53 lab=qbn}
C {devices/lab_pin.sym} 240 660 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 280 690 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 660 0 0 {name=l56 lab=VSS}
T {identical load on both latch outputs} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 690 0 0 {name=l57 lab=qbn}
C {devices/lab_pin.sym} 500 660 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 540 630 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 540 660 0 0 {name=l60 lab=VDD}
T {identical load on both latch outputs} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 0 {name=l61 lab=rst}
C {devices/lab_pin.sym} 760 660 0 0 {name=l62 lab=RSTN}
C {devices/lab_pin.sym} 800 690 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 800 660 0 0 {name=l64 lab=VSS}
T {minimum logic inverter} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l65 lab=rst}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l66 lab=RSTN}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l68 lab=VDD}
T {pmos twice nmos for balanced edges} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l69 lab=a_p0}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l70 lab=qbn}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l72 lab=VDD}
T {SR NOR, 2-high pmos stack} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l75 lab=a_p0}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l76 lab=VDD}
T {SR NOR, 2-high pmos stack} 1600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l77 lab=a}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l78 lab=qbn}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l80 lab=VSS}
T {SR NOR, parallel pull-down} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l81 lab=a}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l84 lab=VSS}
T {SR NOR, parallel pull-down} 2120 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 660 0 0 {name=M22 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 690 0 0 {name=l85 lab=b_p0}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l86 lab=qn}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2360 660 0 0 {name=l88 lab=VDD}
T {SR NOR with reset, 3-high pmos stack} 2380 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 660 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l89 lab=b_p1}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l90 lab=a}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l91 lab=b_p0}
C {devices/lab_pin.sym} 2620 660 0 0 {name=l92 lab=VDD}
T {SR NOR with reset, 3-high pmos stack} 2640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 660 0 0 {name=M24 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l93 lab=b}
C {devices/lab_pin.sym} 2840 660 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l95 lab=b_p1}
C {devices/lab_pin.sym} 2880 660 0 0 {name=l96 lab=VDD}
T {SR NOR with reset, 3-high pmos stack} 2900 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 890 0 0 {name=l97 lab=b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l98 lab=qn}
C {devices/lab_pin.sym} 20 950 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 920 0 0 {name=l100 lab=VSS}
T {SR NOR with reset, parallel pull-down} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 920 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 890 0 0 {name=l101 lab=b}
C {devices/lab_pin.sym} 240 920 0 0 {name=l102 lab=a}
C {devices/lab_pin.sym} 280 950 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 280 920 0 0 {name=l104 lab=VSS}
T {SR NOR with reset, parallel pull-down} 300 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 920 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 890 0 0 {name=l105 lab=b}
C {devices/lab_pin.sym} 500 920 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 540 950 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 540 920 0 0 {name=l108 lab=VSS}
T {SR NOR with reset, parallel pull-down} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 920 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 890 0 0 {name=l109 lab=bb}
C {devices/lab_pin.sym} 760 920 0 0 {name=l110 lab=b}
C {devices/lab_pin.sym} 800 950 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 800 920 0 0 {name=l112 lab=VSS}
T {minimum logic inverter} 820 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 920 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l113 lab=bb}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l114 lab=b}
C {devices/lab_pin.sym} 1060 890 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1060 920 0 0 {name=l116 lab=VDD}
T {pmos twice nmos for balanced edges} 1080 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 920 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l117 lab=D}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l118 lab=bb}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l120 lab=VSS}
T {minimum logic inverter} 1340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 920 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l121 lab=D}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l122 lab=bb}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l124 lab=VDD}
T {pmos twice nmos for balanced edges} 1600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 920 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 890 0 0 {name=l125 lab=DB}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l126 lab=D}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1840 920 0 0 {name=l128 lab=VSS}
T {minimum logic inverter} 1860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 920 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l129 lab=DB}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l130 lab=D}
C {devices/lab_pin.sym} 2100 890 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2100 920 0 0 {name=l132 lab=VDD}
T {pmos twice nmos for balanced edges} 2120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 920 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 890 0 0 {name=l133 lab=DOUT}
C {devices/lab_pin.sym} 2320 920 0 0 {name=l134 lab=DB}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2360 920 0 0 {name=l136 lab=VSS}
T {drives 20 fF load} 2380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 920 0 0 {name=M35 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 950 0 0 {name=l137 lab=DOUT}
C {devices/lab_pin.sym} 2580 920 0 0 {name=l138 lab=DB}
C {devices/lab_pin.sym} 2620 890 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2620 920 0 0 {name=l140 lab=VDD}
T {drives 20 fF load} 2640 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2860 920 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2860 890 0 0 {name=l141 lab=q}
C {devices/lab_pin.sym} 2860 950 0 0 {name=l142 lab=VSS}
T {estimated wire load} 2890 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1180 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l143 lab=qb}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l144 lab=VSS}
T {estimated wire load} 30 1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1180 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l145 lab=b}
C {devices/lab_pin.sym} 260 1210 0 0 {name=l146 lab=VSS}
T {estimated wire load} 290 1110 0 0 0.2 0.2 {}
