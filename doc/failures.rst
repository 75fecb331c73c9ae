Design failures
===============

Bias core current four times too high
  The first core resistor (two res_high_po units of L = 17.5 um at W = 0.35 um) gave 4 uA a branch instead of 0.5 uA. The sheet resistance had been taken as about 2 kOhm a square, but the kit gives about 370 Ohm a square at that width. The core resistor is now four units of L = 40 um, and the VCM divider was recomputed.

Cascode bias pulled to ground
  The first cascode-bias diode (W = 0.42 um, L = 20 um) was too weak for its branch and pulled the cascode gate to 0.04 V, which would put the output mirrors in triode. It is now L = 4 um.

No model for a long PMOS
  A start-up pull-up of pfet_01v8 at W = 0.42 um and L = 50 um stops ngspice with "could not find a valid modelname", because no model bin covers it. Six units of L = 20 um are placed in series instead.

Comparator wrong on 1 mV decisions
  The first comparator drove a NAND SR latch straight from the StrongARM outputs, and it made two wrong decisions on ±1 mV at tt. One output fed a three-input NAND and the other a two-input one, so the latch nodes saw unequal, state-dependent loads, and small decisions were skewed. Identical buffer inverters now follow both outputs, ahead of a NOR SR latch, and the bench shows no wrong decision at tt, ss_cold or ff_hot.
