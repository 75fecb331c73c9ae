v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=VREFN}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=na}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {unit diode, long L, near weak inversion} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=16 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=na}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=nr}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {K = 8 units of M1, sets VGS difference} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
T {mirror unit, lvt for headroom at ss cold} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDD}
T {mirror unit diode} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 600 130 0 0 {name=l18 lab=nr1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l19 lab=VSS}
T {core resistor, 4 equal units sets 0.5 uA} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 100 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 70 0 0 {name=l20 lab=nr1}
C {devices/lab_pin.sym} 750 130 0 0 {name=l21 lab=nr2}
C {devices/lab_pin.sym} 730 100 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l23 lab=nr2}
C {devices/lab_pin.sym} 900 130 0 0 {name=l24 lab=nr3}
C {devices/lab_pin.sym} 880 100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 100 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 70 0 0 {name=l26 lab=nr3}
C {devices/lab_pin.sym} 1050 130 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 lab=pcas}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=na}
C {devices/lab_pin.sym} 20 430 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 lab=VSS}
T {copy of M1 feeds cascode bias} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l33 lab=pcas}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=pcas}
C {devices/lab_pin.sym} 320 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 400 0 0 {name=l36 lab=VDD}
T {weak diode, gate below mirror gate by one saturation voltage} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M7 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l37 lab=y1}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l40 lab=VDD}
T {IB1 mirror unit a} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=M8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l41 lab=y1}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l44 lab=VDD}
T {IB1 mirror unit b} 340 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=M9 W=4 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l45 lab=IB1}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l46 lab=pcas}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l47 lab=y1}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l48 lab=VDD}
T {IB1 cascode, short L} 340 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l49 lab=y2}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l52 lab=VDD}
T {IB2 mirror unit} 640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=M11 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l53 lab=IB2}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l54 lab=pcas}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l55 lab=y2}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l56 lab=VDD}
T {IB2 cascode, short L} 640 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l58 lab=su}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l59 lab=na}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l60 lab=VSS}
T {start-up kick, off once na rises} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l61 lab=su}
C {devices/lab_pin.sym} 880 0 0 0 {name=l62 lab=na}
C {devices/lab_pin.sym} 920 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l64 lab=VSS}
T {start-up sense, far stronger than pull-up} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l65 lab=sp1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l68 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l69 lab=sp2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l71 lab=sp1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l72 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l73 lab=sp3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l75 lab=sp2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l76 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l77 lab=sp4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l79 lab=sp3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l81 lab=sp5}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l83 lab=sp4}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l84 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l85 lab=su}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l87 lab=sp5}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l88 lab=VDD}
T {weak pull-up, long L keeps it near 0.1 uA} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l89 lab=VREFP}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l90 lab=nc1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l91 lab=VSS}
T {divider unit, 3 per half for 600 kOhm} 1520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 400 0 0 {name=R11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l92 lab=nc1}
C {devices/lab_pin.sym} 1650 430 0 0 {name=l93 lab=nc2}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l95 lab=nc2}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l96 lab=VCM}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1950 400 0 0 {name=R13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 370 0 0 {name=l98 lab=VCM}
C {devices/lab_pin.sym} 1950 430 0 0 {name=l99 lab=nc4}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R14 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l101 lab=nc4}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l102 lab=nc5}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2250 400 0 0 {name=R15 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l104 lab=nc5}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l105 lab=VREFN}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l107 lab=VCM}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l108 lab=VSS}
T {VCM decoupling, 2 pF} 2520 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -300 0 0 {name=C101 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l109 lab=na}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l110 lab=VSS}
T {estimated wire load} 1520 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 -300 0 0 {name=C102 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 -330 0 0 {name=l111 lab=nb}
C {devices/lab_pin.sym} 1650 -270 0 0 {name=l112 lab=VSS}
T {estimated wire load} 1670 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -300 0 0 {name=C103 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l113 lab=pcas}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l114 lab=VSS}
T {estimated wire load} 1820 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 -300 0 0 {name=C104 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1950 -330 0 0 {name=l115 lab=su}
C {devices/lab_pin.sym} 1950 -270 0 0 {name=l116 lab=VSS}
T {estimated wire load} 1970 -360 0 0 0.2 0.2 {}
