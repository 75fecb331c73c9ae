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

Start-up bench judged against its own final value
  bias_start took IB1's final value from the end of its own run, so a bias that stayed off until the run ended would have printed the ramp time and passed. The final value now comes from the operating point at static vdd, which must lie between 0.5 and 2 uA, and the figure is the last entry of IB1 into 2% of it. A first try placed a .nodeset on the core to force the conducting point, but ngspice also applied it as the initial state of the uic transient, so the start-up fault started anyway. The bench now relies on the operating point alone, and a point outside the band prints 1000.

Edge bench loads and decisions
  The first clock_edges timed internal nodes at a fixed 0.9 V into 50 fF loads. Rebuilt with the whole modulator as load, it showed D moving at P2's end, because the transient steps spanned the comparator's regeneration and the decisions went wrong. The bench now drives D itself, 2 ns after P2's rise as measured by a first short run, and keeps the integrators, OTAs and comparator as gate loads.

Draft OTA did not simulate
  The tail and sinks of the draft OTA fell into model bins with a negative Dsub or Pclm, and ngspice stopped at the parameter check. Every mirror device is now a repeated unit of a size that loads at tt, ss and ff.

OTA gain 64 dB on the first cut
  The 0.5 um cascodes had too little output resistance. Both cascodes are now L = 1 um, which gives 70 dB.

OTA output range short at ss_cold
  With PMOS sources of W/L 7 and narrow cascodes, the gain fell below 60 dB above 1.19 to 1.22 V. The sources are now W/L 28 with 12 cascode units and a shorter vbpc diode, and the range at ss_cold is 0.49 to 1.32 V.

False operating point in ota2_ac at ff_hot
  The bench's CMFB servo drove the CMFB node below ground, which opened the off refresh switch towards IBIAS. IBIAS fell to -40 mV and the OTA sat unbiased with 29 dB of gain. The servo is clamped within the rails.

OTA2 common-mode margin while holding
  With 0.15 pF sense capacitors, their feedthrough was a large part of the light holding load, and the margin was 52 degrees. The sense capacitors are now 0.1 pF, which gives 58 to 61 degrees.

OTA sinks out of saturation at ff_hot
  Narrow, long NMOS sink units, chosen for lower noise, pushed the gain at ff_hot down to 65.9 dB. A longer cascode bias diode (L 4 um) raises the cascode gate.

Resonator coefficient read low
  With x1 read at the OTA output at P2's fall, g came out about 15% low. The x2 switch opens with P2 and its charge reaches Ci1 before INT opens. int1_step now reads x1 on Ci1 20 ns after INT opens.

Settling figure blurred by default tolerances
  At reltol 1e-3 and chgtol 1e-14 the floating summing nodes drifted by about 0.3 mV during P2, which is the size of the 0.1% error being measured. int1_step sets reltol = 1e-4 and chgtol = 1e-18.

Resonator coefficient biased by offset drift after reset
  With x2 at +0.5 V and then -0.5 V, g read 5.35e-4, because x1's offset per cycle was still falling as the CMFB settled. Four cycles with x2 at +, -, -, + cancel a linear drift and give 5.92e-4.

Comparator latch flipped in the hold part of P2
  With trapezoidal integration, the StrongARM and its SR latch flipped within one time step hundreds of ns after a correct decision, with x2 steady at 12 to 59 mV, and the nodes rang from point to point afterwards. Shorter largest steps only thinned the flips out (2 in 3234 decisions at 50 ns, 1 in 576 at 20 ns). The loop decks now integrate with gear, which gave no flip in 726 decisions for 45% more iterations.

P2 delay read from an unmarked run
  Without breakpoints the steps across P2's edge were several ns long, and the delay scattered by 4 ns from cycle to cycle. The delay run now puts breakpoints 0.25 ns apart from 15 to 105 ns after CLK's fall, and its last two delays must agree within 0.25 ns.

Comparator offset counted as wrong decisions
  At mismatch seeds 1 and 3, decisions on x2 of +5 to +13 mV went the other way because of comparator offsets of 7.9 and 12.8 mV, not because of the simulator. Decisions are now judged against the best-fitting threshold within ±25 mV, which each loop bench prints as comparator_offset_mv.

