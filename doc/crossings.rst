Corner crossings
================

The locked corners push every parameter the same way. ss_cold has slow devices, -40 C, 1.62 V and high resistors and capacitors, and ff_hot has fast devices, 85 C, 1.98 V and low passives. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the mixed cases, so we ran each block's shortest bench once at four crossing corners before counting the corners as closed. These runs are not part of CI.

Corners
-------

The kit moves resistors and capacitors together, low or high, so each crossing uses one of those two settings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
     - Reason
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
     - Slow and cold with the passives on the other side. The bias resistor sets the highest current of a slow corner (IB1 1.08 uA against 0.77 uA at ss_cold), so headroom is shortest, and the small capacitors put g near its lower bound.
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 85 C
     - low
     - Fast and hot at the lowest supply, with ff_hot's passives. The OTAs have the least gain and headroom together, and IB1 is highest (1.32 uA).
   * - ff_hot_lowv_highrc
     - ff
     - 1.62 V
     - 85 C
     - high
     - The same as ff_hot_lowv with the largest capacitors and the least bias current, so settling is slowest for a fast, hot, low-supply corner.
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 85 C
     - high
     - Fast devices against high passives at the highest supply. The clock generator is fastest while the loads are largest, so the switch edges come closest.

Slow devices with high passives (ss_cold) and fast devices with low passives at 1.98 V (ff_hot) are the locked corners, and the README gives their figures.

How the runs are made
---------------------

crossings/mudsig.toml includes signoff/mudsig.toml, so it has the same cells, benches, rows and locked limits, and adds the four corners. It lies outside signoff/, so CI does not run it, and ``signoff validate crossings/mudsig.toml`` accepts it.

``make crossings`` runs scripts/crossings.tcl, which calls ``signoff sim crossings/mudsig.toml BENCH --corner C -j 1 --out build/crossings/BENCH/C`` for seven benches at the four corners. Three runs go at a time, each ngspice run on one thread. signoff empties a bench's sim folder when a run starts, so each run gets its own --out folder, and the corners of one bench run one after another. The script writes build/crossings/table.md (every figure printed), figures.csv and rows.csv (every row and plan target with its status). ``tclsh scripts/crossings.tcl --table`` rebuilds them from the saved runs.

``tclsh scripts/crossings.tcl model`` adds the model's sndr at the four corners (about 3 minutes a corner). int1_step takes about 4 minutes a corner, and every other bench under 3 minutes.

Results
-------

