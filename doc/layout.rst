Current-source array layout
===========================

The current-source array (cs_array) is the only drawn block of Soard. It is drawn by ``layout/cs_array.py``, a short klayout.db script of rectangles, and every device is drawn with the schematic's W and L as one finger, so the extracted netlist uses the same model bins as the schematic. ``make layout`` writes the GDS to ``build/layout/cs_array.gds`` and the snapshot below to ``doc/cs_array_layout.png``. The GDS is never committed.

.. image:: cs_array_layout.png
   :alt: cs_array layout, row 0 at the top, cascodes and trunks at both sides

The block is 212 µm wide and 268.5 µm tall (56,922 µm²).

Floor plan
----------

The elements sit in slots of 7.0 µm by 14.0 µm, 16 columns by 17 rows, inside a complete ring of dummy slots (18 by 19 slots in all). Row 0 is at the top and column 0 at the left. The cells fill the slots in plain row-column order, so cell 0's eight elements come first, then cell 1's, and so on. A source of 12 µm or 10.76 µm length spans two slots of one row.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Rows
     - Columns
     - Contents
   * - 0 to 14
     - 0 to 7
     - Unary cell 2r of row r, eight 12/6 elements
   * - 0 to 14
     - 8 to 15
     - Unary cell 2r + 1 of row r, eight 12/6 elements
   * - 15
     - 0 to 7
     - Unary cell 30
   * - 15
     - 8 and 9
     - Cell 31 (1 LSB), one 6/12 source
   * - 15
     - 10 and 11
     - Cell 32 (2 LSB), one 12/12 source
   * - 15
     - 12
     - Cell 33 (4 LSB), one element
   * - 15
     - 13 and 14
     - Cell 34 (8 LSB), two elements
   * - 15
     - 15
     - Spare slot, dummy
   * - 16
     - 0 to 3
     - Cell 35 (16 LSB), four elements
   * - 16
     - 4 to 7, 12 to 15
     - Spare slots, dummies
   * - 16
     - 8 to 11
     - Reference stack: XSR0 and XSR1 (12/6) in slots 8 and 9, XSR2 (12/10.76) over slots 10 and 11
   * - Ring
     - Ring
     - 70 dummies around the array

Every element, dummy and scaled source has the same orientation: the gate runs up the slot, the source lies on the left and the drain on the right, and the gate is contacted at its top end. The diffusion extends 0.29 µm beyond the gate on each side, so the extracted junction areas equal the schematic's. A dummy has its gate tied to its source in li1 and its drain on the VDDA rail, so LVS drops it as a shorted device.

The cascodes lie outside the ring, beside the row of their cell: on the left for cells in columns 0 to 7 and on the right for cells in columns 8 to 15. Each cascode is one 0.15 µm device with 3.5 µm of width for each element of its cell, which gives 28 µm for a unary cell, 14, 7, 3.5, 1.75 and 0.875 µm for cells 35 to 31, and 8.95 µm for the reference cascode XCR. The unary cascodes set the block's width, because each row holds one at each side, inside its VBC contact and the three met3 trunks. The cascodes of one side of a row share one horizontal VBC poly line, which is contacted at its outer end.

Wiring
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Net
     - Wiring
   * - VDDA
     - N-tap strip under a 0.8 µm met1 rail at the bottom of every row. Sources and dummy drains run on met1 down to the rail. The rails reach a 4 µm met3 trunk on each side, and a 3 µm met3 strap runs over every column with a via stack on each rail.
   * - VBP
     - A row of poly contacts on each gate head under a met1 rail at the top of the row, and 2 µm met3 trunks on both sides. The drain of XCR runs up to the rail of row 16 on met1.
   * - VBC
     - The cascodes' shared poly lines, met2 from each contact head to a 2 µm met3 trunk on each side, and a met2 link under the array that joins the two trunks.
   * - n0 to n35, nref
     - A met1 strip over each drain, with a via1 to the cell's met2 strap. A strap runs along its row to the source stub of its cascode on one of four tracks (2.0, 3.4, 4.8 and 6.2 µm above the row's edge). Only row 15 on the right uses more than one track.
   * - CS0 to CS35
     - A met1 stub from each cascode drain to a met2 exit, which runs out to the block's left or right edge.

