v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator switches and capacitors, CDS} -400 -150 0 0 0.4 0.4 {}
T {Every MIM has c1, its bottom plate, on the switch side or VSS} -400 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=VREFN}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=AIP}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=AIN}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=AOP}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=AON}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=X2P}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=X2N}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=VCM}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=IN1}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=IN1B}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=RA1}
C {devices/ipin.sym} -400 280 0 0 {name=p15 lab=RA1B}
C {devices/ipin.sym} -400 300 0 0 {name=p16 lab=RA0}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=RA0B}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=RB1}
C {devices/ipin.sym} -400 360 0 0 {name=p19 lab=RB1B}
C {devices/ipin.sym} -400 380 0 0 {name=p20 lab=RB0}
C {devices/ipin.sym} -400 400 0 0 {name=p21 lab=RB0B}
C {devices/ipin.sym} -400 420 0 0 {name=p22 lab=FOL}
C {devices/ipin.sym} -400 440 0 0 {name=p23 lab=FOLB}
C {devices/ipin.sym} -400 460 0 0 {name=p24 lab=INT}
C {devices/ipin.sym} -400 480 0 0 {name=p25 lab=INTB}
C {devices/ipin.sym} -400 500 0 0 {name=p26 lab=P2}
C {devices/ipin.sym} -400 520 0 0 {name=p27 lab=P2B}
C {devices/ipin.sym} -400 540 0 0 {name=p28 lab=RST}
C {devices/ipin.sym} -400 560 0 0 {name=p29 lab=RSTB}
C {devices/iopin.sym} -400 580 0 0 {name=p30 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP0 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l27 lab=AIN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l28 lab=LAP}
T {Cs1 group A unit, 125 fF} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CAP1 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l29 lab=AIN}
C {devices/lab_pin.sym} 300 30 0 0 {name=l30 lab=LAP}
T {} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CAP2 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l31 lab=AIN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l32 lab=LAP}
T {} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CAP3 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l33 lab=AIN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l34 lab=LAP}
T {} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CAP4 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 lab=AIN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l36 lab=LAP}
T {} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CBP0 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l37 lab=AIN}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l38 lab=LBP}
T {Cs1 group B unit, 125 fF} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CBP1 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l39 lab=AIN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l40 lab=LBP}
T {} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CBP2 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l41 lab=AIN}
C {devices/lab_pin.sym} 300 230 0 0 {name=l42 lab=LBP}
T {} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CAN0 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l43 lab=AIP}
C {devices/lab_pin.sym} 600 230 0 0 {name=l44 lab=LAN}
T {Cs1 group A unit, 125 fF} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CAN1 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l45 lab=AIP}
C {devices/lab_pin.sym} 900 230 0 0 {name=l46 lab=LAN}
T {} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CAN2 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l47 lab=AIP}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l48 lab=LAN}
T {} 1140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CAN3 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l49 lab=AIP}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l50 lab=LAN}
T {} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CAN4 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l51 lab=AIP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l52 lab=LAN}
T {} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CBN0 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l53 lab=AIP}
C {devices/lab_pin.sym} 300 430 0 0 {name=l54 lab=LBN}
T {Cs1 group B unit, 125 fF} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CBN1 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l55 lab=AIP}
C {devices/lab_pin.sym} 600 430 0 0 {name=l56 lab=LBN}
T {} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CBN2 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l57 lab=AIP}
C {devices/lab_pin.sym} 900 430 0 0 {name=l58 lab=LBN}
T {} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MINAPn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l59 lab=INP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l60 lab=IN1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l61 lab=LAP}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l62 lab=VSS}
T {input TG, under 10 kOhm at tt; 1 kOhm source ahead} 1140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MINAPp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l63 lab=INP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l64 lab=IN1B}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l65 lab=LAP}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l66 lab=VDD}
T {} 1440 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MINBPn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=INP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=IN1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l69 lab=LBP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l70 lab=VSS}
T {} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MINBPp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l71 lab=INP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l72 lab=IN1B}
C {devices/lab_pin.sym} 320 630 0 0 {name=l73 lab=LBP}
C {devices/lab_pin.sym} 320 600 0 0 {name=l74 lab=VDD}
T {} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MINANn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l75 lab=INN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l76 lab=IN1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l77 lab=LAN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l78 lab=VSS}
T {input TG, under 10 kOhm at tt; 1 kOhm source ahead} 540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MINANp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l79 lab=INN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l80 lab=IN1B}
C {devices/lab_pin.sym} 920 630 0 0 {name=l81 lab=LAN}
C {devices/lab_pin.sym} 920 600 0 0 {name=l82 lab=VDD}
T {} 840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MINBNn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l83 lab=INN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l84 lab=IN1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l85 lab=LBN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l86 lab=VSS}
T {} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MINBNp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l87 lab=INN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l88 lab=IN1B}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l89 lab=LBN}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l90 lab=VDD}
T {} 1440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MRA1P W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l91 lab=LAP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=RA1B}
C {devices/lab_pin.sym} 20 830 0 0 {name=l93 lab=VREFP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l94 lab=VDD}
T {VREFP switch, pfet lvt, 1.2 V source} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MRA1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l95 lab=LAN}
C {devices/lab_pin.sym} 280 800 0 0 {name=l96 lab=RA1}
C {devices/lab_pin.sym} 320 830 0 0 {name=l97 lab=VREFN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l98 lab=VSS}
T {VREFN switch, 1.2 V of gate drive} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MRA0N W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l99 lab=LAN}
C {devices/lab_pin.sym} 580 800 0 0 {name=l100 lab=RA0B}
C {devices/lab_pin.sym} 620 830 0 0 {name=l101 lab=VREFP}
C {devices/lab_pin.sym} 620 800 0 0 {name=l102 lab=VDD}
T {} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MRA0P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=l103 lab=LAP}
C {devices/lab_pin.sym} 880 800 0 0 {name=l104 lab=RA0}
C {devices/lab_pin.sym} 920 830 0 0 {name=l105 lab=VREFN}
C {devices/lab_pin.sym} 920 800 0 0 {name=l106 lab=VSS}
T {} 840 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MRB1P W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l107 lab=LBP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l108 lab=RB1B}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l109 lab=VREFP}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l110 lab=VDD}
T {} 1140 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=MRB1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l111 lab=LBN}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l112 lab=RB1}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l113 lab=VREFN}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l114 lab=VSS}
T {} 1440 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MRB0N W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l115 lab=LBN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 lab=RB0B}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l117 lab=VREFP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l118 lab=VDD}
T {} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MRB0P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l119 lab=LBP}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l120 lab=RB0}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l121 lab=VREFN}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l122 lab=VSS}
T {} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MFOLPn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l123 lab=AOP}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l124 lab=FOL}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l125 lab=AIN}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l126 lab=VSS}
T {in the OTA loop: under 30 kOhm at ss_cold} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MFOLPp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 970 0 0 {name=l127 lab=AOP}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l128 lab=FOLB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l129 lab=AIN}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l130 lab=VDD}
T {} 840 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MFOLNn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l131 lab=AON}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l132 lab=FOL}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l133 lab=AIP}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l134 lab=VSS}
T {} 1140 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=MFOLNp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l135 lab=AON}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l136 lab=FOLB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l137 lab=AIP}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l138 lab=VDD}
T {} 1440 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CIP model=cap_mim_m3_1 W=44.53 L=44.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l139 lab=CIPL}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l140 lab=CIPR}
T {Ci1 4 pF, a1 = 1/4} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CIN model=cap_mim_m3_1 W=44.53 L=44.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l141 lab=CINL}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l142 lab=CINR}
T {} 240 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MINTPLn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l143 lab=AIN}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l144 lab=INT}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l145 lab=CIPL}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l146 lab=VSS}
T {in the OTA loop: under 30 kOhm at ss_cold} 540 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MINTPLp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l147 lab=AIN}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l148 lab=INTB}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l149 lab=CIPL}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l150 lab=VDD}
T {} 840 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MINTPRn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l151 lab=CIPR}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l152 lab=INT}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l153 lab=AOP}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l154 lab=VSS}
T {} 1140 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MINTPRp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l155 lab=CIPR}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l156 lab=INTB}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l157 lab=AOP}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l158 lab=VDD}
T {} 1440 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MINTNLn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l159 lab=AIP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l160 lab=INT}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l161 lab=CINL}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l162 lab=VSS}
T {} -60 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=MINTNLp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l163 lab=AIP}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l164 lab=INTB}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l165 lab=CINL}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l166 lab=VDD}
T {} 240 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=MINTNRn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l167 lab=CINR}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l168 lab=INT}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l169 lab=AON}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l170 lab=VSS}
T {} 540 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1400 0 0 {name=MINTNRp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l171 lab=CINR}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l172 lab=INTB}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l173 lab=AON}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l174 lab=VDD}
T {} 840 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MRSTPn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l175 lab=CIPL}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l176 lab=RST}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l177 lab=CIPR}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l178 lab=VSS}
T {reset short, speed irrelevant} 1140 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=MRSTPp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l179 lab=CIPL}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l180 lab=RSTB}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l181 lab=CIPR}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l182 lab=VDD}
T {} 1440 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MRSTNn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l183 lab=CINL}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l184 lab=RST}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l185 lab=CINR}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l186 lab=VSS}
T {} -60 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=MRSTNp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l187 lab=CINL}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l188 lab=RSTB}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l189 lab=CINR}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l190 lab=VDD}
T {} 240 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1600 0 0 {name=CWLAP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l191 lab=LAP}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l192 lab=VSS}
T {estimated wire load} 540 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1600 0 0 {name=CWLBP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l193 lab=LBP}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l194 lab=VSS}
T {estimated wire load} 840 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1600 0 0 {name=CWLAN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l195 lab=LAN}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l196 lab=VSS}
T {estimated wire load} 1140 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1600 0 0 {name=CWLBN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l197 lab=LBN}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l198 lab=VSS}
T {estimated wire load} 1440 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1800 0 0 {name=CWCIPL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l199 lab=CIPL}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l200 lab=VSS}
T {estimated wire load} -60 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1800 0 0 {name=CWCIPR m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l201 lab=CIPR}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l202 lab=VSS}
T {estimated wire load} 240 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1800 0 0 {name=CWCINL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l203 lab=CINL}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l204 lab=VSS}
T {estimated wire load} 540 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1800 0 0 {name=CWCINR m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l205 lab=CINR}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l206 lab=VSS}
T {estimated wire load} 840 1845 0 0 0.15 0.15 {}
T {Resonator T-networks (X2P's network ends on AIN to subtract g x2)} -400 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CR1P model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l1001 lab=RMP}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l1002 lab=RXP}
T {resonator input, 25 fF} -60 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CR2P model=cap_mim_m3_1 W=10.06 L=10.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l1003 lab=RMP}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l1004 lab=VSS}
T {resonator shunt, 210 fF (2.4 fF effective, g = 6e-4)} 240 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CR3P model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l1005 lab=AIN}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l1006 lab=RMP}
T {resonator output, 25 fF} 540 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2200 0 0 {name=MRXPn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l1007 lab=X2P}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1008 lab=P2}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l1009 lab=RXP}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l1010 lab=VSS}
T {minimum TG, under 50 kOhm at ss_cold} 840 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MRXPp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l1011 lab=X2P}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l1012 lab=P2B}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l1013 lab=RXP}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l1014 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2200 0 0 {name=MRVPn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l1015 lab=VCM}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l1016 lab=FOL}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l1017 lab=RXP}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l1018 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MRVPp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l1019 lab=VCM}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1020 lab=FOLB}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l1021 lab=RXP}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l1022 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2400 0 0 {name=MRMPn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l1023 lab=VCM}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l1024 lab=FOL}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l1025 lab=RMP}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l1026 lab=VSS}
T {middle reset, minimum TG, 13 ns into 260 fF at ss_cold} 240 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2400 0 0 {name=MRMPp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l1027 lab=VCM}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l1028 lab=FOLB}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l1029 lab=RMP}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l1030 lab=VDD}
C {devices/capa.sym} 900 2400 0 0 {name=CWRXP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l1031 lab=RXP}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l1032 lab=VSS}
T {estimated wire load} 840 2445 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2400 0 0 {name=CWRMP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l1033 lab=RMP}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l1034 lab=VSS}
T {estimated wire load, lowers g by about 1%} 1140 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CR1N model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l1035 lab=RMN}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l1036 lab=RXN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2600 0 0 {name=CR2N model=cap_mim_m3_1 W=10.06 L=10.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l1037 lab=RMN}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l1038 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2600 0 0 {name=CR3N model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l1039 lab=AIP}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l1040 lab=RMN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2600 0 0 {name=MRXNn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l1041 lab=X2N}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l1042 lab=P2}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l1043 lab=RXN}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l1044 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2600 0 0 {name=MRXNp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l1045 lab=X2N}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l1046 lab=P2B}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l1047 lab=RXN}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l1048 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2600 0 0 {name=MRVNn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2570 0 0 {name=l1049 lab=VCM}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l1050 lab=FOL}
C {devices/lab_pin.sym} 1520 2630 0 0 {name=l1051 lab=RXN}
C {devices/lab_pin.sym} 1520 2600 0 0 {name=l1052 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MRVNp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l1053 lab=VCM}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l1054 lab=FOLB}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l1055 lab=RXN}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l1056 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2800 0 0 {name=MRMNn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l1057 lab=VCM}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l1058 lab=FOL}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l1059 lab=RMN}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l1060 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2800 0 0 {name=MRMNp W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l1061 lab=VCM}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l1062 lab=FOLB}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l1063 lab=RMN}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l1064 lab=VDD}
C {devices/capa.sym} 900 2800 0 0 {name=CWRXN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2770 0 0 {name=l1065 lab=RXN}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l1066 lab=VSS}
C {devices/capa.sym} 1200 2800 0 0 {name=CWRMN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=l1067 lab=RMN}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l1068 lab=VSS}
