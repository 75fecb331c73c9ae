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

Every block is on transistors, and the whole loop converts on them inside CI at tt, ss_cold and ff_hot. The layout core is drawn: the first OTA (ota) and the first integrator's switches and capacitors (integrator1_sc) come from Magic Tcl scripts in layout/, pass DRC and LVS, and are simulated from their extracted netlists in every configuration, the whole loop included. The other blocks are simulated from their schematics with estimated wire loads. A real-number SystemVerilog model (model/mudsig_model.sv) takes its parameters from block runs at each corner and gives the SNDR row, and the agreement bench compares it with the transistor loop. The production test logic (rtl/test_logic.sv) passes its Icarus bench and the kit's OpenROAD flow. doc/datasheet.md gives the pins, timing, operating conditions and figures. The rows that are not met stand in signoff/pending with their reason, and CI prints that list.

The first integrator now samples on 2 pF and integrates on 8 pF a side, twice the plan's capacitors, because with 1 pF the model gave 79.13 dB at ff_hot (doc/design_review.rst, R17).

## Results

tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C, and ff_hot is 1.98 V and 85 C. "drawn" means that ota and integrator1_sc are simulated from their extracted netlists, "model" the real-number model with the drawn core's block parameters at the same corner. "sim" is `signoff sim signoff/mudsig.toml BENCH --corner X` on this revision, and "int1 run" is `signoff run signoff/integrator1_sc.toml` (SIGNOFF PASS). The datasheet has the same figures with more rows.

| Figure | tt | ss_cold | ff_hot | Limit | Margin | Run |
|---|---|---|---|---|---|---|
| SNDR in 1 kHz, -3 dBFS at 300.8 Hz (sndr) | 82.81 dB | 83.66 dB | 81.35 dB | at least 80 dB | 1.35 dB | model, sim model |
| SNDR over eight tone phases | | | 81.17 to 81.80 dB | | | model, `make sweeps` |
| quantization and harmonics, in band | 0.237 nV² | 0.180 nV² | 0.204 nV² | | | model, noise off, sim model |
| kT/C in band | 0.131 nV² | 0.090 nV² | 0.178 nV² | | | drawn, sim model |
| OTA1 thermal and residual 1/f after CDS (ota1_noise_budget, own row) | 0.133 nV² | 0.090 nV² | 0.184 nV² | at most 0.2 nV² | 0.016 nV² | drawn, estimate from .noise, sim model |
| OTA1 gain fitted at the centre of its output | 69.51 dB | 69.49 dB | 68.35 dB | at least 60 dB (ota1_gain) | 8.35 dB | drawn, sim model |
| first integrator error at P2's end (int1_settling) | 0.00167% | 0.00600% | 0.00100% | at most 0.1% | 0.094% | drawn, int1 run |
| a1 and g | 0.25018, 6.04e-4 | 0.25003, 6.35e-4 | 0.25030, 5.30e-4 | g 5e-4 to 8e-4 | | drawn, int1 run |
| smallest switch-edge separation (own row) | 18.79 ns | 34.27 ns | 12.39 ns | at least 8 ns | 4.39 ns | drawn, int1 run |
| test logic: failures, unknown outputs after reset | 0, 0 | | | 0, 0 | | Icarus around the model, sim logic_bench |
| test logic: setup slack (slow), hold slack (fast), route violations | 1866 ns, 0.196 ns, 0 | | | at least 0, 0, at most 0 | | OpenROAD flow, sim logic_flow |

The whole-loop rows come from the CI run of this design (.ci/run on a clean clone of 4ad5f45 with an empty HOME, 2026-12-23), with the drawn core:

