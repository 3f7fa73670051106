Block rows under mismatch
=========================

Two blocks hold project rows whose margin is small enough for threshold mismatch to matter. They are the bias, with the headroom rows at 1.62 V and -40 C, and the low-crossing driver, with its overlap and CS movement at midscale. This note gives their figures on fixed mismatch seeds. Mismatch comes from the kit's ``_mm`` models, which vary the threshold alone. Every figure here was simulated on the extracted array (capacitance only), with bias_gen, the steering pair, the latch_driver and the load as schematics, because signoff/soard.toml gives cs_array its layout.

VBC stack
---------

The VBC stack in bias_gen is a triode top device above a diode that copies the array's cascode at its current density. The top device sets how 1.62 V at -40 C is shared between VBC and the source VSD of the array. Both rows are lower bounds, and their sum is fixed by the cascode's VSG, so any shift of VBC is taken from the source VSD.

The earlier top device was one 0.85/0.35 pfet_01v8. Its threshold sigma is 10.7 mV by the kit's figure, and it moved VBC by 9.4 mV rms. The diode and the VBC sink together move VBC by only about 1 mV rms, because the triode device, whose gate sits on VBC, takes most of their error back. The cascodes of the unary cells (28/0.15, 2.9 mV each) take the smallest source VSD of the 36 cells about 5 mV below its nominal value.

You cannot enlarge the top device as one longer transistor without losing the cascode tracking. In standalone ngspice runs of the headroom deck that signoff wrote (nominal, 1.62 V, -40 C, with the process files changed), at about the same VBC at ss, a 1.2/0.5 device left the cascode VSD at 0.227 V at ff and 0.206 V at fs, and 3/1 left 0.212 and 0.188 V, against 0.255 and 0.235 V for 0.85/0.35. A series string of four 3.6/0.35 units did the same. A 3 by 3 array of short units, three strings of three in series, keeps most of the tracking and cuts the threshold sigma to a third.

The cascodes then grew from 16 to 28 µm per unary cell at 0.15 µm, and every other cascode with them, so that all run at 1.117 µA/µm. The wider cascodes need less VSG, which leaves about 24 mV more for VBC and the source VSD together at sf. VBC is set mostly by the triode units, which act with the diode as one long device, so widening the diode with the array moves VBC little and gives the room to the source VSD. The stack units grew from 0.86 to 0.985 µm to move part of it back to VBC, so that the tightest seeds keep about 9 mV above their limits at sf and at ss. doc/failures/vbc-stack.rst has the sweep behind the two widths.

Headroom on 20 seeds
--------------------

The rows headroom_vbp_mismatch, headroom_vbc_mismatch, headroom_source_vsd_mismatch and headroom_cascode_vsd_mismatch in signoff/soard.toml repeat the headroom rows on 20 fixed seeds at tt, ss_1v62_m40 and ff_1v98_105, each at 1.62 V and -40 C. Every seed must hold. Before the fifteen VBP stack copies, ``signoff sim -j 2 signoff/soard.toml headroom --corner tt,ss_1v62_m40,ff_1v98_105 --samples 20`` with the 28 µm cascodes made the 60 seeded runs and the 3 nominal runs beside them in 102 CPU-s (83 user, 19 system) and 54 s of wall time. The seeded rows therefore add about 110 CPU-s to CI, under 3 % of its budget of 4,130. The headroom runs were not timed again with the copies.

The figures at tt, ss_1v62_m40 and ff_1v98_105 come from the CI run of 2026-12-22, ``.ci/run`` on a clean clone of commit b0cf5b9, as written to its build/signoff/soard/spec/values.csv. The figures at sf and fs come from ``signoff sim -j 1 build/crossings.toml headroom --corner sf_1v62_m40,fs_1v62_m40 --samples 20`` on commit b0cf5b9 and its working tree (log in build/final/skew_seeds.log, seeds in build/signoff/crossings.sim.headroom/spec/values.csv). ``python3 -m soard.crossings --write-only`` writes build/crossings.toml, which adds the skew corners at 1.62 V and -40 C with res and cap nominal. The kit's sf corner has the fast NMOS and the slow PMOS. Both runs have the 28 µm cascodes, the 3 by 3 VBC stack of 0.985/0.35 units and the fifteen VBP stack copies. Mean and sample sigma are over the 20 seeds, and the worst is the seed furthest towards the limit.

