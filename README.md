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

@RESULTS@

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

@RUNTIME@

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
