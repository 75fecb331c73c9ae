v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator switches and capacitors} -400 -150 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=X1P}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=X1N}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=AIP}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=AIN}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=AOP}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=AON}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=SMP2}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=SMP2B}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=VCM2}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=VCM2B}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=X2}
C {devices/ipin.sym} -400 280 0 0 {name=p15 lab=X2B}
C {devices/ipin.sym} -400 300 0 0 {name=p16 lab=D2P}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=D2PB}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=D2N}
C {devices/ipin.sym} -400 360 0 0 {name=p19 lab=D2NB}
C {devices/ipin.sym} -400 380 0 0 {name=p20 lab=RST}
C {devices/ipin.sym} -400 400 0 0 {name=p21 lab=RSTB}
C {devices/iopin.sym} -400 420 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -400 440 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSXP model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l24 lab=RP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l25 lab=XLP}
T {Cs2x 0.5 pF, a2 = 1/2, bottom plate to the sampled side} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSRP model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l26 lab=RP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l27 lab=RLP}
T {Cs2r 125 fF, b2 = 1/8, bottom plate to the reference side} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MSMPPn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l28 lab=X1P}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=SMP2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=XLP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 lab=VSS}
T {samples x1, OTA1 settles through it} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MSMPPp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l32 lab=X1P}
C {devices/lab_pin.sym} 880 0 0 0 {name=l33 lab=SMP2B}
C {devices/lab_pin.sym} 920 30 0 0 {name=l34 lab=XLP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l35 lab=VDD}
T {} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MXVPn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l36 lab=XLP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l37 lab=X2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l38 lab=VCM}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l39 lab=VSS}
T {} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MXVPp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l40 lab=XLP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l41 lab=X2B}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l42 lab=VCM}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l43 lab=VDD}
T {} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MRVPn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l44 lab=RLP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l45 lab=SMP2}
C {devices/lab_pin.sym} 20 230 0 0 {name=l46 lab=VCM}
C {devices/lab_pin.sym} 20 200 0 0 {name=l47 lab=VSS}
T {} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MRVPp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l48 lab=RLP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l49 lab=SMP2B}
C {devices/lab_pin.sym} 320 230 0 0 {name=l50 lab=VCM}
C {devices/lab_pin.sym} 320 200 0 0 {name=l51 lab=VDD}
T {} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MVCPn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l52 lab=RP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l53 lab=VCM2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l54 lab=VCM}
C {devices/lab_pin.sym} 620 200 0 0 {name=l55 lab=VSS}
T {opens first at P2 end} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MVCPp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l56 lab=RP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l57 lab=VCM2B}
C {devices/lab_pin.sym} 920 230 0 0 {name=l58 lab=VCM}
C {devices/lab_pin.sym} 920 200 0 0 {name=l59 lab=VDD}
T {} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MX2Pn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l60 lab=RP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l61 lab=X2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l62 lab=AIN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l63 lab=VSS}
T {in the OTA2 loop while integrating} 1140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MX2Pp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l64 lab=RP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l65 lab=X2B}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l66 lab=AIN}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l67 lab=VDD}
T {} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CSXN model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l68 lab=RN}
C {devices/lab_pin.sym} 0 430 0 0 {name=l69 lab=XLN}
T {Cs2x 0.5 pF, a2 = 1/2, bottom plate to the sampled side} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CSRN model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l70 lab=RN}
C {devices/lab_pin.sym} 300 430 0 0 {name=l71 lab=RLN}
T {Cs2r 125 fF, b2 = 1/8, bottom plate to the reference side} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MSMPNn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l72 lab=X1N}
C {devices/lab_pin.sym} 580 400 0 0 {name=l73 lab=SMP2}
C {devices/lab_pin.sym} 620 430 0 0 {name=l74 lab=XLN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l75 lab=VSS}
T {samples x1, OTA1 settles through it} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MSMPNp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l76 lab=X1N}
C {devices/lab_pin.sym} 880 400 0 0 {name=l77 lab=SMP2B}
C {devices/lab_pin.sym} 920 430 0 0 {name=l78 lab=XLN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l79 lab=VDD}
T {} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MXVNn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l80 lab=XLN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l81 lab=X2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l82 lab=VCM}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l83 lab=VSS}
T {} 1140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MXVNp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l84 lab=XLN}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l85 lab=X2B}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l86 lab=VCM}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l87 lab=VDD}
T {} 1440 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MRVNn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l88 lab=RLN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l89 lab=SMP2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l90 lab=VCM}
C {devices/lab_pin.sym} 20 600 0 0 {name=l91 lab=VSS}
T {} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MRVNp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l92 lab=RLN}
C {devices/lab_pin.sym} 280 600 0 0 {name=l93 lab=SMP2B}
C {devices/lab_pin.sym} 320 630 0 0 {name=l94 lab=VCM}
C {devices/lab_pin.sym} 320 600 0 0 {name=l95 lab=VDD}
T {} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MVCNn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l96 lab=RN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l97 lab=VCM2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l98 lab=VCM}
C {devices/lab_pin.sym} 620 600 0 0 {name=l99 lab=VSS}
T {opens first at P2 end} 540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MVCNp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l100 lab=RN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l101 lab=VCM2B}
C {devices/lab_pin.sym} 920 630 0 0 {name=l102 lab=VCM}
C {devices/lab_pin.sym} 920 600 0 0 {name=l103 lab=VDD}
T {} 840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MX2Nn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l104 lab=RN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l105 lab=X2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l106 lab=AIP}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l107 lab=VSS}
T {in the OTA2 loop while integrating} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MX2Np W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l108 lab=RN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l109 lab=X2B}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l110 lab=AIP}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l111 lab=VDD}
T {} 1440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MD2PP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l112 lab=RLP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l113 lab=D2PB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l114 lab=VREFP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l115 lab=VDD}
T {VREFP switch, pfet lvt} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MD2NP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l116 lab=RLP}
C {devices/lab_pin.sym} 280 800 0 0 {name=l117 lab=D2N}
C {devices/lab_pin.sym} 320 830 0 0 {name=l118 lab=VREFN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l119 lab=VSS}
T {} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MD2PN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l120 lab=RLN}
C {devices/lab_pin.sym} 580 800 0 0 {name=l121 lab=D2P}
C {devices/lab_pin.sym} 620 830 0 0 {name=l122 lab=VREFN}
C {devices/lab_pin.sym} 620 800 0 0 {name=l123 lab=VSS}
T {} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MD2NN W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=l124 lab=RLN}
C {devices/lab_pin.sym} 880 800 0 0 {name=l125 lab=D2NB}
C {devices/lab_pin.sym} 920 830 0 0 {name=l126 lab=VREFP}
C {devices/lab_pin.sym} 920 800 0 0 {name=l127 lab=VDD}
T {} 840 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CIP model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l128 lab=AIN}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l129 lab=AOP}
T {Ci2 1 pF} 1140 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CIN model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l130 lab=AIP}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l131 lab=AON}
T {} 1440 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MRSTPn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l132 lab=AIN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l133 lab=RST}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l134 lab=AOP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l135 lab=VSS}
T {reset short, speed irrelevant} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MRSTPp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l136 lab=AIN}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l137 lab=RSTB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l138 lab=AOP}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l139 lab=VDD}
T {} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MRSTNn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l140 lab=AIP}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l141 lab=RST}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l142 lab=AON}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l143 lab=VSS}
T {} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MRSTNp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 970 0 0 {name=l144 lab=AIP}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l145 lab=RSTB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l146 lab=AON}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l147 lab=VDD}
T {} 840 1045 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1000 0 0 {name=CWXLP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l148 lab=XLP}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l149 lab=VSS}
T {estimated wire load} 1140 1045 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1000 0 0 {name=CWXLN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l150 lab=XLN}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l151 lab=VSS}
T {estimated wire load} 1440 1045 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=CWRLP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l152 lab=RLP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l153 lab=VSS}
T {estimated wire load} -60 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1200 0 0 {name=CWRLN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l154 lab=RLN}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l155 lab=VSS}
T {estimated wire load} 240 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1200 0 0 {name=CWRP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l156 lab=RP}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l157 lab=VSS}
T {estimated wire load} 540 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1200 0 0 {name=CWRN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l158 lab=RN}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l159 lab=VSS}
T {estimated wire load} 840 1245 0 0 0.15 0.15 {}
