Design review
=============

The plan was reviewed before design work. Each finding below names its failing case, its fix and the test or run that answers it. None of the answering runs exists yet, so every finding is still open.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1 SNDR margin
     - equal reference weights in both integrators give 78.4 dB with ideal blocks
     - serious
     - separate reference capacitor in the second integrator, b2 = a1·a2
     - ideal loop run and the model bench at every corner (open, not built)
   * - R2 x1 range
     - a1 = 1/2 drives x1 to ±0.40 V a side at -3 dBFS
     - serious
     - a1 = 1/4 (Ci1 = 4 pF), a2 = 1/2, b2 = 1/8
     - ideal run state peaks and loop bench peaks (open, not built)
   * - R3 CI time
     - one 288-cycle loop run estimated at 13 minutes
     - serious
     - measure loop run time first, lean clock generator, 2 ns edges, save only measured nodes
     - recorded run times (open, not measured)
   * - R4 switch resistance in the OTA loop
     - 100 kOhm in FOL or INT at ss_cold costs about 20 degrees
     - moderate
     - FOL and INT switches at most 30 kOhm at ss_cold (integrator1_sc sizes them W 4 um NMOS with W 8 um PMOS)
     - ota1_ac at ss_cold (open, not built)
   * - R5 race at the end of P2
     - INT and the reference switches opening on the same edge
     - moderate
     - reference switches on P2DD, order VCM2, then INT and SMP2, then P2DD
     - int1_step edge separation (open, not built)
   * - R6 window residue
     - the 256-cycle mean leaves up to 1.2% FS depending on start state
     - moderate
     - the agreement bench runs the model with the transistor run's reset and lead-in
     - ideal run residues (open, not built)
   * - R7 power-up order
     - references present before VDD forward-bias the VREFP switch wells
     - moderate
     - references ramp with the supply, RSTN released while CLK is high
     - bias_start ramps references with the supply (run); loop benches (open)
   * - R8 feedback factors
     - OTA2 holds x2 near β = 0.9, stricter than integrating at 0.58
     - moderate
     - OTA2 rows take the worse phase, the model takes gain against swing
     - ota2_ac (open, not built)
