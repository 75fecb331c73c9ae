* MUDSIG modulator

.subckt mudsig VDD VSS INP INN VREFP VREFN CLK RSTN TEST TPOL DOUT
xbias VDD VSS VREFP VREFN IB1 IB2 VCM bias

xclock VDD VSS CLK RSTN TEST TPOL D P1 P1B P2 P2B IN1 IN1B RA1 RA1B RA0 RA0B RB1 RB1B RB0 RB0B
+ INT INTB SMP2 SMP2B D2P D2PB D2N D2NB RST RSTB clock_generator

xint1 VDD VSS INP INN VREFP VREFN VCM IB1 X1P X1N X2P X2N
+ P1 P1B P2 P2B IN1 IN1B RA1 RA1B RA0 RA0B RB1 RB1B RB0 RB0B INT INTB RST RSTB integrator1

xint2 VDD VSS X1P X1N VREFP VREFN VCM IB2 X2P X2N
+ P1 P1B P2 P2B SMP2 SMP2B D2P D2PB D2N D2NB RST RSTB integrator2

* the comparator decides at P2's rise
xcomp VDD VSS X2P X2N P2 RSTN D DB DOUT comparator

* estimated wire loads between blocks
cwx1p X1P VSS 20f
cwx1n X1N VSS 20f
cwx2p X2P VSS 10f
cwx2n X2N VSS 10f
cwvcm VCM VSS 30f
cwd D VSS 10f
.ends mudsig
