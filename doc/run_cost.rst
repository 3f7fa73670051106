Run cost of the whole-DAC benches
=================================

The whole-DAC decks print their cost as figures that do not depend on the machine: ``tran_points``, ``tran_iterations``, ``tran_rejected`` and ``total_iterations``, with ``tran_cpu_s`` beside them. The decks write ngspice's ``rusage`` counts to ``counts.txt`` in the run folder, and ``soard.benchpost`` prints them.

The maximum step was chosen from the runs below, all on the schematic with ``signoff sim`` of copies of the decks that differ only in the maximum step, reltol 1e-4. CPU seconds were read on one 8-core machine while other runs shared it.

.. list-table:: Step bench at tt
   :header-rows: 1

   * - Maximum step
     - Settling (ns)
     - Glitch (pV*s)
     - Time points
     - Iterations
     - CPU (s)
   * - 50 ps
     - 0.798
     - 0.544
     - 5,189
     - 16,250
     - 258
   * - 200 ps
     - 0.801
     - 0.551
     - 2,236
     - 7,795
     - 119
   * - 400 ps
     - 0.801
     - 0.550
     - 1,815
     - 6,620
     - 94
   * - 800 ps
     - 0.801
     - 0.552
     - 1,578
     - 5,893
     - 78
   * - 1.6 ns
     - 0.801
     - 0.553
     - 1,476
     - 5,585
     - 87

At ss_1v62_m40 the plain maximum step did not hold the study's bounds of 0.05 ns and 0.05 pV*s: 50 ps gave 1.533 ns and 0.918 pV*s, and 100, 200, 400 and 800 ps gave 1.668, 1.703, 1.686 and 1.674 ns with 1.09 to 1.13 pV*s (schematic). At ff_1v98_105, 50 ps gave 0.828 ns and 0.475 pV*s, and 400 and 800 ps gave 0.808 ns and 0.469 pV*s.

The error at ss was in the measurement, not the simulation. The output settles slowest there, and with 800 ps steps the tail of the change holds a few points only, so the band exit interpolated between them comes late and the trapezoids over the convex tail overstate the area. The step stimulus now adds a time grid, a PWL source on a node of its own whose corners fall every 100 ps over the 5 ns after each of the two measured update edges. It costs about 370 points, and the runs below hold the bounds at the three corners. They are on the extracted array, with ``signoff sim`` of copies of the configuration, and the reference is a plain 25 ps run.

.. list-table:: Step bench on the extracted array
   :header-rows: 1

   * - Corner and run
     - Settling (ns)
     - Glitch (pV*s)
     - Time points
     - Iterations
     - CPU (s)
   * - tt, 25 ps
     - 0.797
     - 0.523
     - 9,456
     - 27,554
     - 556
   * - tt, 800 ps and grid
     - 0.796
     - 0.532
     - 1,951
     - 6,766
     - 85
   * - ss_1v62_m40, 25 ps
     - 1.593
     - 0.984
     - 9,045
     - 27,295
     - 317
   * - ss_1v62_m40, 800 ps
     - 1.707
     - 1.133
     - 1,723
     - 6,450
     - 74
   * - ss_1v62_m40, 800 ps and grid
     - 1.588
     - 0.978
     - 2,075
     - 7,274
     - 97
   * - ff_1v98_105, 25 ps
     - 0.789
     - 0.533
     - 9,482
     - 27,216
     - 330
   * - ff_1v98_105, 800 ps and grid
     - 0.810
     - 0.514
     - 1,959
     - 6,597
     - 148

CPU seconds in this table were read while up to eight runs shared the machine, so compare the counts.

