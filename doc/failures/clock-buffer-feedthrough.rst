Clock feedthrough against the testbench ground with a kit clock buffer on CLK
=============================================================================

The step bench drives CLK from an ideal pulse with 100 ps edges through 50 Ω. With a kit sky130_fd_sc_hd__clkbuf_4 on an ideal supply between that source and CLK, OUTP read against the testbench ground moves by 0.558 LSB at the clock edges, over the 0.5 LSB of the project's feedthrough row (the specification has no feedthrough row), and the step bench's settling reading against that ground, which ends at the last exit from the ±0.5 LSB band, reads 30.1 ns. The output across its load, OUTP against die-side VSSA, meets the specification's settling row in the same run: it settles in 1.94 ns and stays in the band.

Run
---

One run on a copy of commit 1d91300 whose only change is that buffer in benches/stimulus/step.inc: ``signoff sim signoff/soard.toml step --corner ff_1v98_105``, extracted array (capacitance only), other blocks as schematics, in the package. Not rerun at tt or ss_1v62_m40.

.. list-table:: 511 to 512 at ff_1v98_105 with the clock buffer
   :header-rows: 1

   * - Reading
     - Settling (ns)
     - Feedthrough (LSB)
   * - OUTP against the testbench ground
     - 30.1
     - 0.558
   * - OUTP against die-side VSSA
     - 1.94
     - 0.257

Cause
-----

The bench-ground reading leaves the ±0.5 LSB band again at the rising clock edges 10.1 and 30.1 ns after the update edge, so settling is read at the last of them. The die-side reading stays inside the band, and the two readings differ by VSSA against the testbench ground, so the excursion is VSSA moving on its bond wire at the clock edges, the part of the feedthrough that signoff/pending feedthrough-design-target also holds. Why the buffer makes it larger than the bench's own clock does was not looked into.

Fix
---

None made. The case stands in signoff/pending under feedthrough-design-target, and the documents state the step bench's clock, devices and substrate beside its figures.
