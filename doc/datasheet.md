# MUDSIG datasheet

MUDSIG is a second-order switched-capacitor delta-sigma modulator on SKY130 for the readout channel of bridge and temperature sensors. From a 1.8 V supply it draws about 17 uA at tt and gives better than 80 dB SNDR in a 1 kHz band (the model at every corner). It is clocked at 256 kHz (OSR 128) and has a 1-bit quantizer. The first integrator samples the input with correlated double sampling (CDS), which removes the first OTA's offset and 1/f noise. A resonator feedback (g ≈ 6e-4) places the noise-transfer zeros near ±700 Hz. For production test, a TEST pin makes the modulator convert +FS/4 and -FS/4 from its own references. A small digital block (test_logic) then counts the ones and shifts the counts out of one pin.

Full scale (FS) is VREFP - VREFN, 0.6 V differential. An input u in FS means INP = 0.9 + 0.3u V and INN = 0.9 - 0.3u V. The bitstream mean, with DOUT high read as +1 and low as -1, follows u.

## Pins

### Modulator (mudsig)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, common mode 0.9 V, ±0.3 V a side at full scale |
| VREFP, VREFN | analog in | references, 1.2 V and 0.6 V, with 1 nF at the pins |
| CLK | in | 256 kHz clock, about 50% duty; P1 (sampling) while high, P2 (integration and decision) while low |
| RSTN | in | active low; shorts Ci1 and Ci2 and holds D and DOUT low |
| TEST | in | high opens the input switches and drives Cs1 from the references |
| TPOL | in | with TEST high, selects +FS/4 (high) or -FS/4 (low) |
| DOUT | out | bitstream, 1 for a positive decision |

### Test logic (test_logic)

| Pin | Direction | Function |
|---|---|---|
| clk | in | CLK |
| rstn | in | RSTN, asserted asynchronously, released through a two-stage synchroniser |
| test | in | TEST, through a two-stage synchroniser; low stops a sequence at any point |
| dout | in | DOUT, sampled on CLK's rise |
| tpol | out | to the modulator's TPOL; high for 1056 cycles (32 discarded, 1024 counted), then low for 1056 |
| tdo | out | each 11-bit count after a start bit (1), MSB first, one bit a cycle; idles low |

## Timing

| Parameter | Value | Note |
|---|---|---|
| CLK frequency | 256 kHz | every figure below is at this rate |
| CLK edges | 2 ns, through 50 Ohm | as the benches drive it |
| DOUT change after CLK falls | 26 to 76 ns | P2's delay (26.0 to 26.4 ns at ff_hot, 72.6 to 73.5 ns at ss_cold, agree in the CI run of 35c3574) plus about 1 to 2 ns of decision |
| DOUT stable | from about 80 ns after CLK falls to the next fall | read it at CLK's rise |
| RSTN low at power-up | at least 6 cycles after VDD has settled | the benches hold 6 cycles, which cover the bias start-up at ss_cold |
| RSTN release | while CLK is high | the test logic synchronises it |
| TPOL change | just after CLK's rise | ahead of P1D, where TPOL steers the reference switches |
| TDO | changes after CLK's rise | the first frame leaves during the second 32-cycle discard |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| references | VREFP 1.2 V and VREFN 0.6 V, through at most 100 Ohm, with 1 nF at each pin |
| input source | at most 1 kOhm a side |
| DOUT load | 20 fF |

VREFP and VREFN must never rise above VDD + 0.3 V, because the n-wells of the VREFP switches sit on VDD. Ramp the references together with the supply, as every bench does. Release RSTN while CLK is high.

## Figures

tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and -40 C with high resistors and capacitors, and ff_hot is ff, 1.98 V and 85 C with low resistors and capacitors. The layout core (the first OTA and the first integrator's switches and capacitors) is simulated from its extraction ("drawn"), the other blocks from their schematics with estimated wire loads. Every block runs on IB1, IB2 and VCM from the bias cell at the same corner and supply. "model" means the real-number model with block parameters measured at the same corner on the drawn core. Rows of the specification are marked with their name.

Every figure comes from the CI run of 35c3574 (.ci/run on a clean clone, 2026-12-24), which ended SIGNOFF PASS for ota, integrator1_sc and mudsig.

| Figure | Min | Typical (tt) | Max | Limit | Run |
|---|---|---|---|---|---|
| SNDR in 1 kHz, -3 dBFS at 300.8 Hz (sndr) | 81.87 dB (ff_hot) | 82.99 dB | 83.85 dB (ss_cold) | at least 80 dB | model |
| SNDR at the worst corner, ff, 85 C and 1.62 V (sndr_low_supply, own row) | 81.54 dB | | | at least 80 dB | model, signoff sim at ff_hot with vdd 1.62 on this revision and the crossings run |
| SNR | 83.48 dB (ff_hot) | 84.23 dB | 85.19 dB (ss_cold) | | model |
| third harmonic | -89.80 dBc (ss_cold) | -89.22 dBc | -87.14 dBc (ff_hot) | | model |
| in-band noise and distortion | 0.372 nV² (ss_cold) | 0.453 nV² | 0.587 nV² (ff_hot) | | model |
| of which quantization and harmonics | 0.205 nV² (tt) | 0.205 nV² | 0.264 nV² (ff_hot) | | model, noise off |
| of which kT/C, two sampling events a side | 0.045 nV² (ss_cold) | 0.066 nV² | 0.089 nV² (ff_hot) | | drawn capacitors, int_params inside model |
| OTA1 thermal and residual 1/f after CDS | 0.089 nV² (ss_cold) | 0.132 nV² | 0.182 nV² (ff_hot) | at most 0.2 nV² (own row) | drawn, estimate from .noise, ota_params |
| IB1 from the bias cell | 0.766 uA (ss_cold) | 1.024 uA | 1.347 uA (ff_hot) | | every block bench |
| OTA1 DC gain (ota1_gain) | 70.28 dB (ff_hot) | 70.91 dB | 70.91 dB (tt) | at least 60 dB | drawn, ota1_ac |
| OTA1 phase margin, integrating (ota1_pm) | 83.8° (ff_hot) | 84.7° | 84.7° (tt) | at least 60° | drawn, ota1_ac |
| OTA1 phase margin as follower (ota1_follower_pm) | 82.9° (ff_hot) | 84.8° | 90.0° (ss_cold) | at least 45° | drawn, ota1_ac |
| OTA1 CMFB phase margin, worse of P1 and P2 (ota1_cmfb_pm) | 89.9° (tt) | 89.9° | 91.0° (ss_cold) | at least 45° | drawn, ota1_ac |
| OTA1 range a side with 60 dB, VDD 1.62 V | 0.543 to 1.275 V (ff_hot) | | | at most 0.55 V and at least 1.25 V (own rows) | drawn, ota_swing |
| OTA1 closed-loop bandwidth times 1/β, integrating | 2.37 MHz (ss_cold) | 2.98 MHz | 3.76 MHz (ff_hot) | | drawn, ota_params |
| OTA1 slew rate, differential | 0.80 V/us (ss_cold) | 1.19 V/us | 1.75 V/us (ff_hot) | | drawn, ota_params |
| OTA2 phase margin, worse phase (ota2_pm) | 52.3° (ff_hot) | 55.6° | 60.6° (ss_cold) | at least 45° | drawn OTA, ota2_ac |
| first integrator error, worse of x1 and OTA output (int1_settling) | 0.0007% (ff_hot) | 0.0020% | 0.0053% (ss_cold) | at most 0.1% | drawn, int1_step |
| a1 | 0.2500 (ss_cold) | 0.2503 | 0.2504 (ff_hot) | | drawn, int1_step |
| g | 5.52e-4 (ff_hot) | 5.91e-4 | 6.25e-4 (ss_cold) | 5e-4 to 8e-4 (the architecture's range) | drawn, int1_step |
| second integrator drift a cycle (OFFSET2) | 0.024 mV (ff_hot) | 0.063 mV | 0.133 mV (ss_cold) | | drawn, int_params inside model |
| offset and gain error of the first integrator (dc_error, own row) | 0.031 %FS (ss_cold) | 0.097 %FS | 0.097 %FS (tt) | at most 0.5 %FS | drawn, int1_dc; 0.109 %FS over four mismatch seeds |
| smallest switch-edge separation (own row) | 10.27 ns (ff_hot) | 13.98 ns | 20.44 ns (ss_cold) | at least 8 ns | schematic, clock_edges |
| bias start-up (bias_startup) | 8.77 us | | 11.33 us (ss_cold) | at most 20 us | schematic, bias_start |
| comparator offset, worst of 30 mismatch seeds (own row) | | 17.73 mV | | at most 25 mV | schematic, comparator_offset |

| Figure | Min | Typical (tt) | Max | Limit | Run |
|---|---|---|---|---|---|
| bitstream error at -1/2, 0 and +1/2 FS, 256 cycles after 32 (dc_minus_half, dc_zero, dc_plus_half) | 0.000 %FS | 0.000 %FS | 0.000 %FS | at most 2 %FS | drawn, agree |
| supply current at 0 FS (supply_current) | 12.85 uA (ss_cold) | 17.37 uA | 24.42 uA (ff_hot) | at most 45 uA at tt | drawn, agree |
| mean current into VREFP and out of VREFN | 1.08 uA (ss_cold) | 1.13 to 1.18 uA | 1.25 uA (ff_hot) | | drawn, agree |
| mean input current | | under 2 nA | | | drawn, agree |
| model against transistors, same window (model_agreement) | 0.000 %FS | 0.000 %FS | 0.000 %FS | at most 1.5 %FS | drawn and model, agree |
| bitstream error at 0 FS, four mismatch seeds (dc_zero_mismatch) | | 0.000 %FS in each | | at most 2 %FS | drawn, loop_zero |
| TEST mode error at ±FS/4 (self_test) | | 0.000 %FS | | at most 2 %FS | drawn, self_test |

The model replays the transistor run's first 32 decisions and runs free from cycle 33. The two bitstreams then share 32 to 90 decisions from reset, and over the window they differ by at most one one.

The current into the inputs has a mean near zero, but each cycle draws charge kicks from the input source, so a source with more than 1 kOhm a side must be buffered. The input common-mode range, clock tolerance, power-down, overload recovery and the VCM settling after the references rise have not been characterised.

The test logic passes its Icarus bench with no failure and no unknown output after reset, and the counts read 640 and 384 (one run 385) around the model. Through the kit's OpenROAD flow on sky130hd (307 cells on a 100 x 100 um die), the worst setup slack is 1866 ns at the slow corner (ss, 100 C, 1.60 V) and the worst hold slack 0.196 ns at the fast corner (ff, -40 C, 1.95 V), both with a 5% derate, and detailed routing ends with no violation (logic_flow in the same CI run).

## Curves

![In-band spectrum](spectrum.png)

The spectrum of the bitstream at ff, 85 C and 1.62 V, the corner with the least SNDR (model, `make sweeps`, the same run as below). The noise floor is flat to about 1 kHz and rises at 40 dB a decade above it.

![SNDR against amplitude](sndr_amplitude.png)

SNDR against input amplitude at ff, 85 C and 1.62 V, the corner with the least SNDR of the locked corners and the crossings (model, `make sweeps` on this revision). The peak is 81.85 dB at -4 dBFS, -3 dBFS gives 81.54 dB and -2 dBFS 80.47 dB, and the modulator overloads above it (75.86 dB at -1 dBFS, 48.20 dB at 0 dBFS). Over eight tone phases (0 to 7π/4) at -3 dBFS the SNDR lies between 81.54 and 82.86 dB.

| Amplitude (dBFS) | -80 | -60 | -40 | -20 | -12 | -6 | -4 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 5.24 | 25.54 | 47.46 | 67.26 | 74.91 | 80.84 | 81.60 | 82.21 | 81.22 | 75.17 | 49.50 |

![First integrator settling](int1_settling.png)

x1 on Ci1 during P2 after a full-scale step (u = +FS after v = -1, 0.3 V differential), drawn core at tt on the bias cell, from the CMFB's settled operating point, and its distance from the value held at P2's end (int1_step through `make doc/int1_settling.png`). OTA1 slews for about 0.85 us and comes within 0.1% of the held value about 1.0 us after INT rises, in a P2 of 1.9 us. The lower curve falls to zero at the end by construction, so the row's figure (0.0014% in this run, x1 on Ci1 being the worse reading) comes from int1_step's reference runs with lengthened phases instead.

![First integrator layout](integrator1_sc_layout.png)

The first integrator's switches and capacitors (377 x 188 um). VSS tracks shield X2P and X2N from the control lines beside them. Cs1 is a 2 x 8 common-centroid array and Ci1 an 8 x 8 array, each in a ring of dummies, with the resonator T-networks beside Ci1.

![First OTA layout](ota_layout.png)

The first OTA (56.0 x 69.0 um), with an ABBA input pair, cross-quad CMFB sinks and the PMOS cascodes at W 4.5 L 1.5.

## Production test

With TEST high the modulator converts +FS/4 with TPOL high and -FS/4 with TPOL low, so 1024 cycles give about 640 and 384 ones. The test logic discards 32 cycles after each change of TPOL, counts 1024 and shifts the count out of TDO after a start bit. On transistors, the TEST mode's bitstream mean lies within 2% FS of ±1/4 FS (self_test).