.. list-table:: Headroom rows on 20 seeds, 28 µm cascodes, 3 by 3 stack of 0.985/0.35, fifteen VBP stack copies, 1.62 V, -40 C, extracted array (V)
   :header-rows: 1

   * - Row, limit
     - Corner
     - Nominal
     - Mean
     - Sigma
     - Worst (seed)
   * - VBP ≥ 0.2
     - tt
     - 0.2667
     - 0.2667
     - 0.0003
     - 0.2662 (15)
   * -
     - ss_1v62_m40
     - 0.2558
     - 0.2559
     - 0.0003
     - 0.2554 (15)
   * -
     - ff_1v98_105
     - 0.2775
     - 0.2776
     - 0.0003
     - 0.2771 (15)
   * -
     - sf
     - 0.2292
     - 0.2292
     - 0.0003
     - 0.2287 (15)
   * -
     - fs
     - 0.3041
     - 0.3042
     - 0.0003
     - 0.3037 (15)
   * - VBC ≥ 0.2
     - tt
     - 0.2849
     - 0.2848
     - 0.0034
     - 0.2785 (17)
   * -
     - ss_1v62_m40
     - 0.2505
     - 0.2505
     - 0.0034
     - 0.2441 (17)
   * -
     - ff_1v98_105
     - 0.3193
     - 0.3192
     - 0.0034
     - 0.3129 (17)
   * -
     - sf
     - 0.2154
     - 0.2153
     - 0.0034
     - 0.2090 (17)
   * -
     - fs
     - 0.3539
     - 0.3538
     - 0.0034
     - 0.3475 (17)
   * - Smallest source VSD ≥ 0.30
     - tt
     - 0.3337
     - 0.3293
     - 0.0028
     - 0.3241 (15)
   * -
     - ss_1v62_m40
     - 0.3198
     - 0.3152
     - 0.0028
     - 0.3099 (15)
   * -
     - ff_1v98_105
     - 0.3559
     - 0.3518
     - 0.0027
     - 0.3467 (15)
   * -
     - sf
     - 0.3273
     - 0.3211
     - 0.0049
     - 0.3099 (10)
   * -
     - fs
     - 0.3398
     - 0.3354
     - 0.0027
     - 0.3302 (15)
   * - Smallest cascode VSD ≥ 0.2
     - tt
     - 0.2952
     - 0.2948
     - 0.0125
     - 0.2700 (17)
   * -
     - ss_1v62_m40
     - 0.3149
     - 0.3140
     - 0.0122
     - 0.2891 (17)
   * -
     - ff_1v98_105
     - 0.2727
     - 0.2724
     - 0.0122
     - 0.2484 (17)
   * -
     - sf
     - 0.3298
     - 0.3250
     - 0.0096
     - 0.3045 (17)
   * -
     - fs
     - 0.2615
     - 0.2613
     - 0.0129
     - 0.2365 (17)

All 20 seeds hold every row at all five corners. The tightest are VBC at sf (9.0 mV above its limit, 1.9 sigma from the mean), the source VSD at ss and at sf (9.9 mV each) and the cascode VSD at fs and ff (37 and 48 mV).

The cascode VSD spread is wider than before the fifteen VBP stack copies. Its sigma is 12 to 13 mV at tt, ss, ff and fs and 9.6 mV at sf, where the runs before the copies gave 8.2 to 8.5 mV and 5.6 mV. Those were the sign-off corner run named above and ``signoff sim -j 2 build/crossings.toml headroom --corner sf_1v62_m40,fs_1v62_m40 --samples 20`` at sf and fs, both on the extracted array. The worst cascode VSD seed at fs fell from 0.2484 to 0.2365 V. The source VSD sigma at sf rose from 2.9 to 4.9 mV, and its worst seed (now seed 10) fell from 0.3169 to 0.3099 V. The nominal, mean and worst figures of VBP and VBC moved by less than 1 mV. No run has yet isolated the cause of the wider spread. Before the copies, most of the cascode VSD spread came from the 1 and 2 LSB cascodes (0.875/0.15 and 1.75/0.15, 16 and 11 mV threshold sigma), which no bias change can narrow.

The same seeds on the single 0.85/0.35 device, in ``signoff sim signoff/soard.toml headroom --corner ss_1v62_m40 --samples 20`` before the change, gave VBC from 0.2175 to 0.2488 V (sigma 9.4 mV) and a source VSD from 0.2902 to 0.3182 V, with 9 of the 20 seeds below 0.30 V. Standalone ngspice runs of the decks that signoff wrote, with its start-up file and the process files changed, gave a source VSD down to 0.2776 V and VBC down to 0.1838 V at sf.

