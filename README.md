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

Every block is on transistors, and the whole loop converts on them inside CI at tt, ss_cold and ff_hot. The layout core is drawn: the first OTA (ota) and the first integrator's switches and capacitors (integrator1_sc) come from Magic Tcl scripts in layout/, pass DRC and LVS, and are simulated from their extracted netlists in every configuration, the whole loop included. The other blocks are simulated from their schematics with estimated wire loads. The rows that are not met or not built stand in signoff/pending with their reason, and CI prints that list.

## Results

tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C, and ff_hot is 1.98 V and 85 C. Each figure names its run and its source. "drawn" means that ota and integrator1_sc are simulated from their extracted netlists, "schematic" that every block is. The margin is the worst corner's distance to the limit.

### Block rows

Runs named "CI" come from the CI run of signoff/mudsig.toml on 2026-12-23 (the revision before the layout core, 60.5 minutes of wall time on 8 cores). The others were made with `signoff sim` or `signoff run` on this revision.

| Figure | tt | ss_cold | ff_hot | Limit | Margin | Run |
|---|---|---|---|---|---|---|
| bias start-up, last entry into 2% of IB1 (bias_startup) | 9.83 us | 11.33 us | 8.77 us | at most 20 us | 8.67 us | bias_start, schematic, CI |
| IB1 at the conducting operating point | 1.025 uA | 0.766 uA | 1.348 uA | 0.5 to 2 uA | 0.27 uA | bias_start, schematic, CI |
| start-up fault (tests/faults/bias_no_startup.patch) | 1000 (no entry) | 1000 (no entry) | 24.15 us | caught above 20 us | | bias_start on the patched copy, CI |
| OTA1 DC gain (ota1_gain, ota1_gain_drawn) | 69.50 dB | 69.41 dB | 68.35 dB | at least 60 dB | 8.35 dB | ota1_ac, drawn ota, `signoff run signoff/ota.toml` |
| OTA1 phase margin, integrating (ota1_pm) | 83.0° | 83.5° | 82.1° | at least 60° | 22.1° | ota1_ac, drawn ota, same run |
| OTA1 phase margin as follower (ota1_follower_pm) | 80.5° | 86.3° | 78.4° | at least 45° | 33.4° | ota1_ac, drawn ota, same run |
| OTA1 CMFB phase margin (ota1_cmfb_pm) | 86.8° | 87.8° | 87.0° | at least 45° | 41.8° | ota1_ac, drawn ota, same run |
| OTA2 phase margin, worse phase (ota2_pm) | 60.7° | 64.8° | 59.1° | at least 45° | 14.1° | ota2_ac, drawn ota, `signoff sim` |
| OTA2 CMFB phase margin, worse phase (ota2_cmfb_pm) | 67.6° | 66.0° | 70.1° | at least 45° | 21.0° | ota2_ac, drawn ota, `signoff sim` |
| OTA1 lowest output a side with 60 dB, VDD 1.62 V and 1.98 V (ota1_range_low) | 0.528, 0.253 V | 0.491, 0.219 V | 0.566, 0.289 V | at most 0.55 V | -0.016 V (missed at ff_hot, 1.62 V) | ota_swing, drawn ota, `signoff sim` |
| OTA1 highest output a side, VDD 1.62 V and 1.98 V (ota1_range_high) | 1.285, 1.569 V | 1.318, 1.600 V | 1.251, 1.538 V | at least 1.25 V | 0.001 V | ota_swing, drawn ota, `signoff sim` |
| first integrator error at P2's end (int1_settling, int1_settling_drawn) | 0.00067% | 0.00120% | 0.00057% | at most 0.1% | 0.0988% | int1_step, drawn ota and integrator1_sc, `signoff run signoff/integrator1_sc.toml` |
| a1 and g as measured | 0.2503, 6.77e-4 | 0.2501, 6.90e-4 | 0.2505, 5.75e-4 | g within 5e-4 to 8e-4 | | int1_step, same run |
| offset and gain error at +1/2, 0, -1/2 FS (dc_error) | -0.136, -0.081, -0.169 %FS | -0.131, -0.045, -0.059 %FS | -0.236, -0.104, -0.172 %FS | at most 0.5 %FS | 0.26 %FS | int1_dc, drawn, CI of this revision (schematic: at most 0.103 %FS) |
| the same, worst of four mismatch seeds (dc_error_mismatch) | 0.184 %FS | | | at most 0.5 %FS | 0.32 %FS | int1_dc, drawn, CI of this revision |
| 1/f reduction by CDS, estimate from .noise (cds_flicker, stretch) | 20.51 dB | 20.25 dB | 20.88 dB | at least 10 dB | 10.25 dB | cds_noise, drawn ota, `signoff sim` |
| smallest switch-edge separation (own row) | 15.3 ns | 27.1 ns | 10.1 ns | at least 8 ns | 2.1 ns | clock_edges, schematic, CI |
| glitches on RA*, RB*, D2P, D2N (own row) | 0 | 0 | 0 | 0 | | clock_edges, schematic, CI |
| P2's delay after CLK's fall | 39.4 ns | 72.7 ns | 24.7 ns | | | clock_edges, schematic, CI |
| comparator wrong decisions in 10, D moving on a repeat (own rows) | 0, 0 | 0, 0 | 0, 0 | 0 | | comparator_decide at 0.1 ns steps, schematic, crossings run |
| comparator decision, CK to D | 1.11 ns | 1.96 ns | 0.99 ns | | | comparator_decide, schematic, crossings run |
| comparator offset, worst of 30 mismatch seeds (own row) | 17.73 mV | 17.84 mV | 19.07 mV | at most 25 mV (tt in CI) | 5.93 mV | comparator_offset, schematic, `signoff sim` |

