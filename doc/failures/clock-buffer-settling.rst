Settling against the testbench ground with a kit clock buffer on CLK
=====================================================================

The step bench drives CLK from an ideal pulse with 100 ps edges through 50 Ω. With a kit sky130_fd_sc_hd__clkbuf_4 on an ideal supply between that source and CLK, the step misses the specification's 15 ns settling when OUTP is read against the testbench ground.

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

None made. The work that found it changed documents only, so the case stands in signoff/pending as settling-clock-buffer, and the documents state the step bench's clock, devices and substrate beside its figures.