Every bench runs on the chip's own bias (IB1, IB2 and VCM from the bias cell at the corner and supply), with the first OTA's cascodes at W 4.5 L 1.5 and the 2 pF first integrator, both drawn and extracted, and the other blocks from their schematics with estimated wire loads (configuration crossings/mudsig.toml). The OTA range and g have no row at the crossings, so the script holds them to the architecture's targets. ota_swing runs at both supply ends, as its rows do, so the two ff, 85 C corners at high passives give the same range (the OTA contains no kit resistor). The model's sndr (``tclsh scripts/crossings.tcl model``) and clock_edges were run again with the lean clock generator, comparator_decide with its step markers and 5 ns largest step at both supply ends (no wrong decision and no move of D on a repeat at 1.62 V or 1.98 V at any crossing), and int1_step, ota1_ac, ota2_ac and ota_swing on the revision with the OTA's fold-node clamps (``make crossings BENCHES="int1_step ota1_ac ota2_ac ota_swing"``), and their rows give those runs. The other benches ran on the earlier revisions of 2026-12-24, before the clamps and before the first integrator's X2 tracks were shielded.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_lowrc
     - ff_hot_lowv
     - ff_hot_lowv_highrc
     - ff_hot_highrc
     - Bench
   * - bias start-up (bias_startup)
     - at most 20 us
     - 11.26 us
     - 10.10 us
     - 10.17 us
     - 8.82 us
     - bias_start
   * - IB1 from the bias cell
     - 0.5 to 2 uA
     - 1.078 uA
     - 1.320 uA
     - 0.948 uA
     - 0.969 uA
     - bias_start, every block bench
   * - OTA1 DC gain (ota1_gain)
     - at least 60 dB
     - 71.4 dB
     - 69.7 dB
     - 68.9 dB
     - 69.4 dB
     - ota1_ac
   * - OTA1 phase margin, integrating (ota1_pm)
     - at least 60°
     - 82.5°
     - 83.2°
     - 84.8°
     - 85.2°
     - ota1_ac
   * - OTA1 phase margin as follower (ota1_follower_pm)
     - at least 45°
     - 89.6°
     - 83.5°
     - 85.2°
     - 84.7°
     - ota1_ac
   * - OTA1 CMFB phase margin, worse phase (ota1_cmfb_pm)
     - at least 45°
     - 91.6°
     - 90.3°
     - 89.8°
     - 89.5°
     - ota1_ac
   * - OTA2 phase margin, worse phase (ota2_pm)
     - at least 45°
     - 58.4°
     - 52.2°
     - 55.7°
     - 56.0°
     - ota2_ac
   * - OTA2 CMFB phase margin, worse phase (ota2_cmfb_pm)
     - at least 45°
     - 70.3°
     - 69.7°
     - 64.5°
     - 64.3°
     - ota2_ac
   * - OTA1 output range a side at 1.62 V (ota1_range_low, ota1_range_high)
     - 0.55 to 1.25 V
     - 0.460 to 1.349 V
     - 0.543 to 1.275 V
     - 0.522 to 1.295 V
     - 0.522 to 1.295 V
     - ota_swing
   * - OTA1 output range a side at 1.98 V
     - 0.55 to 1.25 V
     - 0.218 to 1.601 V
     - 0.293 to 1.535 V
     - 0.273 to 1.553 V
     - 0.273 to 1.553 V
     - ota_swing
   * - OTA2 output range a side at 1.62 V
     - 0.55 to 1.25 V
     - 0.434 to 1.375 V
     - 0.506 to 1.310 V
     - 0.497 to 1.319 V
     - 0.497 to 1.319 V
     - ota_swing
   * - first integrator error, worse of x1 and the OTA output (int1_settling)
     - at most 0.1%
     - 0.0010%
     - 0.0012%
     - 0.0028%
     - 0.0027%
     - int1_step
   * - a1
     - 
     - 0.2500
     - 0.2502
     - 0.2502
     - 0.2502
     - int1_step
   * - g
     - 5e-4 to 8e-4
     - 5.64e-4
     - 5.64e-4
     - 6.26e-4
     - 6.17e-4
     - int1_step
   * - smallest switch-edge separation (clock_edge_separation)
     - at least 8 ns
     - 17.0 ns
     - 13.7 ns
     - 19.1 ns
     - 12.8 ns
     - clock_edges
   * - glitches on RA*, RB*, D2P, D2N (clock_glitches)
     - 0
     - 0
     - 0
     - 0
     - 0
     - clock_edges
   * - P2's delay after CLK's fall
     - 
     - 61.1 ns
     - 42.0 ns
     - 56.7 ns
     - 34.1 ns
     - clock_edges
   * - wrong decisions (comparator_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - comparator_decide
   * - D moving on a repeat (comparator_hold)
     - 0
     - 0
     - 0
     - 0
     - 0
     - comparator_decide
   * - comparator decision, CK to D
     - 
     - 1.96 ns
     - 1.08 ns
     - 1.08 ns
     - 1.00 ns
     - comparator_decide
   * - SNDR, -3 dBFS at 300.8 Hz (sndr)
     - at least 80 dB
     - 83.28 dB
     - 81.54 dB
     - 82.79 dB
     - 82.29 dB
     - model

Every row and target holds at every crossing. On the final revision the least SNDR is 81.54 dB at ff_hot_lowv, below ff_hot's 81.87 dB (CI run of 35c3574), so the worst corner for the sndr row is ff, 85 C and 1.62 V. It differs from ff_hot only in supply, so CI holds it with the own row sndr_low_supply (the model at ff_hot with `at` 1.62 V), and ``make sweeps`` runs there. On the earlier revisions the least crossing SNDR (82.20 dB at ff_hot_highrc) had lain above ff_hot's. The range at ff_hot_lowv is ff_hot's at 1.62 V, which ota1_range_low and ota1_range_high hold in CI. Before the clamps, the first integrator missed int1_settling at the locked ss_cold (2.22% on the bias cell's 0.766 uA) while ss_cold_lowrc gave 0.0057%. With them the least margin at the crossings is 0.0028% at ff_hot_lowv_highrc (doc/failures.rst).

Failures at the crossings
-------------------------