The ports VDDA, VBP and VBC are labelled on the left met3 trunks, and CS0 to CS35 at the ends of their met2 exits. The drain straps carry the labels n0 to n35 and nref, so that a testbench can probe ``xarr.nK`` on the extracted array, as the headroom bench does.

The extraction is capacitance only. The resistance of the VDDA grid is not simulated. From the sheet resistance of met3, the straps and trunks hold the drop from the top of the array to the bottom near 0.1 mV at full scale, about 0.1 % of an element's current.

Sign-off
--------

``signoff run -j 2 signoff/cs_array.toml`` ends SIGNOFF PASS. The KLayout deck and Magic's full rules find no violation, and LVS matches 376 devices and 39 ports. The extraction holds 8,915 fF of wiring.

The project row of this configuration runs the array bench on the extracted array alone. A 10 µA current is drawn from VBP through the array's own reference stack, VBC follows VBP, and every CS node is held at 0.8 V. The bench prints the full-scale current over the reference current and the largest distance of a cell current from its weight, in LSB of the run's own full scale. A source wired to the wrong cell moves that figure by about 4 LSB. The schematic gives the same figures to the printed digits (``signoff sim signoff/cs_array.toml array --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Array bench, extracted
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - Largest distance from weight (array_weights)
     - ≤ 0.1 LSB
     - 0.036
     - 0.055
     - 0.062
   * - Full scale over the reference current
     -
     - 100.31
     - 99.92
     - 100.67

The planted fault ``strap_track_slip`` gives the 4 LSB cell the 2 LSB cell's strap track, and LVS reports the joined source nodes.

Extracted array in the DAC
--------------------------

``signoff/soard.toml`` gives the cs_array cell the same layout, so every bench that holds the array simulates its extraction. The estimated CS wire loads in ``spice/soard.spice`` stay, because they stand for the undrawn wires from the array's edge to the switches. The figures below, with the 28 µm cascodes, come from ``signoff sim -j 2 signoff/soard.toml zout fullscale noise driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0`` and the schematic figures from ``signoff sim -j 2 signoff/soard.toml zout driver headroom --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0 --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - zout, extracted (schematic)
     - 50.1 MΩ (50.1)
     - 73.9 MΩ (73.9)
     - 20.5 MΩ (20.5)
   * - Switch overlap, extracted (schematic)
     - 94 ps (94)
     - 184 ps (180)
     - 60 ps (60)
   * - CS movement, extracted (schematic)
     - 15.0 mV (15.8)
     - 23.4 mV (24.3)
     - 10.7 mV (11.4)

At tt, 1.62 V and -40 C the headroom bench gives VBP 0.267 V, VBC 0.285 V, a smallest source VSD of 0.334 V and a smallest cascode VSD of 0.295 V on the extraction, equal to the schematic. The fullscale bench at tt gives a ratio of 99.54 to 100.70 over the supply and temperature ends and a highest CS node of 0.778 V at 1.62 V and -40 C, and the noise bench 0.187 LSB rms (90.6 µV), all on the extraction. These operating-point figures cannot differ from the schematic's, because the extraction adds only capacitance. The driver bench moves a little, since the drawn straps and exits add capacitance to the source and CS nodes. These figures come before the fifteen VBP stack copies were added to bias_gen. With them, the `.ci/run` of 2026-12-22 (commit b0cf5b9) gave the ramp, step and power figures of the README on the extraction, and ``make pex`` compares the ramp and step at tt with the array's schematic (Extracted array against schematic).

Planted array faults
--------------------

A fault in the array must change the layout and the schematic together, with ``build = "make layout"``. A patch to the schematic alone leaves the copied GDS unchanged, so the extraction would either not match or simulate the unchanged array. ``cascode_width_slip`` draws the cascode of unary cell 0 2.8 µm wide in place of 28 µm in both files, so LVS still matches. On the extraction its zout falls to 8.45, 5.79 and 8.04 MΩ at tt, ss_1v62_m40 and ff_1v98_105 (``make layout`` and ``signoff sim -j 2 signoff/soard.toml zout --corner tt,ss_1v62_m40,ff_1v98_105`` in a patched copy of the project), and the zout row catches it at every corner. At tt the catch is only 0.05 MΩ below the limit, because the slipped cascode runs at 11.2 µA/µm, where the slip of the old 16 µm cascode ran at 19.6 µA/µm. The row still fails by a wide margin at ss_1v62_m40.