First decision after reset not fixed
  At the first P2 after RSTN rises, x2 is only about ±35 uV and its sign follows the input, so the first decision is 0 at -1/2 and 0 FS and 1 at +1/2 FS at tt. agree starts the ideal loop with each run's own first decision.

Wrong decisions judged against the middle of a wide band
  In a 12-cycle run at tt, decisions at x2 = -2.6 mV (one) and -2.4 mV (zero) left a band of equally good thresholds from -2.4 to +25 mV, and its middle, 12.6 mV, made the first decision count as wrong. Wrong decisions are now counted at the threshold within ±25 mV that leaves the fewest, the one nearest zero among equals.

Comparator output flipped at P1's rise at ss_cold
  In agree at ss_cold, 0 FS, cycle 263, the comparator decided 0 correctly on x2 = -76 mV, and D and DOUT then went high about 108 ns after CLK rose, as P1 rose, while the StrongARM was precharging. The flipped D drove the second integrator's reference in P1 and was read as the decision. A rerun of the same deck that saved the comparator's nodes showed the SR latch (a and b) changing state within one 13 ns step, 85 ns after P2 fell, while q and qb were both precharged high and nothing drove the latch. We take it for a Newton solution landing on the latch's other state during a long step. It is not mended. With the drawn core the same bench lost no decision at any corner, because the trajectories differ, so loop_decisions passes, but the flip can come back on any run.

Layout dummies counted as devices
  OTA dummies with the gate on a different net from their shorted diffusion (gate on IBIAS over VSS, or on VSS over the tail) were counted by LVS as devices. Each dummy's gate is now tied to its own diffusion net.

MIM plates too close
  The active area of a MIM sits 0.2 um inside its generator's bottom plate, so plates 0.4 um apart broke capm.11 (1.34 um to unrelated metal 3). The OTA's plates are now 1.2 um apart.

Via3 enclosure at narrow track ends
  Narrowing the OTA's tracks to 0.34 um broke via3.5 (0.09 um of metal 3 on two adjacent edges) at track ends. The metal-3 pads are now 0.52 um along the track.

Source reached only through the well
  XMPB2's source reached VDD only through the n-well, which LVS refuses. It is now strapped on metal to a VDD track.

Stale GDS after a script error
  A Tcl error in a layout script left the previous GDS in place, and signoff judged it. The make rule now deletes the target first.

Resonator coupling in the first floorplan
  With the RMP track running about 100 um beside RMN and RXN, which carry the opposite signal, g fell to 4.25e-4 at tt extracted, below 5e-4. The resonator switches now sit under their capacitors with a VSS track between RMP and RMN, which gives 6.8e-4.

Integer division in the layout script
  A width written as 1 and divided by 2 gave 0 in Tcl, so a body contact landed on a gate contact. Dimensions are divided by 2.0.

Metal-1 jogs shorting the switches
  Source and drain jogs reached past the strip centres and shorted every switch of the first integrator. Each jog now ends at its strip's centre.

Comparator bench too coarse at ff, 85 C, 1.62 V
  With 0.2 ns steps comparator_decide decided every ±1 mV input wrongly there, because the latch regenerates in about 0.75 ns. It now steps at 0.1 ns, and every decision is right at every corner and crossing.

Offset search lost between plots
  The first offset deck kept its search values in each transient's own plot, and ngspice read `>` in `let` as an output redirect. The deck keeps the search in the const plot and compares with `gt`.

Drawn OTA slowed the whole loop by 60%
  Magic extracts each finger as its own device, 84 MOS in each OTA against 31 in the schematic, and the loop took 3.2 s a cycle instead of 2.0. The loop benches now simulate the extraction with each device's fingers merged into one instance with mult and m, which gave the same OTA figures to 0.01 degree and 2.0 s a cycle.

SNDR missed at ff_hot with a 1 pF sampling capacitor
  The first model run with block parameters gave 80.08 dB at tt, 82.12 dB at ss_cold and 79.13 dB at ff_hot, against 80 dB. At ff_hot kT/C took 0.36 nV² in band (Cs1 extracted at 0.86 pF) and OTA1's sampled thermal noise 0.35 nV², on top of 0.25 nV² of quantization noise. Cs1 and Ci1 are now 2 pF and 8 pF a side (250 fF units), and the resonator shunt is 75 fF so that g stays near 6e-4. On the schematic the model then gave 82.26 dB at tt and 81.70 dB at ff_hot.

