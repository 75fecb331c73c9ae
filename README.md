# MUDSIG

MUDSIG is a microwatt second-order switched-capacitor delta-sigma modulator on SKY130 for the readout channel of bridge and temperature sensors. It targets 80 dB SNDR in a 1 kHz band from a 1.8 V supply, clocked at 256 kHz with OSR 128 and a 1-bit quantizer. The first integrator uses correlated double sampling (CDS) to cancel the OTA's offset and flicker noise.

```
 INP,INN ─►[ integrator1_sc + ota ]─x1─►[ integrator2_sc + ota ]─x2─►[ comparator ]─► D ──► DOUT
 VREFP,VREFN ─► CDS, TEST groups                                         ▲ CK=P2      │
 CLK,RSTN,TEST,TPOL ─►[ clock_generator ]◄───────────────────────────────┴──── D ◄───┘
 VDD ─►[ bias ]─ IB1 1 uA, IB2 0.5 uA;  VREFP,VREFN ─► VCM 0.9 V
```

## Status

The design is in its first cut. The whole loop is not yet assembled, so `make` stops with a message and no conversion result exists yet. Every row, cell and fault that is not built or not met stands in signoff/pending with its reason, and CI prints that list.

## Results

| Figure | Value | Run |
|---|---|---|
| bias start-up time (bias_startup) | 9.83 us at tt, 11.33 us at ss_cold, 8.77 us at ff_hot | signoff/mudsig.toml, bench bias_start, schematic |
| IB1 output current | 1.025 uA at tt, 0.766 uA at ss_cold, 1.348 uA at ff_hot | same runs |
| bias cell supply current without its outputs | 1.69 uA at tt | same runs |
| clock generator: smallest edge separation at P2's end and P1's end | 17.3 ns at tt, 33.1 ns at ss_cold, 10.6 ns at ff_hot | signoff/mudsig.toml, bench clock_edges, schematic |
| clock generator: non-overlap gap at P1's end, at P2's end | 37.6 and 57.3 ns at tt, 70.2 and 105.6 ns at ss_cold, 23.7 and 36.3 ns at ff_hot | same runs |
| comparator decision time, CK to D | 1.32 ns at tt, 2.01 ns at ss_cold, 0.85 ns at ff_hot | signoff/mudsig.toml, bench comparator_decide, schematic |
| comparator wrong decisions at ±1 mV and ±0.3 V | 0 of 7 at each corner | same runs |

Every edge order at the end of P2 (P2, then INT and SMP2, then P2DD, then P1) and at the end of P1 keeps at least 8 ns at the three corners. The delay d is set by long-channel inverters into MIM loads, so it spreads by about 3:1 over the corners, and the gap leaves the planned 30 to 40 ns window at ss_cold and ff_hot.

The bias cell is a first cut. Its output current moves by -25% and +31% over the corners, because the beta multiplier runs in weak inversion and follows the poly resistor's corner. The planted fault tests/faults/bias_no_startup.patch removes the start-up device, and bias_startup catches it.

## Ideal loop

We ran the loop equations with ideal blocks (a1 = 1/4, a2 = 1/2, b2 = 1/8) in the real-number SystemVerilog model under Icarus (`make ideal`, model/loop_ideal.sv). The tone is -3 dBFS at bin 77 (300.78 Hz) with phase 0, and 512 cycles are discarded before 65536 are analysed with a Hann window. The signal takes bins 77 ± 3, the band is bins 3 to 256, and harmonics count as distortion. The ideal loop has no noise source, so the seed plays no part here.

| Figure | Value |
|---|---|
| SNDR | 80.04 dB |
| SNR (in-band harmonics removed) | 86.65 dB |
| third harmonic | -81.12 dBc |
| peak of x1 | 0.580 FS (±0.174 V a side) |
| peak of x2 | 0.669 FS (±0.201 V a side) |
| 256-cycle residue at -1/2, 0, +1/2 FS | 0.000, 0.000, 0.000 %FS |

The residues are zero because the run starts from reset with both states at zero, so the loop enters its limit cycle at once. The residue from other start states (up to 1.2% FS) has not been run here. The SNDR leaves no margin against the 80 dB limit, and the kT/C noise of the circuit will take about 0.5 dB more.

## Usage

Two commands do all the set-up on a machine with the tools below:

```
make        # the main job: the whole loop converting a DC input at tt (not assembled yet)
make test   # what CI runs: the project's own tests, then signoff run on signoff/mudsig.toml
```

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Tcl with tcllib and the sky130A PDK under $PDK_ROOT. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| benches | ngspice testbenches |
| scripts | Tcl measurements |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | design review table and design failures |
