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

Every block is on transistors, and the whole loop converts on them inside CI at tt, ss_cold and ff_hot. The layout core is drawn: the first OTA (ota) and the first integrator's switches and capacitors (integrator1_sc) come from Magic Tcl scripts in layout/, pass DRC and LVS, and are simulated from their extracted netlists in every configuration, the whole loop included. The other blocks are simulated from their schematics with estimated wire loads. Every block bench and block run takes IB1, IB2 and VCM from the bias cell at its own corner and supply, and prints them. A real-number SystemVerilog model (model/mudsig_model.sv) takes its parameters from block runs at each corner and gives the SNDR row, and the agreement bench compares it with the transistor loop over the DC rows' own window. The production test logic (rtl/test_logic.sv) passes its Icarus bench and the kit's OpenROAD flow. doc/datasheet.md gives the pins, timing, operating conditions and figures.

On the chip's own bias (0.766 uA at ss_cold) the first integrator first missed int1_settling at ss_cold by slewing through the whole of P2. The starved fold node of OTA1 pushed part of the tail into the other input device, so two clamps from VDD onto the fold nodes, off at rest, now carry that excess (doc/failures.rst). Every row of the specification is met at every corner, and CI's run time (ci_time) is the one open item in signoff/pending.

The first integrator samples on 2 pF and integrates on 8 pF a side, twice the plan's capacitors, because with 1 pF the model gave 79.13 dB at ff_hot (doc/design_review.rst, R17).

## Results

tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C, and ff_hot is 1.98 V and 85 C. "drawn" means that ota and integrator1_sc are simulated from their extracted netlists, "model" the real-number model with the drawn core's block parameters at the same corner. Every figure below comes from the CI run of this design (.ci/run on a clean clone of 35c3574 with an empty HOME, 2026-12-24), which ended SIGNOFF PASS for ota, integrator1_sc and mudsig, except where the run column says otherwise. The run of 7b06a14, which adds the own row sndr_low_supply (81.54 dB at ff, 85 C and 1.62 V), gave the same verdicts.

| Figure | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| SNDR in 1 kHz, -3 dBFS at 300.8 Hz (sndr) | 82.99 dB | 83.85 dB | 81.87 dB | at least 80 dB | model |
| in-band quantization and harmonics, kT/C, OTA1 | 0.205, 0.065, 0.132 nV² | 0.210, 0.045, 0.089 nV² | 0.264, 0.089, 0.182 nV² | OTA1 at most 0.2 nV² (own row) | model, OTA1 an estimate from .noise |
| IB1 from the bias cell | 1.024 uA | 0.766 uA | 1.347 uA | | every block bench |
| OTA1 gain, phase margin, follower margin, CMFB margin (worse phase) | 70.9 dB, 84.7°, 84.8°, 89.9° | 70.7 dB, 84.2°, 90.0°, 91.0° | 70.3 dB, 83.8°, 82.9°, 90.0° | 60 dB, 60°, 45°, 45° | ota1_ac, drawn |
| OTA1 range a side at 1.62 V, 60 dB of gain | | | 0.543 to 1.275 V | at most 0.55 V, at least 1.25 V | ota_swing, drawn (least margin) |
| OTA2 phase margin, CMFB margin | 55.6°, 66.9° | 60.6°, 65.2° | 52.3°, 69.4° | 45°, 45° | ota2_ac, drawn OTA |
| first integrator error, worse of x1 and OTA output (int1_settling) | 0.0020% | 0.0053% | 0.0007% | at most 0.1% | int1_step, drawn |
| a1 and g | 0.2503, 5.91e-4 | 0.2500, 6.25e-4 | 0.2504, 5.52e-4 | g 5e-4 to 8e-4 | int1_step, drawn |
| offset and gain error, first integrator (dc_error) | 0.097 %FS | 0.031 %FS | 0.085 %FS | at most 0.5 %FS | int1_dc, drawn; 0.109 %FS at worst over four mismatch seeds |
| bitstream error at -1/2, 0, +1/2 FS, 256 cycles after 32 | 0, 0, 0 %FS | 0, 0, 0 %FS | 0, 0, 0 %FS | at most 2 %FS | agree, drawn |
| model against transistors, same window (model_agreement) | 0 %FS | 0 %FS | 0 %FS | at most 1.5 %FS | agree, drawn and model |
| decisions shared after reset at -1/2, 0, +1/2 FS | 52, 94, 32 | 32, 102, 68 | 44, 118, 52 | | agree (the first 32 are replayed) |
| supply current at 0 FS (supply_current) | 17.37 uA | 12.85 uA | 24.42 uA | at most 45 uA at tt | agree, drawn |
| mean VREFP current at 0 FS | 1.17 uA | 1.13 uA | 1.25 uA | | agree, drawn |
| wrong decisions in 864 | 0 | 0 | 0 | 0 (own row) | agree, drawn |
| smallest switch-edge separation (own row) | 13.98 ns | 20.44 ns | 10.27 ns | at least 8 ns | clock_edges, schematic |
| bitstream error at 0 FS, mismatch seeds 1 to 4 | 0 %FS in each | | | at most 2 %FS | loop_zero, drawn |
| TEST mode error, worse of ±1/4 FS (self_test) | 0 %FS | | | at most 2 %FS | self_test, drawn |
| in-band 1/f reduction by CDS (stretch) | 20.53 dB | 20.06 dB | 21.05 dB | at least 10 dB | cds_noise, estimate from .noise |