int1_step's g inflated by the CMFB's recovery
  A plain operating point leaves OTA1's switched-capacitor CMFB node at 0.05 V and both outputs near 1.75 V, and the CMFB needs about ten cycles to recover. int1_step reads g in cycles 3 to 6, inside that recovery, so its g at tt and ss_cold (6.77e-4 and 6.90e-4) is about 9% and 6% above int_params' 6.14e-4 and 6.50e-4. int_params first finds the CMFB node's level in an operating-point run with a servo through 1 TH, and starts its transient from it. int1_step has not been changed, and its g is not held by any row.

First integrator blurred at default tolerances
  With ngspice's default tolerances x1 was off by up to 1 mV against a chgtol = 1e-18 run. int_params runs with reltol = 1e-4 and trtol = 1, which agreed within 0.1% in g at half the cost.

Inductors of 1 TH in a transient
  The DC feedback and servo inductors that serve the AC and noise decks threw OTA1's output to 2.27 V in the first transient step, and OTA2's slew run stopped with "timestep too small". The slew decks use 1 GOhm instead, which is open for a 4 us run.

Sweep figures lost in the log
  ngspice's gmin-stepping notes on stderr landed in the middle of stdout lines when both went to one log, so points of the gain sweep were lost. The OTA runs write stdout and stderr to separate files and check both.

Slew rate from the tail current
  The tail current over the load overstates OTA1's slew rate about threefold, because the folded branch carries only about 1 uA a side. ota_params measures the slew rate in a closed-loop transient.

Hold slack too thin at the fast corner
  The test logic first closed hold at 0.09 ns at the fast corner with 0.25 ns of clock uncertainty. HOLD_SLACK_MARGIN is now 0.2 ns, and hold closes at 0.21 ns.

Enum in a conditional in Icarus
  Icarus rejected `state <= tpol ? DISCARD : DONE`, since an enum in a conditional needs a cast. The logic uses if and else.

Capacitor arrays on the channel's top track
  With the 10.97 um unit, the 6 um offset from the channel to the first dummy row left 1.07 um between the MIM bottom plates and the AIP track, and DRC found 20 capm.2b_a and 21 capm.11 errors. The array base now sits half the unit width plus 2.15 um above the channel.

AIN carrying more wiring than AIP
  VCM runs the full width beside AIN, while AIP has only the more distant dummy ring above it, so AIN carried 8 fF more. The AIN track now lies 0.4 um further from VCM, the two nodes differ by 0.3 fF, and the offset at tt fell from -0.41 mV to -0.22 mV.

OTA1 slew deck too large for 2 pF
  ota_params turned Cs1 over between references widened to 1.5 and 0.3 V, a 0.6 V differential step. With 2 pF in Cs1 that step did not finish within P2 at ss_cold, and the bench stopped on its own check. The deck now uses the normal references, a 0.3 V step, the loop's largest travel.

Block benches on an ideal bias
  Every block bench and block run fed its OTAs from an ideal 1 uA (0.5 uA for OTA2) and an ideal 0.9 V VCM, where the bias cell gives IB1 of 0.766 uA at ss_cold, 1.024 uA at tt, 1.347 uA at ff_hot and 1.320 uA at ff_hot with 1.62 V. On the chip's bias the old OTA's range at ff_hot and 1.62 V went from 0.566 to 1.251 V to 0.583 to 1.235 V (ota_swing, schematic), so ota1_range_high, met on the ideal bias, failed as well. Every bench and block run now instantiates the bias cell from its own supply and references, takes VCM from it and prints IB1, IB2 and VCM. The model's block runs moved little at tt, while at ss_cold OTA1's bandwidth fell from 3.01 to 2.39 MHz and its slew rate from 0.64 to 0.49 V/us, and at ff_hot they rose to 3.79 MHz and 1.13 V/us (ota_params inside the model bench).

Output range set by the PMOS cascodes
  With the cascodes MPC1 and MPC2 at W 3 L 1, the high side's cascode had 0.18 V of Vds and a gm/gds of 12 at the range's end at ff_hot and 1.62 V, and one differential swing sets both range figures. The review's change, W 6 L 2 for the cascodes and their replica (attempt 1), gave 0.526 to 1.292 V there, but the fourfold gate area on the folding nodes lowered the second pole and took OTA2's holding margin to 40.7 degrees at ff_hot and 1.62 V. W 5.25 L 1.75 gave 44.9 degrees. W 4.5 L 1.5 (attempt 2) gives 0.543 to 1.275 V at ff_hot and 1.62 V and keeps OTA2's margin at 52.7 degrees drawn. The replica cascode XMPB1C follows the cascodes, since with the old replica the folding sources' drain sat about 33 mV from the bias branch's.