With the 16 µm cascodes and the 3 by 3 stack of 0.86/0.35 units, the rows could not all hold at sf. The cascode left only 12 to 16 mV over the 0.50 V that VBC and the source VSD need together, VBC sat at 0.1884 V nominal with all 20 seeds below 0.2 V, and seed 6 left the source VSD at 0.2924 V. The 28 µm cascodes leave 43 mV there, and both rows hold on every seed. doc/failures/vbc-stack.rst keeps the record of the miss.

Effect on the other rows
------------------------

The 28 µm cascodes add capacitance at every source and CS node, and the re-split stack sets VBC 23 to 28 mV higher at every process corner. The fifteen VBP stack copies lower the resistance at VBP from 12.8 to 0.8 kΩ (doc/inl_analysis.rst). The figures below come from the CI run of 2026-12-22 on commit b0cf5b9 (``.ci/run``, its build/signoff/soard/spec/values.csv), without mismatch, on the extracted array with the other blocks as schematics. The step ran in CI at all three corners, ss_1v62_m40 and ff_1v98_105 included. The noise row is stated at tt alone, and CI did not run it at ss_1v62_m40 or ff_1v98_105. The spec step of that CI run took 1,389 s of wall time for all its rows together.

.. list-table:: Other rows with the 28 µm cascodes and the fifteen VBP stack copies, CI run of commit b0cf5b9, extracted array
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - zout (MΩ)
     - ≥ 8.5
     - 50.0
     - 73.9
     - 20.5
   * - fs_ratio, both ends of VDDA and temperature
     - 98 to 102
     - 99.54 to 100.70
     - 99.44 to 100.62
     - 99.64 to 100.79
   * - vcs_low_supply (V)
     - ≤ 0.95
     - 0.778
     - 0.868
     - 0.688
   * - noise, stretch (LSB rms)
     - ≤ 0.3
     - 0.193
     - not run
     - not run
   * - driver_overlap (ps)
     - 50 to 300
     - 94
     - 184
     - 60
   * - driver_cs_step (mV)
     - ≤ 30
     - 15.0
     - 23.4
     - 10.7
   * - settling (ns)
     - ≤ 15
     - 0.79
     - 1.63
     - 0.63
   * - glitch (pV*s)
     - ≤ 10
     - 0.63
     - 1.17
     - 0.74

Every row holds. Before the copies, ``signoff sim -j 2 signoff/soard.toml zout fullscale noise driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0``, ``signoff sim signoff/soard.toml step --corner tt`` and the same step run at ss_1v62_m40 gave zout and fs_ratio within 0.1 MΩ and 0.01 of the figures above (50.1 MΩ at tt, 99.45 at the low end at ss_1v62_m40), the same vcs_low_supply and driver figures, a noise of 0.187 LSB rms at tt, a settling time of 0.80 and 1.60 ns and a glitch of 0.54 and 0.99 pV*s at tt and ss_1v62_m40, all on the extracted array. The copies thus raised the glitch by 17 to 18 % at both corners and the noise at tt by 3 %. Both stay far inside their limits. Against the 16 µm cascodes, zout rose by 4 to 6 % (47.2, 71.0 and 19.7 MΩ before), since the wider cascode runs at a lower density with more gain, and the CS movement fell by 0.6 to 0.9 mV. With the 28 µm cascodes and before the copies, the step at tt took 1,951 time points, 6,766 iterations and 82 CPU-s, against 1,576 points, 5,888 iterations and 53 CPU-s with the 16 µm cascodes.

Driver on 5 seeds
-----------------

The driver rows driver_overlap and driver_cs_step on 5 fixed seeds at tt, ss_1v62_m40 and ff_1v98_105 now run in ``make mismatch`` (soard/sweeps.py), which adds the sampled rows to its own copy of signoff/soard.toml. Their figures are recorded in "Whole-DAC runs with mismatch" (doc/mismatch.rst), which the target writes, and the plan keeps them out of CI.

Before the fifteen VBP stack copies, a hand-written configuration, build/driver_mismatch.toml, ran the same rows with ``signoff sim -j 2 build/driver_mismatch.toml driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 5``, with the 28 µm cascodes and the 3 by 3 VBC stack of 0.985/0.35 units, on the extracted array. Every seed held both rows. The worst were an overlap of 60 ps at ff_1v98_105, 10 ps above its floor, and a CS movement of 26.1 mV at ss_1v62_m40 (seed 3), 3.9 mV below its limit. Its 18 runs took 758 CPU-s (751 user, 7 system) and 6.4 min of wall time.
