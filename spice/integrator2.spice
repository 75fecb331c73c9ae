* Second integrator: x1 and reference capacitors around the second OTA

.subckt integrator2 VDD VSS X1P X1N VREFP VREFN VCM IBIAS OUTP OUTN
+ P1 P1B P2 P2B SMP2 SMP2B D2P D2PB D2N D2NB RST RSTB
xota VDD VSS AIP AIN OUTP OUTN IBIAS VCM P1 P1B P2 P2B ota
* VCM2 is P2 and X2 is P1
xsc X1P X1N VREFP VREFN VCM AIP AIN OUTP OUTN SMP2 SMP2B P2 P2B P1 P1B D2P D2PB D2N D2NB
+ RST RSTB VDD VSS integrator2_sc

* estimated wire loads
cwaip AIP VSS 5f
cwain AIN VSS 5f
.ends integrator2