CMFB loop read through the differential injection
  On the drawn OTA the follower-phase CMFB loop read about +10 dB from 1 to 100 MHz, a false instability, because the 1 A differential injections of the same AC run reached the common-mode loop through the shared input source and the references, and the drawn OTA's unequal parasitics turned them into common mode. The CMFB loops now have an AC run of their own in ota1_ac and ota2_ac. A current kick into the closed follower CMFB (drawn, tt) recovered in about 0.3 us.

Failed operating point taken as good
  With every convergence aid off, ngspice fell back to a 10 us transient operating point, which is not a DC solution with the 1 TH feedback paths, and ota_swing printed 0.338 V for the lower range end instead of 0.492 V at tt and 1.62 V. The OTA benches switch the transient fallback off (optran), and a failed operating point prints no figure.

Cascode straps crossing after the redraw
  The 1.79 um finger pitch of the wider cascodes moved source columns of XMPC2 under drains of the other side, and one drop sat 0.26 um from the other net's. The layout script's own overlap check caught it, while Magic's DRC read 0. Two columns are now strapped on metal 2 instead.

OTA1 noise aim missed
  We aimed at 0.12 nV² of OTA1 noise in band at ff_hot by moving the folding sources toward strong inversion. At W 6 L 3 the noise fell 1% for 5 mV of range. At W 4 L 4 it fell to 0.170 nV², but the range at ff_hot and 1.62 V shrank to 0.566 to 1.249 V and both range rows failed. At W 2 L 4 the gain fell to 63.6 dB. The sources stay at W 8 L 2, which gives 0.178 nV² on the schematic and 0.182 nV² drawn. The sinks can only change with every IBIAS unit of the OTA, and they carry about a tenth of the excess noise. The sampled thermal noise does not depend on gm, so only a lower excess factor helps, and at 1.62 V the PMOS stack has no headroom for it.

Servo outside the rails in the integrator block run
  With VCM from the bias cell, int_params' operating point at ff_hot converged to a false state, with the IBIAS pin at -0.63 V and the CMFB node at -0.77 V. g moved by 8%, the offset grew 3.4 times and the model read 81.47 dB. That servo was not held within the rails as the OTA runs' servos were. Every servo is now held within the rails, and a block run fails when its IBIAS pin leaves them or its servo sits at a rail.

Model clipping and kT/C
  int_params counted four 2kT/C events a cycle, while the circuit has two a side, at the end of P1 and at the end of P2, since the follower's sampled noise is OTA1's own and already in its row. The count is now 4kT/Cs1 differential, which halves kT/C in band (0.178 to 0.089 nV² at ff_hot). The model's states never clipped and x2 reached 4.8 V differential at 0 dBFS. x1 and x2 are now held within twice the smaller distance from VCM to either end of the OTA's measured range. The top of the sweep falls from 52.69 to 49.50 dB at 0 dBFS.

Comparator output flipped at P1's rise, step capped
  The latch flip at P1's rise noted above came in a 13 ns gear step. The loop decks now measure P1's delay after CLK's rise in the delay run and put breakpoints 2 ns apart from 6 ns before P1's rise to 8 ns after it and 4 ns apart to 22 ns after it, where P1D lets D drive the reference switches. Each loop bench fails when a P1 rise falls outside them. This costs about 12% more time points (459 a cycle at tt against 409). It caps the step where the flip was seen, but a flip is numerical and we have no case that reproduces it, so the cure is not shown.

Crossings table lost for long logs and supply runs
  The crossings script reused a global array's name for a file handle and stopped once a bench printed more figures than signoff's summary line holds, and it did not read the lines of a bench whose rows run at two supplies. The handle has its own name, and a figure from such a line is named with its supply.

