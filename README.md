# MUDSIG

MUDSIG is a microwatt second-order switched-capacitor delta-sigma modulator on SKY130 for the readout channel of bridge and temperature sensors. It targets 80 dB SNDR in a 1 kHz band from a 1.8 V supply, clocked at 256 kHz with OSR 128 and a 1-bit quantizer. The first integrator uses correlated double sampling (CDS) to cancel the OTA's offset and flicker noise.

```
 INP,INN ─►[ integrator1_sc + ota ]─x1─►[ integrator2_sc + ota ]─x2─┬─►[ comparator ]─► D ──► DOUT
 VREFP,VREFN ─► CDS, TEST groups ▲                                   │    ▲ CK=P2      │
                                 └──── resonator, g = 6e-4 (T-network) ◄┘    │            │
 CLK,RSTN,TEST,TPOL ─►[ clock_generator ]◄───────────────────────────────────┴──── D ◄───┘
 VDD ─►[ bias ]─ IB1 1 uA, IB2 0.5 uA;  VREFP,VREFN ─► VCM 0.9 V
```

The first integrator samples the input on Cs1 while its OTA runs as a follower (P1), so Cs1 also stores the OTA's offset and 1/f noise, which cancel when the charge moves into Ci1 in P2. A T-network of MIM units feeds x2 back into the first integrator with a weight g of about 6e-4, which moves the noise-transfer zeros from DC to about ±700 Hz. The comparator decides at P2's rise, and its decision steers the references into both integrators.

## Status

The first cut is complete at the typical corner. Every block is on first-cut transistors, and the whole loop converts on transistors inside CI. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads, except the ideal-loop figures, which come from the real-number model. The rows that are not met or not built stand in signoff/pending with their reason, and CI prints that list.

## Results

Each figure names its run: the configuration signoff/mudsig.toml, the bench, the corner and the source (schematic or model). tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C, and ff_hot is 1.98 V and 85 C.

Every figure comes from the CI run of signoff/mudsig.toml on 2026-12-23 (60.5 minutes of wall time on 8 cores), except the OTA range and supply current (ota_swing, run with `signoff sim`, since no row uses it) and the fault row (same bench on the patched copy).

