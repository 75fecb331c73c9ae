Design review
=============

The plan was read by three independent reviews before design work, and again after the resonator was added and after the first cut's netlists and benches landed. Each finding below gives its failing case, its severity, the fix taken and the test or run that answers it. A run named here is one of the project's own, and the status column says whether it has been run.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1 SNDR margin
     - equal reference weights in both integrators give 78.4 dB with ideal blocks
     - serious
     - separate reference capacitor in the second integrator, b2 = a1·a2
     - the ideal run gives 79.49 dB with g = 0 (run); the model bench gives 83.18, 83.34 and 81.77 dB at tt, ss_cold and ff_hot on the drawn core and the chip's bias (CI run of 00d961e)
   * - R2 x1 range
     - a1 = 1/2 drives x1 to ±0.40 V a side at -3 dBFS
     - serious
     - a1 = 1/4 (Ci1 = 4 pF), a2 = 1/2, b2 = 1/8
     - the ideal run's state peaks, 0.62 FS and 0.78 FS (run); agree prints the peaks of x1 and x2, at ss_cold 0.38 V a side at P1's kick and 0.17 V, inside the OTA's 0.41 V below and 0.42 V above VCM there (run); ota1_range_low and ota1_range_high hold the OTA range at both supply ends of every corner, met since R19 (0.543 to 1.275 V at ff_hot with 1.62 V, CI run of 00d961e)
   * - R3 CI time
     - one 288-cycle loop run estimated at 13 minutes, CI at 350 to 430 core-minutes
     - serious
     - loop run time measured before benches are added, lean clock generator, 2 ns edges, only measured nodes saved, the agreement decks run side by side
     - the run-time record in the README (run): 2.0 s a cycle at tt with bypass and the drawn core's fingers merged, still over budget and listed as ci_time in the pending list
   * - R4 switch resistance in the OTA loop
     - 100 kOhm in FOL or INT at ss_cold costs about 20 degrees of phase margin
     - moderate
     - FOL and INT switches at most 30 kOhm at ss_cold
     - ota1_ac keeps the real switches and capacitors of the first integrator (run at three corners, phase margin at least 83.5 degrees)
   * - R5 race at the end of P2
     - INT and the reference switches opening on the same edge
     - moderate
     - reference switches on P2DD, order VCM2, then INT and SMP2, then P2DD
     - clock_edges at its pins with the integrators, OTAs and comparator as load, and int1_step's edge separation (run at three corners, at least 10.4 ns)
   * - R6 window residue
     - the 256-cycle mean leaves up to 1.2% FS depending on the start state
     - moderate
     - the agreement bench runs the model with the transistor run's reset and lead-in; offset and gain error together under 0.5% FS
     - the ideal run's residues from reset and from 16 random start states (run); int1_dc measures the first integrator's offset and gain error together at -1/2, 0 and +1/2 FS with decisions that cancel the input, held at 0.5% FS at every corner and over four mismatch seeds by own rows (run with signoff sim: at most 0.103% FS at the corners and 0.178% FS with mismatch)
   * - R7 power-up order
     - references present before VDD forward-bias the VREFP switch wells
     - moderate
     - references ramp with the supply, RSTN released while CLK is high
     - bias_start ramps the references with the supply (run); the loop benches release RSTN in P1
   * - R8 feedback factors
     - OTA2 holds x2 near β = 0.9, stricter than integrating at 0.58
     - moderate
     - OTA2's rows take the worse phase; the model takes gain against swing
     - ota2_ac prints both phases; the model's block runs include a 21-point DC sweep of each OTA's gain against output voltage, fitted as 1/A = c0 + c1 v + c2 v² (run)
   * - R9 loop short of 80 dB with kT/C
     - four 2kT/C events of 1 pF at 85 C take the loop without resonator to 78.1 to 80.3 dB
     - serious
     - resonator path g = 6e-4 from x2 into the first integrator by a T-network of MIM units
     - the ideal run with g = 0 and g = 6e-4 (run); int1_step measures g and its sign; the model's SNDR (not built)
   * - R10 bias start-up judged against its own final value
     - a bias that stays off until 60 us prints about 10 us
     - serious
     - final value from the conducting operating point at static vdd, 0.5 to 2 uA, last entry into 2%
     - bias_start at the three corners and the planted start-up fault (run)
   * - R11 agreement row fails with an accurate model
     - two 256-cycle means one decision apart differ by 0.78% FS, two by 1.56% FS
     - serious
     - agreement over 512 cycles after the same 32, same reset and first decision
     - agree prints diff_pct_fs against the ideal loop until the model exists (run)
   * - R12 CI's CPU budget
     - 24 loop runs at 8 minutes leave 8 of 200 core-minutes
     - moderate
     - the DC rows read the first 288 cycles of the agreement runs, 6624 loop cycles in all
     - the run-time record in the README (run, over budget, see R3)
   * - R13 int1_step blind to the follower phase
     - a reference run that lengthens only P2 shares the unsettled follower
     - moderate
     - reference runs lengthen P1 and P2 separately, a second case ends at x1's peak
     - int1_step at three corners on the schematic and on the drawn integrator (run) and at four crossing corners (run, doc/crossings.rst); a 0.42/20 um FOL switch, tried outside CI, gave a 0.58% error, so the lengthened-P1 reference sees the follower
   * - R14 no margin in the noise budget
     - 0.22 + 0.31 + 0.35 nV² in band leaves 80.1 dB
     - moderate
     - OTA1's thermal and residual 1/f noise under 0.2 nV², g between 5e-4 and 8e-4
     - cds_noise, 20.2 to 20.7 dB of 1/f reduction at the three corners in the CI run, an estimate from .noise; the model bench prints its in-band budget, and OTA1's thermal and residual 1/f noise after CDS is 0.132, 0.089 and 0.182 nV² at tt, ss_cold and ff_hot with the 2 pF first integrator on the chip's bias, held at 0.2 nV² by an own row (CI run of 00d961e); with 1 pF it was 0.246 and 0.347 nV² at tt and ff_hot, see R17
   * - R15 wrong decisions in a loop transient
     - a 20 ns step spans the StrongARM's regeneration and 8 to 10 of 38 decisions disagree with x2
     - serious
     - bench-only step markers around each P2 rise, timed from P2's measured delay
     - every loop bench prints wrong_decisions, held at 0 by own rows (run); trapezoidal steps also flipped the latch in P2, so the decks integrate with gear; on the schematic at ss_cold one decision in 1632 was lost when the SR latch changed state within one 13 ns step with nothing driving it (traced in a rerun that saved the comparator's nodes); the drawn core's agree runs lost none at the three corners; the loop decks now cap the step through P1's rise, where the flip was seen, but the flip has not been reproduced, so the cure is not shown
   * - R16 bottom plates on summing nodes
     - Cs1, Cs2x and Cs2r put the MIM bottom plate on the OTA input side
     - moderate
     - every bottom plate faces the driven side
     - integrator1_sc and integrator2_sc swapped (netlists); int1_step on the drawn integrator with its drawn OTA, a1 0.2501 to 0.2505 and g 5.75e-4 to 6.90e-4 at the three corners, and ota1_ac on the drawn OTA (run)
   * - R17 SNDR short at ff_hot with 1 pF (a change of the plan, reviewed against the requirements and the plan alone)
     - the model with block parameters gave 79.13 dB at ff_hot, with kT/C at 0.36 nV² and OTA1's sampled noise at 0.35 nV² in band; doubling Cs1 and Ci1 raises the first integrator's charge per cycle, and at the plan's upper switch limit of 100 kOhm and 1.5 uA of slew current a full-scale step would take 2.15 us in P2 and 2.03 us in P1 at ss_cold, against 1.9 us, with a third harmonic near -80 dBc
     - serious
     - Cs1 2 pF and Ci1 8 pF a side (250 fF units), resonator shunt 75 fF for g near 6e-4; the switches are kept, since int1_step shows the full-scale step settled to 0.006% at ss_cold; the model's slew rate is measured on the loop's largest travel (0.3 V differential)
     - int1_step on the drawn integrator: 0.00167, 0.00600 and 0.00100% at tt, ss_cold and ff_hot, a1 0.2500 to 0.2503, g 5.30e-4 to 6.35e-4 (int1 run, SIGNOFF PASS); the model at the three corners (run with signoff sim); the whole loop at every corner in the CI run of this revision; g at ff_hot lies 6% above the plan's floor of 5e-4
   * - R18 block benches on an ideal bias
     - ota1_ac, ota2_ac, ota_swing, int1_step, int1_dc and the block runs of ota_params and int_params fed the OTAs from a fixed 1 uA (0.5 uA for OTA2), where the bias cell gives 0.766 uA at ss_cold and 1.320 uA at ff_hot with 1.62 V; on the chip's bias ota1_range_high failed at ff_hot with 1.62 V (1.235 V)
     - serious
     - every block bench and block run instantiates the bias cell from its own supply and references, IB1 and IB2 into the OTAs (or into a replica of the OTA's IBIAS input), VCM from the cell
     - every OTA, integrator and model row rerun at the three corners (run with signoff sim, figures before and after in doc/failures.rst); int1_settling then failed at ss_cold (2.22% drawn) until the OTA's fold-node clamps, see R20
   * - R19 output range set by the PMOS cascodes
     - at ff_hot and 1.62 V the high side's cascode had 0.18 V of Vds, and the range was 0.583 to 1.235 V on the chip's bias
     - serious
     - the review's W 6 L 2 cascodes (attempt 1) met both range rows but took OTA2's holding margin to 40.7 degrees, so the cascodes and their replica are W 4.5 L 1.5 (attempt 2), redrawn
     - ota_swing drawn at both supply ends of every corner: 0.543 to 1.275 V at ff_hot and 1.62 V, the least margin (run with signoff sim); the crossings (doc/crossings.rst); `signoff run signoff/ota.toml` SIGNOFF PASS; ota1_range_low left the pending list
   * - R20 int1_step during the CMFB's recovery
     - from a plain operating point OTA1's output common mode was 1.002 V at the step against 0.910 V in the loop, and the bench read x1 on Ci1, not the OTA output that Cs2x samples
     - serious
     - the step and its reference runs start from the CMFB servo's operating point (common mode 0.909 V entering the step at tt); error_pct is the worse of x1 on Ci1 and the OTA output at VCM2's opening; int1_dc starts from the same point
     - int1_step drawn at the three corners in both configurations gave 2.22% at ss_cold on the chip's 0.766 uA, which four recorded attempts did not mend without breaking the range, gain or noise rows; the device currents then showed the starved fold node pushing a third of the tail into the other input device, and two clamps from VDD onto the fold nodes, off at rest, give 0.0017%, 0.0050% and 0.0012% at tt, ss_cold and ff_hot (signoff run of signoff/integrator1_sc.toml, SIGNOFF PASS) and at most 0.0028% at the crossings; int1_settling left the pending list (doc/failures.rst)
   * - R21 folding sources carry half of OTA1's thermal noise
     - the sources' gm equals the input pair's and the sinks add 0.22 of it
     - serious
     - longer, narrower sources tried; each gain in noise cost range at ff_hot and 1.62 V, so the sources stay at W 8 L 2
     - ota_params at every corner on the chip's bias: 0.182 nV² at ff_hot drawn against the aim of 0.12 and the own row's 0.2 (run with signoff sim; attempts in doc/failures.rst)
   * - R22 kT/C counted twice, states never clip
     - four 2kT/C events a cycle gave 0.178 nV² in band at ff_hot where the circuit has two a side, and x2 reached 4.8 V differential at 0 dBFS
     - moderate
     - the noise events derived from the circuit's phases beside the code (4kT/Cs1 differential); x1 and x2 clip at the OTAs' measured range from a block run of ota_swing at the corner
     - the model's sndr at the three corners and the crossings, the sweep at ff_hot redrawn, the resonator fault still caught (run with signoff sim and make sweeps)
   * - R23 CI's cost
     - 254 core-minutes and 48 minutes on 8 cores, too long for a 2-core machine
     - serious
     - the agreement window of 256 cycles after 32 (agree at 288 cycles, 4320 loop cycles in CI); comparator_decide with markers at each CK rise and a 5 ns largest step; int1_step and int1_dc at a 100 ns largest step; a lean clock generator (114 MOS for 134); the lighter loop markers were tried and not taken (doc/failures.rst)
     - a CPU-minute table for every bench and corner from scripts/cpu_sample.tcl in the README's run-time section, with side-by-side ratios for each change; ci_time stays in the pending list with the measured figures
   * - R24 one decision of margin in the agreement window
     - the bitstreams part within 3 to 78 cycles of reset, before the window opens
     - serious
     - the model replays the transistor run's first 32 decisions and runs free from cycle 33; agree prints the decisions both share and the difference in ones; the replay showed x2 drifting 6.8 mV a cycle against the model at tt, traced to 27.5 fF from FOLB onto X2P in the drawn first integrator, which is now shielded (0.14 fF); the model takes the second integrator's drift as OFFSET2 from a block run of both integrators
     - agree at the three corners with the ones difference 0 at every input (run with signoff sim); the CI run
   * - R25 the noise aim against the range rows
     - 0.12 nV² needs the folding sources at a third of their gm, more overdrive than the PMOS stack has at 1.62 V
     - serious
     - attempt 1 of ota1_range_low was the review's cascode change alone, recorded first; a source change was kept only if both range rows held at ff, 85 C and 1.62 V
     - the noise attempts in doc/failures.rst; ota1_range_high held at every corner and supply end
   * - R26 the worst corner may be a crossing
     - every crossing figure was taken on the ideal bias and the 1 pF integrator
     - serious
     - every block bench of the crossings and the model's sndr rerun on the chip's bias with the redrawn OTA and the 2 pF integrator
     - make crossings (doc/crossings.rst): on the revisions before the clamps the model's SNDR at the crossings (82.20 to 83.37 dB) lay above ff_hot's; with the clamps and the lean clock generator it is 81.54 dB at ff, 85 C and 1.62 V against 81.87 dB at ff_hot, so that case is the worst corner, held by the own row sndr_low_supply and named in the datasheet; every row held at the four crossings
   * - R27 nothing shows which bias a run used
     - int1_step, int1_dc and int_params kept an ideal VCM, and no run printed its bias
     - moderate
     - IB1, IB2 and VCM from the bias cell, printed by every block bench and block run; a run whose operating point did not converge or whose servo sits at a rail fails
     - the printed IB1 of 0.766, 1.024 and 1.347 uA at ss_cold, tt and ff_hot match the bias cell's own bench
   * - R28 lighter time steps validated where the fault never showed
     - comparator_decide's failure was at ff, 85 C and 1.62 V, and the planned lighter markers would be validated on today's clock generator
     - serious
     - comparator_decide's rows run at both supply ends (`at`); the lighter loop markers were compared with the full ones on the lean clock generator at the three corners and not taken, since the first decision after reset went against the sign of x2 in 10 of 14 runs; the main job reads its progress from the raw file that ngspice streams, with the transient in one piece
     - comparator_decide at the three corners and the four crossings at 1.62 and 1.98 V, 0 errors and 0 moves of D (signoff sim and make crossings); agree, loop_zero and self_test with both marker sets, bits compared decision by decision (doc/failures.rst)
   * - Lesser items
     - CMFB margin shown in one phase only; the latch flip in a long step; the datasheet's missing currents
     - lesser
     - ota1_ac prints the CMFB margin in both phases and the row takes the worse; the loop decks cap the step through P1's rise; the datasheet gives the mean reference current from agree
     - ota1_ac at every corner and supply end; agree at tt (reference currents); the latch flip has not been reproduced, so its cure is not shown
   * - R29 clamp supply track beside INP
     - review of the fold-node clamps: the new VDD track ran beside INP across the cell, 3.63 fF from VDD to INP against 0.165 fF to INN, a supply path into one summing node (about -55 dB input-referred)
     - minor
     - the VDD track moved to the top of its channel beside VSS
     - extraction gives no coupling from VDD to either input (signoff run signoff/ota.toml, SIGNOFF PASS); INP to fn stays 3.84 fF against 1.40 fF from INN to fp, an asymmetry of the channel order that predates the clamps (2.60 against 1.39 fF)
   * - R30 clamps at the range ends and corners
     - review of the fold-node clamps: whether a clamp conducts at rest, acts too late at ss_cold, or holds a fold node in a false state
     - no fault
     - none needed
     - clamp leakage at rest at most 27.6 pA (ff_hot, 1.62 V) and 10.5 pA at ff_hot, 1.98 V; int1_step 0.0012% at ff_hot, 1.62 V and 0.0032% at ss_cold, 1.98 V; OTA2's holding margin 52.2° at ff_hot, 1.62 V; the same path for a DC sweep of VDD up and down at ff_hot (runs with signoff sim and own operating points); the whole loop is answered by the CI run