Model parted from the transistors after the replayed lead-in
  With the model replaying the transistor run's first 32 decisions, x1 agreed within 1 mV at the end of every P2, but x2 drifted apart by +6 mV a cycle at all three DC inputs, 0.19 to 0.21 V after 32 cycles, and the model parted at the first free decision. The drawn first integrator couples 27.5 fF from FOLB onto X2P against 1.3 fF onto X2N, and FOLB swings the full supply at both ends of P1, so each cycle leaves a one-sided charge on Ci2 (6.8 mV at tt, 0.9 mV at ss_cold and 11.5 mV at ff_hot in a block run of both integrators; 0.09 mV with every cell from its schematic, and -0.03 mV with that coupling set to X2N's). In the closed loop the drift is shaped like the second integrator's offset and the DC rows do not see it. The layout now runs VSS shields on both sides of the X2P and X2N tracks and carries X2P on to X2N's end, so FOLB couples 0.14 fF onto X2P and 0.005 fF onto X2N, the two outputs carry 77.5 and 78.0 fF of wiring, and the drift reads 0.001, 0.08 and -0.09 mV a cycle at tt, ss_cold and ff_hot. The model keeps the term as OFFSET2, measured by the block run of both integrators, so a coupling of this kind shows in the agreement bench.

Second-integrator run without the first integrator
  A first run for the second integrator's offset drove x1 from bench sources and read x2 at P2's rise. It gave a2 of about 0.46, b2 of about 0.115 and no offset, because the drawn first integrator, whose wiring carries the coupling, was missing, and because x2 at P2's rise still carries the kick. The run now includes both integrators and reads x2 in the middle of P2.

First integrator unsettled at ss_cold on the chip's bias
  On the ideal 1 uA, int1_step gave 0.006% at ss_cold. With IB1 from the bias cell (0.766 uA) and the OTA output read at VCM2's opening, it gave 2.22% drawn and 0.28% on the schematic for the step that ends at x1's peak, against 0.1%. At P2's start the summing nodes jump about 0.74 V differential and throw the output the wrong way, to about -0.57 V, and OTA1 then slewed at about 0.47 V/us through the whole phase. We tried four changes on the schematic at ss_cold, and each broke another row. With IB1's mirror raised by half (1.14 uA at ss_cold), the error fell to 0.001%, but at ff_hot and 1.62 V IB1 reached 1.97 uA and the range shrank to 0.577 to 1.242 V. With the tail at 4 IB, the error fell to 0.0067%, but the sinks could not carry the larger folded current, so the output common mode sat 57 mV high, the gain fell to 62.9 dB and the range to 0.691 to 1.222 V, and the noise rose to 0.208 nV². With the tail at 3.5 IB, the error fell to 0.0058%, but ota_swing found no output level with 60 dB of gain at ff_hot and 1.62 V. With the tail at 4 IB and three sink units, the gain was 64.9 dB, the range 0.576 to 1.244 V and the noise 0.224 nV².

  A flatter bias was looked at before a fifth change. Operating points of the bias cell put its spread at 1.37 from -40 to 85 C at tt and 1.29 from ss with high resistors to ff with low ones, and the kit's res_iso_pw, whose slope would cancel the temperature term, spreads ±27% over its corners against ±14% for res_high_po, so no resistor choice narrows the spread enough. The device currents of the drawn OTA through the failing P2 showed the cause. The fold node on the side that takes the tail falls to about 0.2 V, so that input device enters triode and carries only its source's 2.7 uA. The rest of the 3.7 uA tail, about 1.0 uA, flows through the other input device and is taken from the other cascode, so each output moved with only about 0.75 uA. Two clamps (MCL1 and MCL2, nfet_01v8_lvt W 2 L 0.6, drain and gate on VDD) now feed each fold node once it falls about a threshold below VDD. At rest a clamp leaks at most 28 pA (ff_hot, 1.62 V), and it needs 0.38 V (ff_hot, 1.62 V) to 0.58 V (ss_cold, 1.98 V) more gate drive to carry 1 uA. The starved side's input device then takes the whole tail and the other side keeps its whole source current. Drawn, int1_step gives 0.0017%, 0.0050% and 0.0012% at tt, ss_cold and ff_hot (signoff run of signoff/integrator1_sc.toml, SIGNOFF PASS, with the VDD track of the next note in its final place). On the same corners OTA1's gain and its range at ff_hot and 1.62 V (0.543 to 1.275 V) stayed as they were, its phase margins fell by at most 0.3 degree and OTA2's by at most 0.7 degree (52.3 degrees at ff_hot), and the noise stayed at 0.182 nV² at ff_hot (signoff sim of ota1_ac, ota2_ac, ota_swing and ota_params at the three corners). The slew that ota_params measures for the model rose from 0.49 to 0.80 V/us at ss_cold for OTA1 and fell from 2.14 to 2.01 V/us for OTA2. Without the clamps OTA2's collapsing fold node kicked the shared vbp line 3.3 mV low through the sources' gate-drain capacitance, which raised both sources' current by 7% during the step, so the new figure is the OTA's own slew.

