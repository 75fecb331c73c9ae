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
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=VCM}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=P2}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=P2B}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB0 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {bias diode, two mirror units, narrow and long for low noise} 20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MT W=1 L=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 370 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 430 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 240 400 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 280 400 0 1 {name=l8 lab=VSS}
T {tail, 5 IBIAS, most of the current for gm} 280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=M1 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 370 0 0 {name=l9 lab=fn}
C {devices/lab_pin.sym} 540 430 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 500 400 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 540 400 0 1 {name=l12 lab=VSS}
T {weak inversion for gm, area for 1/f} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=M2 W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 370 0 0 {name=l13 lab=fp}
C {devices/lab_pin.sym} 800 430 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 760 400 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 800 400 0 1 {name=l16 lab=VSS}
T {weak inversion for gm, area for 1/f} 800 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP1 W=8 L=2 nf=1 mult=7 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l18 lab=fp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l20 lab=VDD}
T {3.5 IBIAS, wide for headroom, long for low gm} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MP2 W=8 L=2 nf=1 mult=7 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l22 lab=fn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l24 lab=VDD}
T {3.5 IBIAS, wide for headroom, long for low gm} 1320 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 400 0 0 {name=MPC1 W=4.5 L=1.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l25 lab=fp}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l27 lab=vbpc}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l28 lab=VDD}
T {weak inversion for headroom, L=1.5 for gain at the range ends, no longer for OTA2 margin} 1580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 400 0 0 {name=MPC2 W=4.5 L=1.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l29 lab=fn}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l32 lab=VDD}
T {weak inversion for headroom, L=1.5 for gain at the range ends, no longer for OTA2 margin} 1840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MNC1 W=3 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l34 lab=sp}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l35 lab=vbnc}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l36 lab=VSS}
T {weak inversion for headroom, L=1 for gain} 2100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=MNC2 W=3 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l38 lab=sn}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l39 lab=vbnc}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l40 lab=VSS}
T {weak inversion for headroom, L=1 for gain} 2360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNS1 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=sp}
C {devices/lab_pin.sym} 20 690 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=l43 lab=cmfb}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 lab=VSS}
T {sink, 1 IBIAS, unit of MB0 for low noise} 20 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MNS2 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 0 {name=l45 lab=sn}
C {devices/lab_pin.sym} 280 690 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 240 660 0 0 {name=l47 lab=cmfb}
C {devices/lab_pin.sym} 280 660 0 1 {name=l48 lab=VSS}
T {sink, 1 IBIAS, unit of MB0 for low noise} 280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MNB1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 540 690 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 500 660 0 0 {name=l51 lab=IBIAS}
C {devices/lab_pin.sym} 540 660 0 1 {name=l52 lab=VSS}
T {half IBIAS} 540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=MPB1 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 800 690 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 760 660 0 0 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 800 660 0 1 {name=l56 lab=VDD}
T {one source unit} 800 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MPB1C W=4.5 L=1.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l57 lab=b1}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l59 lab=vbpc}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l60 lab=VDD}
T {replica of the cascodes at their density, so b1 tracks fp} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MNB2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l61 lab=vbpc}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l64 lab=VSS}
T {half IBIAS} 1320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 660 0 0 {name=MPB2 W=0.42 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l66 lab=vbpc}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l67 lab=vbpc}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l68 lab=VDD}
T {narrow, sources just saturated at ss_cold} 1580 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 660 0 0 {name=MPB3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l72 lab=VDD}
T {one source unit, nmos cascode bias} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=MNB3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l73 lab=vbnc}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l75 lab=vbnc}
C {devices/lab_pin.sym} 2100 660 0 1 {name=l76 lab=VSS}
T {narrow and long, sinks just saturated} 2100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 660 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l77 lab=rp}
C {devices/lab_pin.sym} 2360 690 0 0 {name=l78 lab=VCM}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l79 lab=P1}
C {devices/lab_pin.sym} 2360 660 0 1 {name=l80 lab=VSS}
T {minimum, 50 fF refresh} 2360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=MS1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 890 0 0 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 20 950 0 0 {name=l82 lab=rp}
C {devices/lab_pin.sym} -20 920 0 0 {name=l83 lab=P1B}
C {devices/lab_pin.sym} 20 920 0 1 {name=l84 lab=VDD}
T {minimum, 50 fF refresh} 20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 920 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 890 0 0 {name=l85 lab=rn}
C {devices/lab_pin.sym} 280 950 0 0 {name=l86 lab=VCM}
C {devices/lab_pin.sym} 240 920 0 0 {name=l87 lab=P1}
C {devices/lab_pin.sym} 280 920 0 1 {name=l88 lab=VSS}
T {minimum, 50 fF refresh} 280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 920 0 0 {name=MS2P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 890 0 0 {name=l89 lab=VCM}
C {devices/lab_pin.sym} 540 950 0 0 {name=l90 lab=rn}
C {devices/lab_pin.sym} 500 920 0 0 {name=l91 lab=P1B}
C {devices/lab_pin.sym} 540 920 0 1 {name=l92 lab=VDD}
T {minimum, 50 fF refresh} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 920 0 0 {name=MS5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 890 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 800 950 0 0 {name=l94 lab=rp}
C {devices/lab_pin.sym} 760 920 0 0 {name=l95 lab=P2}
C {devices/lab_pin.sym} 800 920 0 1 {name=l96 lab=VSS}
T {minimum, 50 fF refresh} 800 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 920 0 0 {name=MS5P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 890 0 0 {name=l97 lab=rp}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l98 lab=OUTP}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l99 lab=P2B}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l100 lab=VDD}
T {minimum, 50 fF refresh} 1060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 920 0 0 {name=MS6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l102 lab=rn}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l103 lab=P2}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l104 lab=VSS}
T {minimum, 50 fF refresh} 1320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 920 0 0 {name=MS6P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l105 lab=rn}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l106 lab=OUTN}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l107 lab=P2B}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l108 lab=VDD}
T {minimum, 50 fF refresh} 1580 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 920 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 890 0 0 {name=l109 lab=rpb}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l110 lab=IBIAS}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l111 lab=P1}
C {devices/lab_pin.sym} 1840 920 0 1 {name=l112 lab=VSS}
T {minimum, low node} 1840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 920 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 890 0 0 {name=l113 lab=rnb}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l114 lab=IBIAS}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l115 lab=P1}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l116 lab=VSS}
T {minimum, low node} 2100 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 920 0 0 {name=MS7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 890 0 0 {name=l117 lab=cmfb}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l118 lab=rpb}
C {devices/lab_pin.sym} 2320 920 0 0 {name=l119 lab=P2}
C {devices/lab_pin.sym} 2360 920 0 1 {name=l120 lab=VSS}
T {minimum, low node} 2360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1180 0 0 {name=MS8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l121 lab=cmfb}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l122 lab=rnb}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l123 lab=P2}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l124 lab=VSS}
T {minimum, low node} 20 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1180 0 0 {name=CS1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l125 lab=cmfb}
C {devices/lab_pin.sym} 260 1210 0 0 {name=l126 lab=OUTP}
T {sense, 0.1 pF} 280 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1180 0 0 {name=CS2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l127 lab=cmfb}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l128 lab=OUTN}
T {sense, 0.1 pF} 540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1180 0 0 {name=CR1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l129 lab=rpb}
C {devices/lab_pin.sym} 780 1210 0 0 {name=l130 lab=rp}
T {refresh, 50 fF} 800 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1180 0 0 {name=CR2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l131 lab=rnb}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l132 lab=rn}
T {refresh, 50 fF} 1060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1180 0 0 {name=MCL1 W=2 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1150 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1320 1210 0 0 {name=l134 lab=fp}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1320 1180 0 1 {name=l136 lab=VSS}
T {clamp, off at rest, feeds fp when M2 takes more than its source in slewing, so none of the tail is pushed into M1} 1320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1180 0 0 {name=MCL2 W=2 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1580 1210 0 0 {name=l138 lab=fn}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l140 lab=VSS}
T {clamp, as MCL1 for fn} 1580 1110 0 0 0.2 0.2 {}