The CI run of 3bf9535, before the lean clock generator and the lighter bench steps, gave the same verdicts. The figures that moved most are the SNDR (83.63, 84.25 and 81.72 dB), model_agreement (0.781 %FS at tt and ss_cold, one decision) and the smallest switch-edge separation (15.13, 28.41 and 9.75 ns).

The model's SNDR at the four crossing corners is 81.54 to 83.28 dB on this revision (doc/crossings.rst). The least, 81.54 dB, is at ff, 85 C and 1.62 V, below ff_hot's 81.87 dB, so that case is the worst corner, and the own row sndr_low_supply holds it in CI. The test logic fails no check, leaves no output unknown after reset, and closes with 1866 ns of setup slack and 0.196 ns of hold slack with no route violation (logic_bench and logic_flow in the same CI run).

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

The CI run of 35c3574 (.ci/run on a clean clone beside ../shared with an empty HOME, under `/usr/bin/time`, nothing else running on the 8-core machine) exited 0 after 32.4 minutes of wall time and 177.4 CPU-minutes (176.2 user, 1.2 system). The earlier quiet runs, before the fold-node clamps, the lean clock generator and the lighter bench steps, took 32.9 to 33.3 minutes and 186.5 to 194.2 CPU-minutes (d8a67d5, cfe1bf8, 00d961e). The run of 3bf9535 (42.6 minutes, 224.0 CPU-minutes) had three other workers' simulations beside it and is not a quiet figure. The run of 7b06a14, which added the own row sndr_low_supply (one more model run), exited 0 after 30.7 minutes and 179.6 CPU-minutes, with the model sweeps running beside it for its first 9 minutes. CI still exceeds 30 minutes and 150 CPU-minutes, and on a 2-core machine the same work would take about 90 minutes, so ci_time stays in signoff/pending.

CPU minutes of each bench in the run of 35c3574, summed over its corners (and over mismatch samples or supply ends), from `tclsh scripts/cpu_sample.tcl PID ROOT TABLE`, which samples /proc four times a second for every process under the clone while .ci/run runs (176.0 CPU-minutes in all against 177.4 from `time`). The last column gives the same sum from the run of 3bf9535, which ran with other work on the machine, so its figures are high by up to a quarter.

| Configuration | Bench | tt | ss_cold | ff_hot | Sum | 3bf9535 |
|---|---|---|---|---|---|---|
| mudsig | agree (three 288-cycle loop runs, model and block runs) | 24.4 | 24.3 | 23.5 | 72.1 | 92.8 |
| mudsig | loop_zero (four mismatch samples, 288 cycles each) | 29.6 | | | 29.6 | 35.7 |
| mudsig | self_test (576 cycles) | 13.8 | | | 13.8 | 14.9 |
| mudsig | int1_dc (with four mismatch samples at tt) | 8.6 | 1.6 | 1.7 | 11.9 | 14.0 |
| integrator1_sc | int1_step | 3.6 | 3.5 | 3.5 | 10.5 | 15.6 |
| mudsig | int1_step | 3.3 | 3.0 | 3.1 | 9.4 | 16.1 |
| mudsig | fault resonator_reversed (model at three corners) | | | | 8.6 | 6.9 |
| mudsig | model | 2.4 | 2.4 | 2.3 | 7.1 | 11.5 |
| mudsig | comparator_offset (30 samples) | 2.3 | | | 2.3 | 2.0 |
| mudsig | ota_swing (both supply ends) | 0.8 | 0.8 | 0.7 | 2.3 | 1.9 |
| mudsig | ota_params | 0.6 | 0.7 | 0.5 | 1.9 | 1.7 |
| mudsig | logic_flow | 1.8 | | | 1.8 | 1.6 |
| mudsig | clock_edges | 0.5 | 0.5 | 0.5 | 1.4 | 1.6 |
| | tests, netlists, layouts, ideal loop | | | | 1.4 | 1.6 |
| | everything else (ota1_ac, ota2_ac, DRC, comparator_decide, bias_start) | | | | 1.7 | 4.9 |

The loop benches take 115.5 of the 176 CPU-minutes. Changes were compared by ratios taken side by side:

- comparator_decide: step markers at each CK rise and a 5 ns largest step took a run from 62 to 89 s down to 2 to 3 s at every corner and supply end, with the same errors, holds and decision times, so its rows now also run at 1.62 V.
- int1_step and int1_dc: a 100 ns largest step took 14% and 5% off their CPU time (tt, one run each with ngspice's rusage), with every figure within 0.0007 % of the earlier runs at three corners.
- The lean clock generator (114 MOS for 134) took the main job at tt from 1.34 to 1.26 s a cycle, 5% less, in runs made with other work on the machine, and its current stayed at 0.81 uA at tt.
- Lighter loop markers took one agree run at tt, +1/2 FS, from 379 to 343 s side by side (130,578 to 111,630 time points), and a clean-clone CI run with them took 33.5 minutes and 189.0 CPU-minutes, but they decided the first decision after reset against the sign of x2 in 10 of 14 runs, so they were not taken (doc/failures.rst).

Costs of one whole-loop run at tt, one core (scratch runs with the decks that scripts/loop.tcl writes, read from ngspice's `rusage`, earlier revisions):

| Deck | s a cycle | Time points a cycle | Note |
|---|---|---|---|
| schematic, gear, KLU | 2.9 | 383 | |
| schematic, gear, KLU, bypass | 2.0 to 2.2 | 383 | the setting the decks use |
| schematic, gear, reltol 2e-3 | 2.5 | 316 | not taken, since it moves x2 by a few tenths of a millivolt |
| schematic, trapezoidal | 2.0 to 2.2 | 300 | not taken: the comparator latch flipped in P2 in earlier runs |
| drawn core, Magic's extraction | 3.2 | 388 | every finger a device |
| drawn core, fingers merged, P1 markers | 1.3 | 459 | what the loop benches simulate now (loop_zero at tt, 288 cycles in 6.3 minutes with other runs on the machine) |

The markers through P1's rise add about 12% of time points. Most time points fall in the 100 ns after each CLK edge, where the phases move one after another. The block benches take under a minute each, except int1_step (about 3.5 minutes a corner drawn, with three transients) and int1_dc (about 2 minutes a run, 7 runs); comparator_decide takes a few seconds a run. The model bench takes about 3 minutes a corner, most of it the block runs. logic_flow takes about 2 minutes on 2 cores.

## Usage

Two commands do all the set-up on a machine with the tools below:

```
make        # the main job: the whole loop at tt converting +1/2 FS for 288 cycles on the drawn core, with its progress and figures against their limits
make test   # what CI runs: the layouts, the project's own tests, the ideal loop, then signoff run on every configuration in signoff/
```

Both commands start with scripts/check_tools.tcl, which stops make with one line naming whatever is missing: PDK_ROOT, the sky130A kit under it, a tool on PATH, or, for `make test`, tcllib and the flow scripts under $FLOW_HOME. `make` needs xschem, Magic, netgen, signoff and ngspice, and `make test` needs all ten tools.

`make` simulates the design as it is signed off. ota and integrator1_sc come from their merged extraction, as signoff/mudsig.toml gives them to the loop benches, and the other cells from their schematics, in the same deck that agree simulates. ngspice writes the transient to build/convert/convert.raw as it runs, and the main job prints the cycles done every 32 cycles. It then prints three figures, each with PASS or FAIL: the bitstream error over cycles 33 to 288 against 2 %FS, the supply current over the same cycles against 45 uA, and the wrong decisions against 0. It exits non-zero on a FAIL and takes about 6 to 7 minutes on one core.

`make ideal` runs the ideal loop alone. `make sweeps` runs the model at ff_hot with 1.62 V over amplitude (-80 to 0 dBFS) and eight tone phases and redraws doc/spectrum.png and doc/sndr_amplitude.png, `make doc/int1_settling.png` redraws the first integrator's settling from int1_step at tt, and `make logic` and `make logic_flow` run the test logic's bench and flow outside signoff. `make plot-loop` redraws doc/loop_waveforms.png (x1, x2 and DOUT over six cycles at tt, +1/2 FS, from a 40-cycle transistor run).

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Tcl with tcllib, gnuplot and the sky130A PDK under $PDK_ROOT. .ci/run installs tcllib, gnuplot and make from apt and checks that the other tools are present, since they are not served as Debian packages. `make crossings` runs the short benches at the crossing corners (doc/crossings.rst), and `make doc/ota_layout.png` or `make doc/integrator1_sc_layout.png` redraws a layout picture. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| layout | Magic Tcl scripts that draw ota and integrator1_sc |
| spice | the levels above them: integrator1, integrator2 and mudsig |
| benches | ngspice testbenches and the Tcl command benches of the whole loop |
| scripts | Tcl measurements, the loop deck writer and the plot |
| model | the real-number SystemVerilog model, the ideal loop and their Icarus benches |
| rtl | the production test logic and its self-checking bench |
| flow | the OpenROAD flow settings and constraints of the test logic |
| sweeps | the configuration of the model's long sweeps, which CI does not run |
| signoff | sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossing corners, which CI does not run |
| tests | the project's own tests, cases and planted faults |
| doc | datasheet, design review table, design failures, layout and crossing notes, plots |