Clamp supply track beside INP
  The first drawing of the clamps put a VDD track at the bottom of the channel under the NMOS cascode row, where it ran beside INP's track from the cell's left edge, so extraction gave 3.63 fF from VDD to INP against 0.165 fF to INN, a supply path into one summing node only. The VDD track now lies at the top of that channel next to VSS, and extraction gives no coupling from VDD to either input.

Servo on a false point in int1_dc
  With the bias cell, int1_dc's servo at ff_hot settled with the CMFB node at -0.77 V and IBIAS at -0.63 V, where the CMFB's P2 switch conducts to IBIAS. A nodeset at 0.7 V now guides it, and the bench fails when IB1's node sits below 0.3 V or the output common mode is more than 50 mV from VCM.

int1_dc read during the CMFB's recovery
  From a plain operating point the output common mode was still 0.981 V in cycle 8 at tt (0.908 V in the loop). int1_dc now starts from the servo point as int1_step does, and prints the common mode in cycle 8.

comparator_decide's first decision under long steps
  With step markers only from decision 1, the -1 mV decision of cycle 0 (taken while RSTN is low and carried into D as RSTN rises) ran under 5 ns steps, and at tt and 1.98 V the latch regenerated the wrong way, so decision 1 tested a hold instead of a toggle. errors stayed 0 and only idd_ua moved (0.02504 to 0.02291 uA). The markers now start at cycle 0's CK rise, and D high before decision 1 counts as an error.

P2 ahead of P2B in the lean clock generator
  A first lean clock generator drove P2 straight from its NOR gate, so P2 switched before P2B at both edges, the reverse of the earlier cell. The charge injected as the resonator's switches open changed, and int1_step's g at tt moved from 5.91e-4 to 5.89e-4. The NOR now drives P2B and P2 follows it, which costs two MOS, and g is back at 5.91e-4.

No .meas with a streamed raw file
  ngspice refuses .meas in batch mode when -r names a raw file ("No .measure possible in batch mode (-b) with -r rawfile set!"), so the main job's streamed deck could not take its averages that way. scripts/loop.tcl now takes them from the raw data as meas avg does, by trapezoids over the points inside the window.

Raw file header read one line too far
  The raw reader took the newline before "Binary:" as a garbled variable line, so the progress poll saw no points and a 12-cycle check failed with "ngspice stopped before cycle 4 of 12" after ngspice had finished. The reader stops before that newline.

Drawn cells lost from the configuration
  The main job's reader of signoff/mudsig.toml dropped the [[cell]] tables, because an empty Tcl dict is the empty string, and it reported that no cell was drawn. A separate flag now marks a line inside a table.

Fewer step markers decided the first decision against x2
  A lighter marker set (corners 0.5 ns apart from 3.5 ns before P2's rise to a nanosecond past CK to D, measured in a delay run with RSTN released, and no 1 ns lead-in) took the loop runs from 130,578 to 111,630 time points and 379 to 343 s at tt, +1/2 FS, in one side-by-side pair of runs. Every row still held in a clean-clone CI run, the ones counts of all 14 loop runs equalled those of the full markers and no decision was judged wrong, but the bitstreams parted from the full markers' at the first decision after reset in 10 of the 14 runs. There x2 is only 0.7 to 2.6 mV, under the 5 mV that the judge leaves out, and the lighter set decided it against the sign of x2 at tt and ff_hot, where the full markers followed the sign in all 14. Short runs of that decision showed that 0.25 ns corners without the lead-in still decided wrongly at tt, and a lead-in with 0.5 ns corners at ff_hot, because the lead-in changes x2 itself by about 0.3 mV through the switch edges before P2 and the 0.5 ns corners are coarser than the regeneration at ff_hot. The loop decks keep the full markers.
