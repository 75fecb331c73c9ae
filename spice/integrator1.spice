* First integrator: CDS switches and capacitors around the first OTA

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCM IBIAS OUTP OUTN X2P X2N
+ P1 P1B P2 P2B IN1 IN1B RA1 RA1B RA0 RA0B RB1 RB1B RB0 RB0B INT INTB RST RSTB
xota VDD VSS AIP AIN OUTP OUTN IBIAS VCM P1 P1B P2 P2B ota
* the follower switches and the resonator resets run on P1
xsc INP INN VREFP VREFN AIP AIN OUTP OUTN X2P X2N VCM IN1 IN1B RA1 RA1B RA0 RA0B RB1 RB1B RB0 RB0B
+ P1 P1B INT INTB P2 P2B RST RSTB VDD VSS integrator1_sc

* estimated wire loads
cwaip AIP VSS 5f
cwain AIN VSS 5f
.ends integrator1
