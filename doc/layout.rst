Layout
======

OTA
---

The OTA is drawn by layout/ota.tcl, which places the kit's Magic device generators and wires them with plain paint commands. ``make build/layout/ota.gds`` writes the GDS, and ``make doc/ota_layout.png`` draws the plot below. The cell measures 56.0 um by 69.7 um (3899 um²). It grew when the PMOS cascodes XMPC1 and XMPC2 and their replica XMPB1C went from W 3 L 1 to W 4.5 L 1.5 for the output range, and again by one VDD track when the fold-node clamps were added. Their wider finger pitch put source columns of one side under drains of the other, so two columns of the cascodes are strapped on metal 2 to their neighbours instead of dropping to the channel.

.. image:: ota_layout.png
   :width: 300

Devices sit in five rows, NMOS at the bottom and PMOS at the top, with the differential halves mirrored about the vertical centre line:

- tail mirror: XMT, XMB0, XMNB1 and XMNB2 as sixteen fingers (L 4 um, W 1 um) in two rows of eight, with the diode XMB0 in the middle of the lower row, XMNB1 and XMNB2 at its ends, and dummies at the ends of the upper row
- input row: the input pair in the centre, the CMFB sinks XMNS1 and XMNS2 on the left and the cascode bias diode XMNB3 on the right
- NMOS cascodes XMNC1 and XMNC2 in the centre, with the eight NMOS CMFB switches split four to a side and the fold-node clamps XMCL1 (fp, right) and XMCL2 (fn, left) at the row ends, their gates tied to the VDD drain and their terminals dropping to the channel below, which carries a VDD track for them beside VSS and away from the inputs
- PMOS cascodes XMPC1 and XMPC2 in the centre, the cascode bias branch (XMPB1C, XMPB2) on the right and the four PMOS switches on the left
- PMOS sources XMP1 and XMP2 on one diffusion, with XMPB1 and XMPB3 sharing a source on the left; the four MIM capacitors lie over this row in the order XCR2, XCS2, XCS1, XCR1

Every device has its own guard ring: p+ taps strapped to VSS around the NMOS devices, n+ taps in one n-well around the PMOS devices, with the well strapped to VDD along the top. Inside a device the gate contacts are joined on metal 1. Each terminal drops on metal 2 to a metal-3 track of its net in the channel above or below its row, and metal-4 risers join the tracks of one net in different channels. The risers of fp/fn, sp/sn, OUTP/OUTN, rp/rn and rpb/rnb are mirrored pairs about the centre line. Every port is labelled on its metal-3 track at the left edge.

Matching:

- the input pair is ten fingers (L 1 um, W 5 um) on one diffusion with the tail as every other column. Its drains run fn fp fp fn (ABBA), and the end fingers are dummies with gate, source and drain on the tail
- XMNS1 and XMNS2 form a cross-quad, A B over B A, each device taking two diagonal fingers
- XMP1 and XMP2 are interdigitated, A B A B A B A B by drain column, seven fingers each (L 2 um, W 8 um)

Checks, from ``signoff run signoff/ota.toml`` on the revision with the fold-node clamps:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (KLayout deck and Magic's full rules)
     - 0 errors
   * - lvs (Magic and netgen against build/netlist/ota.spice)
     - match
   * - pex (capacitance only)
     - 630.8 fF of wiring capacitance
   * - faults (tests/faults/ota_open_drain.patch)
     - caught by lvs

The estimated wire loads CW* were taken out of cells/ota.sch, because the drawn OTA carries its own wiring and LVS refuses ideal capacitors.

Extracted figures of ota1_ac, with the OTA extracted and both integrators still simulated from their schematics, with the 1 pF first integrator of the previous revision (with 2 pF the phase margins at tt are 86.0, 86.7 and 90.4 degrees, see below):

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

First integrator
----------------

The switches and capacitors of the first integrator (``integrator1_sc``) are drawn by
``layout/integrator1_sc.tcl``. The script places the kit's Magic device generators (the LVT
transistors with their guard rings and ``cap_mim_m3_1``), wires them with plain boxes and writes
``build/layout/integrator1_sc.gds`` (``make build/layout/integrator1_sc.gds``). The cell is
377.0 um by 186.2 um (70,174 um²). ``make doc/integrator1_sc_layout.png`` draws the picture in
``doc/integrator1_sc_layout.png`` with KLayout in batch, because Magic's ``plot pnm`` gives a blank
image without a display.