| Figure | tt | ss_cold | ff_hot | Limit | Margin | Run |
|---|---|---|---|---|---|---|
| bitstream error at -1/2, 0, +1/2 FS, cycles 33 to 288 (dc_*, converts_typical) | 0.000, 0.000, 0.000 %FS | 0.000, 0.000, 0.781 %FS | 0.000, 0.000, 0.000 %FS | at most 2 %FS | 1.22 %FS | agree, drawn, CI |
| supply current at 0 FS, counted cycles (supply_current) | 17.20 uA | 12.66 uA | 24.41 uA | at most 45 uA at tt | 27.8 uA | agree, drawn, CI |
| model against transistors, 512 cycles after 32 (model_agreement) | 0.000 %FS | 0.000 %FS | 0.000 %FS | at most 1.5 %FS | 1.5 %FS | agree, drawn and model, CI |
| wrong decisions in 1632 (own row) | 0 | 0 | 0 | 0 | | agree, drawn, CI |
| P2's delay range in the loop runs | 39.0 to 39.7 ns | 73.5 to 74.5 ns | 25.9 to 26.3 ns | | | agree, drawn, CI |
| peaks of x1 and x2, differential | 0.747, 0.380 V | 0.751, 0.382 V | 0.738, 0.406 V | | | agree, drawn, CI (x1's peak is the kick as P1 starts) |
| bitstream error at 0 FS and wrong decisions, mismatch seeds 1 to 4 (dc_zero_mismatch) | 0.000 %FS and 0 in each | | | at most 2 %FS | 2 %FS | loop_zero, drawn, CI |
| TEST mode error, worse of +1/4 and -1/4 FS (self_test) | 0.000 %FS | | | at most 2 %FS | 2 %FS | self_test, drawn, CI |
| offset and gain error, first integrator (dc_error, own row) | 0.099 %FS | 0.048 %FS | 0.096 %FS | at most 0.5 %FS | 0.40 %FS | int1_dc, drawn, CI; 0.127 %FS at worst over four mismatch seeds |
| OTA1 phase margins: integrating, follower, CMFB | 86.0°, 86.7°, 90.4° | 84.7°, 93.1°, 91.5° | 85.6°, 85.2°, 90.4° | 60°, 45°, 45° | 24.7° | ota1_ac, drawn, CI |

With 2 pF the kick as P1 starts takes x1 to 0.375 V a side at ss_cold (0.33 V with 1 pF), still inside the OTA range of 0.41 V below VCM there.

OTA1 keeps 60 dB of gain down to 0.566 V a side at ff_hot with VDD at 1.62 V, against the 0.55 V of the own row ota1_range_low, which stands in signoff/pending (ota_swing, drawn OTA). doc/crossings.rst gives every block at the four crossing corners, with the 1 pF integrator.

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

The CI run of 4ad5f45 (the 2 pF first integrator, with the model and the test logic) took 85.8 minutes of wall time and about 600 CPU-minutes on 8 cores, and ended SIGNOFF PASS for ota and integrator1_sc and SIGNOFF OPEN for mudsig, with 34 of 35 rows met, the only failure (ota1_range_low) on the pending list, and all three planted faults caught. The CI run of the previous revision (1 pF, before the model and the test logic) took 88.9 minutes of wall time and 617 core-minutes on 8 cores, of which signoff/mudsig.toml took 79 minutes. It ended SIGNOFF PASS for ota and integrator1_sc and SIGNOFF OPEN for mudsig, with 27 of 34 rows passed and every failure on the pending list. The one before it took 60.5 minutes and 442 core-minutes. The 6624 loop cycles alone need about 300 core-minutes at 2.0 to 2.7 s a cycle (the slower figure when eight runs share the machine), against the 150 planned and CI's 200 in all, so a 2-core machine would not finish within CI's 120 minutes, and ci_time stays in signoff/pending. Each loop bench's `minutes` allows for the slowdown when signoff runs the benches side by side (agree and self_test 100, loop_zero 60). The block benches take under a minute each, except int1_step (5 to 8 minutes a corner, and about 10 drawn), int1_dc (about 4 minutes a run, 7 runs) and comparator_decide (about 2 minutes a corner). The model bench takes about 2 minutes a corner, most of it the block runs of int_params (about 35 s) and ota_params (about 15 s) and two 66048-cycle Icarus runs; agree makes the same block runs after its transistor runs. logic_bench takes 1 s and logic_flow about 2 minutes on 2 cores.

## Usage

Two commands do all the set-up on a machine with the tools below:

```
make        # the main job: the whole loop on transistors converting +1/2 FS at tt for 288 cycles; prints the bitstream mean
make test   # what CI runs: the layouts, the project's own tests, the ideal loop, then signoff run on every configuration in signoff/
```

`make ideal` runs the ideal loop alone. `make sweeps` runs the model at ff_hot over amplitude (-80 to 0 dBFS) and eight tone phases and redraws doc/spectrum.png and doc/sndr_amplitude.png, `make doc/int1_settling.png` redraws the first integrator's settling from int1_step at tt, and `make logic` and `make logic_flow` run the test logic's bench and flow outside signoff. `make plot-loop` redraws doc/loop_waveforms.png (x1, x2 and DOUT over six cycles at tt, +1/2 FS, from a 40-cycle transistor run).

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
