Layout
======

OTA
---

The OTA is drawn by layout/ota.tcl, which places the kit's Magic device generators and wires them with plain paint commands. ``make build/layout/ota.gds`` writes the GDS, and ``make doc/ota_layout.png`` draws the plot below. The cell measures 46.8 um by 67.5 um (3160 um²).

.. image:: ota_layout.png
   :width: 300

Devices sit in five rows, NMOS at the bottom and PMOS at the top, with the differential halves mirrored about the vertical centre line:

- tail mirror: XMT, XMB0, XMNB1 and XMNB2 as sixteen fingers (L 4 um, W 1 um) in two rows of eight, with the diode XMB0 in the middle of the lower row, XMNB1 and XMNB2 at its ends, and dummies at the ends of the upper row
- input row: the input pair in the centre, the CMFB sinks XMNS1 and XMNS2 on the left and the cascode bias diode XMNB3 on the right
- NMOS cascodes XMNC1 and XMNC2 in the centre, with the eight NMOS CMFB switches split four to a side
- PMOS cascodes XMPC1 and XMPC2 in the centre, the cascode bias branch (XMPB1C, XMPB2) on the right and the four PMOS switches on the left
- PMOS sources XMP1 and XMP2 on one diffusion, with XMPB1 and XMPB3 sharing a source on the left; the four MIM capacitors lie over this row in the order XCR2, XCS2, XCS1, XCR1

Every device has its own guard ring: p+ taps strapped to VSS around the NMOS devices, n+ taps in one n-well around the PMOS devices, with the well strapped to VDD along the top. Inside a device the gate contacts are joined on metal 1. Each terminal drops on metal 2 to a metal-3 track of its net in the channel above or below its row, and metal-4 risers join the tracks of one net in different channels. The risers of fp/fn, sp/sn, OUTP/OUTN, rp/rn and rpb/rnb are mirrored pairs about the centre line. Every port is labelled on its metal-3 track at the left edge.

Matching:

- the input pair is ten fingers (L 1 um, W 5 um) on one diffusion with the tail as every other column. Its drains run fn fp fp fn (ABBA), and the end fingers are dummies with gate, source and drain on the tail
- XMNS1 and XMNS2 form a cross-quad, A B over B A, each device taking two diagonal fingers
- XMP1 and XMP2 are interdigitated, A B A B A B A B by drain column, seven fingers each (L 2 um, W 8 um)

Checks, from ``signoff run signoff/ota.toml``:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (KLayout deck and Magic's full rules)
     - 0 errors
   * - lvs (Magic and netgen against build/netlist/ota.spice)
     - match
   * - pex (capacitance only)
     - 542 fF of wiring capacitance
   * - faults (tests/faults/ota_open_drain.patch)
     - caught by lvs

The estimated wire loads CW* were taken out of cells/ota.sch, because the drawn OTA carries its own wiring and LVS refuses ideal capacitors.

Extracted figures of ota1_ac, with the OTA extracted and both integrators still simulated from their schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Phase margin (deg)
     - Follower phase margin (deg)
     - CMFB phase margin (deg)
   * - tt
     - 69.50
     - 83.0
     - 80.5
     - 86.8
   * - ss_cold
     - 69.41
     - 83.5
     - 86.3
     - 87.8
   * - ff_hot
     - 68.35
     - 82.1
     - 78.4
     - 87.0

In signoff/ota.toml the OTA is the only listed cell, and the two integrators that load it in ota1_ac come from their schematics through the configuration's SPICE includes, so the row ota1_gain_drawn is judged on the extracted OTA. Mismatch was not simulated.