.. image:: integrator1_sc_layout.png

Placement
~~~~~~~~~

We place the 44 switches in one row along the bottom edge, each in its own guard ring, with the VSS
rail on metal 1 and the VDD rail on metal 2 under the row. The row is split into three groups, each
under the capacitors it serves: the input and reference switches under Cs1, the follower, integrate
and reset switches under Ci1, and the resonator switches under the T-networks.

Between the row and the capacitors runs a channel of 42 metal-3 tracks, one for each net. Switch
terminals rise to their tracks on metal 2, and capacitor buses come down on metal 4. The summing
nodes AIN and AIP are the top two tracks, closest to the arrays, with VCM below them. VSS runs between
the middle nodes of the two T-networks, so that neither couples to the other. Every port is
labelled on its track (VDD and VSS on their rails) at the left edge.

AIN has VCM beside it, while AIP has only the dummy ring of the arrays above it. At the track pitch
of 1 um this gave AIN 8 fF more wiring than AIP, so the AIN track is set 0.4 um further from VCM.
The two summing nodes now carry the same wiring capacitance to within 0.4 fF.

FOLB's track first ran beside X2P along the whole channel and coupled 27.5 fF onto it against 1.3 fF onto X2N, which put a one-sided kick on the second integrator at both ends of P1 (6.8 mV a cycle at tt). VSS tracks now run on both sides of the X2P and X2N pair, joined to VSS's metal-2 drop at the left edge, and the X2P track runs on to X2N's end, so FOLB couples 0.14 and 0.005 fF and the two tracks carry 77.5 and 78.0 fF (Magic's extraction from `make layout` on this revision). No other control line couples to the two sides of a pair with more than 0.9 fF of difference. The channel is 2 um taller, and the cell measures 377.0 um by 188.2 um (70,928 um²).

Capacitors and matching
~~~~~~~~~~~~~~~~~~~~~~~

Cs1 and Ci1 use one unit, a 10.97 um square MIM of 250 fF, so Cs1 is 2 pF and Ci1 8 pF a side. Ci1
is 32 units a side instead of one plate of about 63 um, which is over the generator's 30 um limit.
With identical units, a1 = 8/32 is a count ratio, and the unit's edge and wiring capacitance scale
with it. The pitches, bus slots and the arrays' height above the channel follow from the unit's
width in the script.

- Cs1 is 16 units in two rows of eight, with the columns P N N P P N N P (P units have their top
  plate on AIN, N units on AIP), so that both sides share the array's centroid.
- Group B has three units a side, at columns and rows (3,0), (4,0) and (4,1) on the P side and
  (1,0), (5,0) and (5,1) on the N side. An odd count cannot share the centre exactly, so both sides
  carry the same offset from it (a sixth of a pitch in each direction), which is common mode.
- Ci1 is 64 units in eight rows of eight with the same column pattern.
- Each array has a ring of dummy units (24 around Cs1, 36 around Ci1). Their plates are shorted,
  joined on metal 3 and tied to VSS, and LVS drops them as shorted devices.
- Each unit's top plate goes left on metal 4 to a bus in the gap beside it, and its bottom plate
  goes right on metal 3 to a bus in the next gap, so every unit is wired alike.
- The T-networks (3.35 um, 5.92 um and 3.35 um units, 25 fF, 75 fF and 25 fF) sit to the right of
  Ci1, with the N side mirrored.

Checks
~~~~~~

The block's configuration, ``signoff/integrator1_sc.toml``, compares the layout with
``build/netlist/drawn/integrator1_sc.spice``. That netlist is the schematic without its estimated
wire loads, which LVS would refuse as ideal elements. The drawn OTA is listed beside it, so
``int1_step`` simulates both extracted, and the clock generator and the second integrator that drive
and load them come from their schematics through the configuration's SPICE includes.