The drawn integrator adds a systematic offset of about -0.5 mV (0.08% FS) that the schematic does not have, which int1_step also shows as -0.4 mV of x1 change a cycle. The summing nodes carry 139 fF (AIP) and 145 fF (AIN) of extracted wiring, and that imbalance is the likely cause. The layout is described in doc/layout.rst, and doc/crossings.rst gives every block at the four crossing corners (all rows held there except the OTA1 range at ff, 85 C and 1.62 V).

### Whole loop

These figures come from `signoff sim signoff/mudsig.toml agree --corner X` on this revision, with the drawn core (38 minutes of wall time for the three corners side by side on 8 cores), except loop_zero and self_test, which come from the CI run of this revision.

| Figure | tt | ss_cold | ff_hot | Limit | Margin | Run |
|---|---|---|---|---|---|---|
| bitstream error at -1/2, 0, +1/2 FS, cycles 33 to 288 (dc_*, converts_typical) | 0.000, 0.000, 0.781 %FS | 0.000, 0.000, 0.000 %FS | 0.000, 0.000, 0.000 %FS | at most 2 %FS | 1.22 %FS | agree, drawn |
| supply current at 0 FS, counted cycles (supply_current) | 17.16 uA | 12.62 uA | 24.35 uA | at most 45 uA at tt | 27.8 uA | agree, drawn |
| difference from the ideal loop, 512 cycles after 32 (model_agreement, against the ideal loop until the model exists) | 0.000 %FS | 0.000 %FS | 0.000 %FS | at most 1.5 %FS | 1.5 %FS | agree, drawn, and the ideal model |
| wrong decisions in 1632 (own row) | 0 | 0 | 0 | 0 | | agree, drawn |
| P2's delay range in the loop runs | 38.8 to 39.5 ns | 73.2 to 74.1 ns | 25.6 to 26.2 ns | | | agree, drawn |
| peaks of x1 and x2, differential | 0.661, 0.362 V | 0.667, 0.349 V | 0.639, 0.364 V | | | agree, drawn (x1's peak is the kick as P1 starts) |
| bitstream error at 0 FS, mismatch seeds 1 to 4 (dc_zero_mismatch), wrong decisions | 0.000 %FS and 0 in each | | | at most 2 %FS | 2 %FS | loop_zero, drawn, CI of this revision |
| TEST mode error, worse of +1/4 and -1/4 FS (self_test) | 0.781 %FS | | | at most 2 %FS | 1.22 %FS | self_test, drawn, CI of this revision |

The x2 peak at ss_cold, 0.349 V differential (0.17 V a side), and the x1 peak, 0.33 V a side at the kick as P1 starts, stay inside the OTA range of 0.41 V a side below VCM and 0.42 V above it at ss_cold. On the schematic, agree at ss_cold lost one decision in 1632 in both of its runs, when the comparator's SR latch changed state within one long time step while nothing drove it (doc/failures.rst). The drawn core's runs lost none at any corner, but the cause has not been removed.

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

Costs of one whole-loop run at tt, +1/2 FS, 19 cycles of which 7 are reset and lead-in, one core on a quiet 8-core machine (scratch runs with the decks that scripts/loop.tcl writes, read from ngspice's `rusage`):

| Deck | s a cycle | Time points a cycle | Note |
|---|---|---|---|
| schematic, gear, KLU | 2.9 | 383 | the previous revision's setting, 3.65 s a cycle in the loaded CI run |
| schematic, gear, KLU, bypass | 2.0 to 2.2 | 383 | this revision's setting: 30% less load time, the same decisions |
| schematic, gear, reltol 2e-3 | 2.5 | 316 | not taken, since it moves x2 by a few tenths of a millivolt |
| schematic, trapezoidal | 2.0 to 2.2 | 300 | not taken: the comparator latch flipped in P2 in earlier runs |
| drawn core, Magic's extraction | 3.2 | 388 | every finger a device: 84 MOS in each OTA instead of 31 |
| drawn core, fingers merged | 2.0 | 389 | what the loop benches simulate (scripts/merge_fingers.tcl) |

Most time points fall in the 100 ns after CLK's fall, where P1, IN1, P2, INT, SMP2 and the reference switches move one after another and the step markers add 32 points. The load of the device models takes two thirds of the time.

The CI run of this revision (.ci/run on a clean clone with an empty HOME, 2026-12-23) took 88.9 minutes of wall time and 617 core-minutes on 8 cores, of which signoff/mudsig.toml took 79 minutes. It ended SIGNOFF PASS for ota and integrator1_sc and SIGNOFF OPEN for mudsig, with 27 of 34 rows passed and every failure on the pending list. The CI run of the previous revision took 60.5 minutes and 442 core-minutes. The 6624 loop cycles alone need about 300 core-minutes at 2.0 to 2.7 s a cycle (the slower figure when eight runs share the machine), against the 150 planned and CI's 200 in all, so a 2-core machine would not finish within CI's 120 minutes, and ci_time stays in signoff/pending. Each loop bench's `minutes` allows for the slowdown when signoff runs the benches side by side (agree and self_test 100, loop_zero 60). The block benches take under a minute each, except int1_step (5 to 8 minutes a corner, and about 10 drawn), int1_dc (about 4 minutes a run, 7 runs) and comparator_decide (about 2 minutes a corner).

## Usage

Two commands do all the set-up on a machine with the tools below:

```
make        # the main job: the whole loop on transistors converting +1/2 FS at tt for 288 cycles; prints the bitstream mean
make test   # what CI runs: the layouts, the project's own tests, the ideal loop, then signoff run on every configuration in signoff/
```

`make ideal` runs the ideal loop alone, and `make plot-loop` redraws doc/loop_waveforms.png (x1, x2 and DOUT over six cycles at tt, +1/2 FS, from a 40-cycle transistor run).

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Tcl with tcllib, gnuplot and the sky130A PDK under $PDK_ROOT. `make crossings` runs the short benches at the crossing corners (doc/crossings.rst), and `make doc/ota_layout.png` or `make doc/integrator1_sc_layout.png` redraws a layout picture. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| layout | Magic Tcl scripts that draw ota and integrator1_sc |
| spice | the levels above them: integrator1, integrator2 and mudsig |
| benches | ngspice testbenches and the Tcl command benches of the whole loop |
| scripts | Tcl measurements, the loop deck writer and the plot |
| model | the real-number SystemVerilog loop and its Icarus bench |
| signoff | sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossing corners, which CI does not run |
| tests | the project's own tests, cases and planted faults |
| doc | design review table, design failures, layout and crossing notes, plots |
