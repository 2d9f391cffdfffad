Layout of the core
==================

The gain core and its standby bias generator are the two drawn cells of Caplog. ``layout/core.tcl`` draws both with the kit's Magic device generators, placed on a grid and wired by explicit paths, and ``make layout`` writes ``build/layout/gain_core.gds`` and ``build/layout/bias_gen.gds``, and the script prints each cell's bounding box in ``build/layout/core.log``, which the sizes below repeat. The other leaf cells (ota_ab, ctrl_port, trim_dac) are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Contents
   * - gain_core
     - 115.97 by 57.13 um (6626 um2)
     - MN1, MN2 and MP1, MP2 as two units each, eight dummy fingers
   * - bias_gen
     - 428.55 by 338.68 um (145140 um2)
     - 53 transistors, the resistor arrays and 48 MIM units

Gain core
---------

The N quad sits on the left in one p-well inside a deep n-well, and the P quad on the right in one n-well. Each pair is a cross-coupled quad of two units per device, MN1A and MN2A above MN2B and MN1B (MP1A and MP2A above MP2B and MP1B), so both devices of a pair share one centroid in both axes. Every unit has 20 um fingers at L = 0.5 um and an even finger count, so it starts and ends on its source. The two units of a row share a source stripe, and every row ends on EN (EP), where one dummy finger with gate, source and drain on EN (EP) closes the row. This is the arrangement that the design review's DR15 asked for, and LVS of gain_core covers it.

The sources of both rows run to a strap between them, which joins the well's tap ring on both sides with a tap under it. Each device collects its drains on a metal2 band in each row, and the two bands meet on a metal3 riser at the device's own centroid, so the two drain routes of a pair are mirror images of the same length and layers. The drains are contacted over the middle 4 um of each finger only, which keeps the summing junctions light (design note *Layout of the gain core*). The gate lines run on metal2 above and below the rows. Each gate takes the outer track on one side and the inner track on the other, so both gates of a pair see the same route. The deep n-well has its own n-well collar and n-tap ring at VDD, and a p-tap ring at VSS surrounds the cell.

Bias generator
--------------

Transistors stand in rows with vertical gates, each row between channels of horizontal metal3 tracks, one net a track, and nets that reach several channels meet on metal4 spines at the right edge. The resistors are res_high_po bars of 150 um at 0.83 um pitch, two to a 300 um unit. The sense dividers RX and RY are interleaved unit by unit, and so are the replica loads RLN and RLP. The RD divider, whose taps set ENREF, VMREF and EPREF, is one serpentine. The replicas XMQN and XMQP keep the core's 20 um by 0.5 um finger and gate direction, and XMQN and the bias element XMV sit in p-wells of their own inside one deep n-well. Matched devices stand side by side in the same orientation, without interdigitation. Capacitors above 30 um a side are arrays of equal cap_mim_m3_1 units, listed unit by unit in the schematic. The rows and wells are tabulated in the design note *Floorplan of the drawn bias generator*.

Extraction
----------

``make layout`` also extracts both cells with Magic (``scripts/layout/extract.tcl``), capacitance only, from the flattened cell, and folds the fingers of every transistor back into instances of at most 1000 um (``scripts/layout/fold.tcl``). Magic writes one device per finger, and the whole VCA then ran four times slower (the thd bench at tt took 479 s instead of 115 s on the schematic split finger by finger), which the CI time cannot carry. The folded netlists are the ``extracted`` views of both configurations, and ``signoff`` checks that each matches its schematic and holds Magic's capacitance.

Magic extracts no junction diodes. The well junctions on port nets (the core's EN p-well, its deep n-well and its EP n-well, XMV's p-well at EN and the bias generator's deep n-well) are in ``spice/wells.spice``, instanced beside the cells in caplog_open and in the core's start-up bench. The junctions of XMQN's p-well at ENREF (167 um2) and XMQP's n-well at EPREF (212 um2) are on inner nets of bias_gen and are left out, because they carry picoamperes and tens of femtofarads. Magic does extract the wells' area capacitance as wiring (120 aF/um2, from its technology file), so beside an extracted cell the junctions keep their leakage and lose their capacitance. Each view of a drawn cell sets the scale of its junctions' cj and cjsw: the schematic view carries ``spice/gain_core_wells.spice`` (or ``spice/bias_gen_wells.spice``), which sets ``gain_core_well_capacitance`` to 1, and ``scripts/layout/fold.tcl`` writes the same parameter at 0 into the extracted netlist. signoff keeps a file's ``.param`` cards with the cell's view, so the value always follows the view that is simulated, and a deck that instances the wells without the cell fails on the undefined parameter. The design note *Well junctions beside the extracted cells* gives the capacitance of both views.

Wiring capacitance from the folded extraction of ``make layout`` at the commit of the sign-off run below, each net's capacitance to every other node summed:

.. list-table::
   :header-rows: 1

   * - Net
     - gain_core (fF)
     - bias_gen (fF)
     - Largest parts in gain_core (fF)
   * - SJINN, SJOUTN
     - 23.5 each
     -
     - EN 13.4, own gate 6.8
   * - SJINP, SJOUTP
     - 42.9 each
     -
     - EP 25.5, own gate 12.9
   * - SJIN, SJOUT, joined in caplog_open
     - 66.4 each
     -
     -
   * - EN
     - 345.7
     - 779.1
     - VDD 240.3 (p-well), GN1 39.3, GN2 39.3
   * - EP
     - 548.6
     - 817.5
     - VSS 347.9 (n-well), GP1 74.5, GP2 74.5
   * - GN1, GN2
     - 63.5, 62.9
     -
     - EN 39.3
   * - GP1, GP2
     - 116.8, 116.6
     -
     - EP 74.5

Each drain pin stays under the 50 fF that the plan gave a summing junction, but SJIN and SJOUT, where two pins are joined, carry 66.4 fF of core wiring. The schematic had estimated 15 fF a pin. The extraction cost OA1's loop about 6 degrees of phase margin, most of it through the wiring of the bias generator's element loop. A 4.1 pF lead capacitor across R_D in vtoi returns it, and pm_vtoi is 52.3 deg or more at the crossing ss_cold_low_rc at both supplies (design note *OA1's loop margin on the extracted core*). The loop margins on the extracted core are in the README's results table.

Sign-off of the drawn core
--------------------------

``signoff run signoff/caplog_core.toml`` judges DRC (KLayout's deck and Magic's rules), LVS (Magic and netgen), the extraction and the locked row core_startup on the two cells alone. The core_startup bench (``benches/core_startup.sp``) starts gain_core and bias_gen from all-zero with a 100 us and a 10 us supply ramp. R_IN and R_OUT return the summing junctions to mid-rail, EN returns through R_D to a source at OA1's idle output level at that corner, the gates are fed from GNB and GPB through the trim and tap resistors, and the bias outputs drive resistive loads. The bench prints the time from the end of the ramp until all four core currents stay within 5% of their final value.

The run at the commit named in the README gave SIGNOFF PASS: zero DRC errors in both cells, an LVS match of both (8 devices and 12 ports in gain_core, 134 devices and 10 ports in bias_gen), and core_startup of 318.5 us at tt, 407.2 us at ss_cold and 247.5 us at ff_hot on the extracted cells, against 500 us. Its planted fault pquad_well_at_vdd (``tests/faults/pquad_well_at_vdd.patch``) cuts the P quad's n-well tap ring from EP and straps it to the collar at VDD. DRC passes it, and LVS fails it because the P pair's body moves from EP to VDD.