========== ================================================================ =============================
Check      Command                                                          Result
========== ================================================================ =============================
DRC        ``signoff run signoff/integrator1_sc.toml``                      0 errors (KLayout deck and
                                                                            Magic's full rules)
LVS        same run                                                         130 devices and 31 ports
                                                                            match
PEX        same run                                                         2,499 fF of wiring
                                                                            capacitance
Fault      same run, ``tests/faults/integrator1_sc_unit_in_group_b.patch``  caught by LVS (P side group A
                                                                            4 units, group B 5)
Spec       same run, ``int1_settling_drawn`` at tt, ss_cold and ff_hot      met on the layout
========== ================================================================ =============================

The run ended SIGNOFF PASS.

Node capacitance in the extracted netlist (all extracted capacitors on the node, in fF):

======== ========= =============================================================
Node     Wiring    Largest parts
======== ========= =============================================================
AIP      197.4     99.1 to LAN and LBN, 38.5 to VSS, 29.5 to AIN
AIN      197.7     95.9 to LAP and LBP, 29.5 to AIP, 27.0 to VSS, 20.1 to VCM
RMP      28.0      13.5 to VSS, 4.6 to VCM, 4.2 to RXP, 1.8 to AIN
RMN      24.5      12.5 to VSS, 4.6 to VCM, 2.9 to RXN, 1.5 to AIP
======== ========= =============================================================

Magic adds about 12 fF between the plates of every 10.97 um unit, in parallel with the MIM, so it
scales Cs1 and Ci1 alike.

Extracted figures
~~~~~~~~~~~~~~~~~

The schematic rows come from ``signoff sim signoff/mudsig.toml int1_step --corner X --schematic``,
and the rows with both cells drawn from the ``signoff run`` above. The integrator was not rerun
alone with the OTA from its schematic, and the schematic was not run at ss_cold.

=================== ============= ======= ========== ============ =============
Netlist, corner     error_pct (%) a1      g          edge_sep_ns  offset_v (V)
=================== ============= ======= ========== ============ =============
schematic, tt       0.00097       0.25021 6.203e-4   18.17        3.4e-5
schematic, ff_hot   0.00067       0.25031 5.902e-4   12.10        4.8e-5
both drawn, tt      0.00167       0.25018 6.041e-4   18.79        -2.2e-4
both drawn, ss_cold 0.00600       0.25003 6.351e-4   34.27        -1.8e-4
both drawn, ff_hot  0.00100       0.25030 5.301e-4   12.39        -2.7e-4
=================== ============= ======= ========== ============ =============

The settling error stays far under the 0.1 % limit, and a1 holds at 1/4. The middle nodes carry
about 26 fF of wiring against the schematic's 3 fF estimate, and the layout gives g 3 % under the
schematic at tt and 10 % under it at ff_hot. Over the three corners g spans 5.30e-4 to 6.35e-4,
inside 5e-4 to 8e-4, with the least margin at ff_hot. The offset at tt is -0.22 mV, against -0.41 mV for the previous cell with
125 fF units, whose summing nodes differed by 6 fF.

With the drawn core in the models configuration, ``signoff sim signoff/mudsig.toml int_params
--corner ff_hot`` gives a1 = 0.25014, g = 5.55e-4, Cs1 = 1.731 pF and Ci1 = 6.92 pF, and
``signoff sim signoff/mudsig.toml ota1_ac --corner tt`` gives 69.50 dB of gain with phase margins of
86.0 degrees (integrating), 86.7 degrees (follower) and 90.4 degrees (CMFB). On the drawn core the model bench gives 82.81, 83.66 and 81.35 dB of SNDR at
tt, ss_cold and ff_hot (``signoff sim signoff/mudsig.toml model``).

The drawn core in the whole loop
--------------------------------

signoff/mudsig.toml gives both cells their layouts, so every bench of the models configuration simulates them extracted. The loop benches read ``build/extracted/merged/CELL.spice``, which make writes from ``signoff extract`` with each cell's own configuration and then scripts/merge_fingers.tcl. The script joins the fingers of one device (same model, width, length and nets) into one instance with mult and m and averages their junction areas, and it leaves every extracted capacitor as it is. Magic's own netlist puts 84 MOS in each OTA against 31 in the schematic, which made a loop cycle cost 3.2 s instead of 2.0 s. ota1_ac and ota2_ac gave the same figures on both netlists at tt to within 0.01 degree.