| Figure | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| bias start-up, last entry into 2% of IB1 (bias_startup) | 9.83 us | 11.33 us | 8.77 us | at most 20 us | bias_start, schematic |
| IB1 at the conducting operating point | 1.025 uA | 0.766 uA | 1.348 uA | 0.5 to 2 uA | bias_start, schematic |
| start-up fault (tests/faults/bias_no_startup.patch) | 1000 (no entry) | 1000 (no entry) | 24.15 us | caught above 20 us | bias_start on the patched copy, schematic |
| OTA1 DC gain (ota1_gain) | 69.5 dB | 69.4 dB | 68.4 dB | at least 60 dB | ota1_ac, schematic |
| OTA1 phase margin, integrating (ota1_pm) | 84.3° | 84.8° | 83.5° | at least 60° | ota1_ac, schematic |
| OTA1 phase margin as follower (ota1_follower_pm) | 82.8° | 89.0° | 80.7° | at least 45° | ota1_ac, schematic |
| OTA1 CMFB phase margin (ota1_cmfb_pm) | 86.5° | 87.7° | 86.4° | at least 45° | ota1_ac, schematic |
| OTA2 phase margin, worse phase (ota2_pm) | 60.5° | 64.5° | 58.4° | at least 45° | ota2_ac, schematic |
| OTA2 CMFB phase margin, worse phase (ota2_cmfb_pm) | 59.4° | 58.3° | 61.4° | at least 45° | ota2_ac, schematic |
| OTA output range a side, gain at least 60 dB | 0.36 to 1.46 V | 0.49 to 1.32 V | 0.29 to 1.54 V | 0.9 ± 0.35 V | ota_swing, schematic |
| OTA supply current at IB = 1 uA, VDD pin | 8.55 uA | 8.34 uA | 8.70 uA | | ota_swing, schematic |
| first integrator error at P2's end (int1_settling) | 0.00034% | 0.00076% | 0.00065% | at most 0.1% | int1_step, schematic |
| a1 and g as measured | 0.2474, 5.73e-4 | 0.2523, 6.23e-4 | 0.2426, 5.31e-4 | g within 5e-4 to 8e-4 | int1_step, schematic |
| 1/f reduction by CDS, estimate from .noise (cds_flicker, stretch) | 20.4 dB | 20.2 dB | 20.7 dB | at least 10 dB | cds_noise, schematic |
| smallest switch-edge separation (own row) | 15.3 ns | 27.1 ns | 10.1 ns | at least 8 ns | clock_edges, schematic |
| non-overlap gap at P1's end, at P2's end | 37.5, 56.9 ns | 70.4, 102.5 ns | 23.2, 35.9 ns | | clock_edges, schematic |
| P2's delay after CLK's fall | 39.4 ns | 72.7 ns | 24.7 ns | | clock_edges, schematic |
| glitches on RA*, RB*, D2P, D2N (own row) | 0 | 0 | 0 | 0 | clock_edges, schematic |
| comparator decision, CK to D | 1.36 ns | 2.08 ns | 0.89 ns | | comparator_decide, schematic |
| comparator wrong decisions in 10, D moving on a repeat (own rows) | 0, 0 | 0, 0 | 0, 0 | 0 | comparator_decide, schematic |
| bitstream error at -1/2, 0, +1/2 FS, cycles 33 to 288 (dc_*, converts_typical) | 0.000, 0.000, 0.000 %FS | 0.000, 0.000, 0.000 %FS | 0.781, 0.000, 0.000 %FS | at most 2 %FS | agree, schematic |
| supply current at 0 FS, counted cycles (supply_current) | 16.88 uA | 12.37 uA | 24.05 uA | at most 45 uA at tt | agree, schematic |
| difference from the ideal loop, 512 cycles after 32 (model_agreement, against the ideal loop until the model exists) | 0.000 %FS | 0.391 %FS | 0.000 %FS | at most 1.5 %FS | agree, schematic and ideal model |
| wrong decisions in 1632 (own row) | 0 | 1 | 0 | 0 | agree, schematic |
| P2's delay range in the loop runs | 37.3 to 37.9 ns | 69.3 to 71.4 ns | 24.9 to 25.0 ns | | agree, schematic |
| peaks of x1 and x2, differential | 0.759, 0.266 V | 0.766, 0.296 V | 0.761, 0.325 V | | agree, schematic (x1's peak is the kick as P1 starts) |
| bitstream error at 0 FS, mismatch seeds 1 to 4 (dc_zero_mismatch) | 0.000 %FS in each | | | at most 2 %FS | loop_zero, schematic |
| TEST mode error at +1/4 and -1/4 FS (self_test) | 0.000, 0.000 %FS | | | at most 2 %FS | self_test, schematic |

## Ideal loop

The loop equations run with ideal blocks (a1 = 1/4, a2 = 1/2, b2 = 1/8) in the real-number SystemVerilog model under Icarus (`make ideal`, model/loop_ideal.sv). The tone is 10^(-3/20) FS at bin 77 (300.78 Hz) with phase 0, and 512 cycles are discarded before 65536 are analysed with a Hann window. The signal takes bins 77 ± 3, the band is bins 3 to 256, and harmonics count as distortion. The ideal loop has no noise source, so the seed plays no part here.

| Figure | g = 0 | g = 6e-4 |
|---|---|---|
| SNDR | 79.49 dB | 86.12 dB |
| SNR (in-band harmonics removed) | 86.02 dB | 88.11 dB |
| third harmonic | -80.61 dBc | -90.53 dBc |
| peak of x1 | 0.619 FS (±0.186 V a side) | 0.616 FS (±0.185 V a side) |
| peak of x2 | 0.797 FS (±0.239 V a side) | 0.777 FS (±0.233 V a side) |

Without the resonator the loop has no margin against the 80 dB limit even before kT/C noise, and the resonator buys 6.6 dB. With g = 6e-4 the 256-cycle window residue after 32 discarded cycles is 0.000% FS at -1/2, 0 and +1/2 FS from reset. From 16 random start states (x1 within ±0.6 FS and x2 within ±0.8 FS, seed 1) the median residue is 0.000% FS at all three inputs, and the worst is 0.781% FS (one decision) at -1/2 and 0 FS and 0.000% FS at +1/2 FS.

## Run time

One whole-loop run costs 3.65 s a cycle at tt and 3.74 s at ss_cold on one core, with gear integration, KLU and the step markers (20 cycles: 96.1 s and 88.5 s; 288 cycles: 1073.8 s and 1091.3 s, measured on a shared 8-core machine, so within about ±20%). With trapezoidal integration the same runs cost 2.26 and 2.23 s a cycle, but the comparator latch flipped in P2. Most time points come from the step markers (47%), and the clock generator takes about a quarter of every iteration.

The CI run took 60.5 minutes of wall time and 442 core-minutes on 8 cores. The 6624 loop cycles alone need about 410 core-minutes, against the 150 planned and CI's 200 in all, so a 2-core machine would not finish within CI's 120 minutes. ci_time stands in signoff/pending with these figures. Each loop bench's `minutes` allows for the slowdown when signoff runs the benches side by side (agree and self_test 100, loop_zero 60). The block benches take under a minute each, except int1_step (5 to 8 minutes a corner) and clock_edges (about 40 s).

## Usage

Two commands do all the set-up on a machine with the tools below:

```
make        # the main job: the whole loop on transistors converting +1/2 FS at tt for 288 cycles; prints the bitstream mean
make test   # what CI runs: the project's own tests, the ideal loop, then signoff run on signoff/mudsig.toml
```

`make ideal` runs the ideal loop alone, and `make plot-loop` redraws doc/loop_waveforms.png (x1, x2 and DOUT over six cycles at tt, +1/2 FS, from a 40-cycle transistor run).

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Icarus Verilog, Tcl with tcllib, gnuplot and the sky130A PDK under $PDK_ROOT. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | the levels above them: integrator1, integrator2 and mudsig |
| benches | ngspice testbenches and the Tcl command benches of the whole loop |
| scripts | Tcl measurements, the loop deck writer and the plot |
| model | the real-number SystemVerilog loop and its Icarus bench |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | design review table, design failures and plots |