**Comparator decisions at ff, 85 C and 1.62 V.** The first run gave 5 wrong decisions in 10 (comparator_errors) at ff_hot_lowv and ff_hot_lowv_highrc. Every ±1 mV input was decided with the wrong sign, and every ±0.3 V input was right. The comparator was not at fault. The latch regenerates in about 0.75 ns there, and the bench's 0.2 ns transient steps spanned that. With 0.1 ns steps the same deck makes no wrong decision, and the offset bench (0.05 ns steps) finds the trip point within 6 uV of zero at that corner. benches/comparator_decide.sp now uses 0.1 ns steps. The locked corners still give 0 errors with it (tt, ss_cold, ff_hot), and CK to D reads 1.11, 1.96 and 0.99 ns, against 1.36, 2.08 and 0.89 ns with the coarser steps. Each run takes about two minutes instead of one.

**OTA1 output range at ff, 85 C and 1.62 V.** On the ideal 1 uA and with the first cascodes (W 3 L 1), OTA1 reached 0.566 to 1.251 V a side, 17 mV short on the low side, and on the chip's 1.32 uA it reached only 0.583 to 1.235 V. The high side's PMOS cascodes set the limit. They are now W 4.5 L 1.5, with the bias branch's replica following, and the range is 0.543 to 1.275 V there.

Comparator offset under mismatch
--------------------------------

benches/comparator_offset.sp drives the comparator as comparator_decide does (1 kOhm a side at a 0.9 V common mode, CK through 50 Ohm with 2 ns edges, D, DB and DOUT loaded with 10, 5 and 20 fF). Each transient makes one decision on a DC input. It starts from the operating point with CK low, which leaves the latch precharged, and CK rises at 20 ns, with 0.05 ns steps. A binary search over ±0.1 V takes 14 decisions and finds the trip point (the input INP - INN at which D turns) to 6 uV. The inputs are altered in place between decisions, so every decision of a run sees the same mismatch draw. Decisions at 1 mV and 10 mV on either side of the trip point must follow the sign, and the count of wrong ones is printed beside the offset. A decision that does not regenerate, or a trip point outside ±0.1 V, leaves the run without a figure. A first version changed the inputs with alterparam and reset, and waited 200 ns for CK. It gave the same trip points to every printed digit in four samples, four times slower.

The command is ``signoff sim crossings/mudsig.toml comparator_offset --corner C --samples 30 -j 1 --out build/offset/C``, with signoff's fixed seeds (samples 1 to 30), and a sample takes about 8 s. Without mismatch the trip point is 6 uV, one search step from zero, at tt and at ff_hot_lowv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean trip point
     - Sigma
     - Worst magnitude
     - Samples above 10 mV
     - Wrong decisions around the trip point
   * - tt
     - -1.31 mV
     - 8.29 mV
     - 17.73 mV
     - 8 of 30
     - 0
   * - ss_cold
     - -1.43 mV
     - 8.58 mV
     - 17.84 mV
     - 8 of 30
     - 0
   * - ff_hot
     - -1.37 mV
     - 8.43 mV
     - 19.07 mV
     - 8 of 30
     - 0
   * - ff_hot_lowv
     - -1.70 mV
     - 9.09 mV
     - 18.84 mV
     - 9 of 30
     - 0

The spread hardly moves with the corner, so it comes from threshold mismatch in the input pair (W 2 um, L 0.5 um) and in the minimum-length latch devices. A 10 mV limit over 30 samples fails at every corner. In front of a 1-bit quantizer with x2 swinging about ±0.25 V a side, an offset of this size only shifts x2's mean, and the loop benches already judge decisions against an offset of up to 25 mV (scripts/loop.tcl). Halving the sigma to meet 10 mV would take about four times the input pair's area and longer latch devices, at the cost of kickback and regeneration time.

signoff/mudsig.toml holds the offset to 25 mV in every sample at tt (row comparator_offset), and the decisions around the trip point to none wrong (comparator_offset_order). The judge of the loop benches accepts a comparator threshold within the same 25 mV.

Rows kept from the crossings
---------------------------

- comparator_decide now steps at 0.1 ns, which mends the bench fault found at ff_hot_lowv. The comparator rows were not given an ``at`` on the supply, because the fault was in the bench and not in the block.
- ota1_range_low and ota1_range_high hold ota_swing at both supply ends of every locked corner (``at = {vdd = [1.62, 1.98]}``), which covers ff_hot_lowv.
- The crossings with low passives at slow corners and high passives at fast ones cannot be rows of signoff/mudsig.toml, since ``at`` does not move resistors and capacitors. They passed, so they stay in this note.
- The comparator offset rows run at tt with 30 samples, about 4 core-minutes.