The runs above predate the wider cascodes and the VBP stack copies. On the final design, whose circuit is unchanged since commit b0cf5b9 (``signoff sim`` of a 25 ps copy of the deck at each corner, extracted array), a plain 25 ps run gave settling of 0.796, 1.587 and 0.635 ns and glitch of 0.624, 1.143 and 0.765 pV*s at tt, ss_1v62_m40 and ff_1v98_105. The product deck in the CI run of the same design gave 0.794, 1.626 and 0.634 ns and 0.630, 1.172 and 0.744 pV*s. The largest differences, 0.038 ns and 0.030 pV*s at ss_1v62_m40, stay inside the study's bounds of 0.05.

.. list-table:: Coarse ramp at tt
   :header-rows: 1

   * - Maximum step
     - INL (LSB)
     - Time points
     - Iterations
     - CPU (s)
   * - 100 ps
     - 0.27747
     - 22,384
     - 75,227
     - 1,034
   * - 500 ps
     - 0.27726
     - 13,000
     - 49,920
     - 733
   * - 1 ns
     - 0.27714
     - 12,157
     - 47,460
     - 669
   * - 2 ns
     - 0.27711
     - 11,879
     - 46,647
     - 580

The power bench gave 2.0769 mW with 3,079 points at 100 ps and 2.0757 mW with 1,195 points at 1 ns.

Beyond about 1 ns the count hardly falls, because the points left sit at the clock edges, where the 36 latches and the clock tree switch, and 1 ns later at the decoder outputs. A code edge moved onto the update edge saved 25 of 1,578 points on the step, so the stimulus was left as it is. Gear integration took more points (2,089) and moved the glitch to 0.63 pV*s, so the decks keep the trapezoidal rule.

At ss_1v62_m40 the coarse ramp on the extracted array gave an INL of 0.38515 LSB with 21,691 points and 1,082 CPU-s at 100 ps, and 0.38510 LSB with 13,074 points and 821 CPU-s at 1 ns (``signoff sim`` of copies of the configuration). The ramp's maximum step was not studied at ff_1v98_105.

The decks now use 800 ps with the time grid (step) and 1 ns (ramp and power).

Power bench with the decoder as kit cells
-----------------------------------------

Since commit 5151832 the power deck also runs the decoder as 54 sky130_fd_sc_hd cells (build/rtl/decoder_cells.spice, from ``make rtl``) beside the DAC, on a supply of its own. The plan allows this deck alone 2,800 transistors and 3.2 GB, against 2,200 and 2.6 GB for the other decks. The flattened run holds 2,601 MOSFETs, counted from ngspice's expanded listing (``listing e``) of the run's own deck: 2,090 in the DAC (376 in cs_array, 112 in bias_gen, 72 in the steering pairs, 1,224 in the latch_drivers, 216 in the decoder buffers, 90 in the clock tree) and 511 in the cell decoder.

The runs below are ``signoff sim`` of copies of signoff/soard.toml at tt on one 8-core machine. Peak memory is the largest resident set of the run's processes, from ``/usr/bin/time -v``.

.. list-table:: Power bench at tt
   :header-rows: 1

   * - Run
     - Power (mW)
     - Decoder (mW)
     - Time points
     - Iterations
     - CPU (s)
     - Wall
     - Peak memory
   * - Commit f02dee9, decoder in d_cosim only
     - 2.3435
     - none
     - 1,194
     - 4,953
     - 56
     - 1 min 17 s
     - 1.65 GB
   * - Commit 5151832, clean clone
     - 2.4166
     - 0.0727
     - 1,281
     - 5,766
     - 98
     - 2 min 8 s
     - 1.96 GB
   * - Copy of that deck with 1.807 fF on each decoder output (no wire)
     - 2.3875
     - 0.0427
     - 1,222
     - 5,522
     - 84
     - 1 min 57 s
     - 1.96 GB

The first and last runs shared the machine with each other. A run of the committed deck before the commit took 78 CPU-s and 1 min 52 s with the same counts and figures. VDDA stays at 2.0939 mW and VDDD moves from 0.2423 to 0.2427 mW, because the clock, reset and code nodes now also drive the cell decoder's inputs. The slowest run, 2 min 8 s, times three is 6.4 min, well inside the bench's 30 minutes.
