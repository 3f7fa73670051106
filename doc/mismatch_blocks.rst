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

The rows headroom_vbp_mismatch, headroom_vbc_mismatch, headroom_source_vsd_mismatch and headroom_cascode_vsd_mismatch in signoff/soard.toml repeat the headroom rows on 20 fixed seeds at tt, ss_1v62_m40 and ff_1v98_105, each at 1.62 V and -40 C. Every seed must hold. The 60 seeded runs add about 110 CPU-s to CI, under 3 % of its budget of 4,130. The ``signoff sim`` run below, with the 3 nominal runs beside them, took 102 CPU-s (83 user, 19 system) and 54 s of wall time at ``-j 2`` with the 28 µm cascodes.

The figures below come from ``signoff sim -j 2 signoff/soard.toml headroom --corner tt,ss_1v62_m40,ff_1v98_105 --samples 20``, and at sf and fs from ``signoff sim -j 2 build/crossings.toml headroom --corner sf_1v62_m40,fs_1v62_m40 --samples 20``. ``python3 -m soard.crossings --write-only`` writes build/crossings.toml, which adds the skew corners at 1.62 V and -40 C with res and cap nominal. The kit's sf corner has the fast NMOS and the slow PMOS. Mean and sigma are over the 20 seeds, and the worst is the seed furthest towards the limit.

.. list-table:: Headroom rows on 20 seeds, 28 µm cascodes, 3 by 3 stack of 0.985/0.35, 1.62 V, -40 C, extracted array (V)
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
     - 0.0004
     - 0.2661 (4)
   * -
     - ss_1v62_m40
     - 0.2558
     - 0.2559
     - 0.0004
     - 0.2552 (4)
   * -
     - ff_1v98_105
     - 0.2775
     - 0.2775
     - 0.0004
     - 0.2769 (4)
   * -
     - sf
     - 0.2292
     - 0.2292
     - 0.0004
     - 0.2286 (4)
   * -
     - fs
     - 0.3041
     - 0.3041
     - 0.0004
     - 0.3035 (4)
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
     - 0.3290
     - 0.0028
     - 0.3240 (15)
   * -
     - ss_1v62_m40
     - 0.3198
     - 0.3149
     - 0.0028
     - 0.3098 (15)
   * -
     - ff_1v98_105
     - 0.3559
     - 0.3515
     - 0.0027
     - 0.3466 (15)
   * -
     - sf
     - 0.3273
     - 0.3219
     - 0.0029
     - 0.3169 (6)
   * -
     - fs
     - 0.3398
     - 0.3351
     - 0.0028
     - 0.3301 (15)
   * - Smallest cascode VSD ≥ 0.2
     - tt
     - 0.2952
     - 0.2967
     - 0.0085
     - 0.2820 (17)
   * -
     - ss_1v62_m40
     - 0.3149
     - 0.3162
     - 0.0084
     - 0.3014 (17)
   * -
     - ff_1v98_105
     - 0.2727
     - 0.2741
     - 0.0082
     - 0.2599 (17)
   * -
     - sf
     - 0.3298
     - 0.3287
     - 0.0056
     - 0.3166 (17)
   * -
     - fs
     - 0.2615
     - 0.2629
     - 0.0084
     - 0.2484 (17)

All 20 seeds hold every row at all five corners. The tightest are VBC at sf (9.0 mV above its limit, 1.9 sigma from the mean), the source VSD at ss (9.8 mV) and the cascode VSD at fs and ff (48 and 60 mV). The cascode VSD spread comes mostly from the 1 and 2 LSB cascodes (0.875/0.15 and 1.75/0.15, 16 and 11 mV threshold sigma), which no bias change can narrow.

The same seeds on the single 0.85/0.35 device, in ``signoff sim signoff/soard.toml headroom --corner ss_1v62_m40 --samples 20`` before the change, gave VBC from 0.2175 to 0.2488 V (sigma 9.4 mV) and a source VSD from 0.2902 to 0.3182 V, with 9 of the 20 seeds below 0.30 V. Standalone ngspice runs of the decks that signoff wrote, with its start-up file and the process files changed, gave a source VSD down to 0.2776 V and VBC down to 0.1838 V at sf.

With the 16 µm cascodes and the 3 by 3 stack of 0.86/0.35 units, the rows could not all hold at sf. The cascode left only 12 to 16 mV over the 0.50 V that VBC and the source VSD need together, VBC sat at 0.1884 V nominal with all 20 seeds below 0.2 V, and seed 6 left the source VSD at 0.2924 V. The 28 µm cascodes leave 43 mV there, and both rows hold on every seed. doc/failures/vbc-stack.rst keeps the record of the miss.

Effect on the other rows
------------------------

The 28 µm cascodes add capacitance at every source and CS node, and the re-split stack sets VBC 23 to 28 mV higher at every process corner. The short benches and the step were run again at the sign-off corners, without mismatch, to check that no other row moved far. ``signoff sim -j 2 signoff/soard.toml zout fullscale noise driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0``, ``signoff sim signoff/soard.toml step --corner tt`` and the same step run at ss_1v62_m40 gave the figures below, all on the extracted array. The step was not run at ff_1v98_105.

.. list-table:: Other rows with the 28 µm cascodes, extracted array
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - zout (MΩ)
     - ≥ 8.5
     - 50.1
     - 73.9
     - 20.5
   * - fs_ratio, both ends of VDDA and temperature
     - 98 to 102
     - 99.54 to 100.70
     - 99.45 to 100.62
     - 99.64 to 100.79
   * - vcs_low_supply (V)
     - ≤ 0.95
     - 0.778
     - 0.868
     - 0.688
   * - noise, stretch (LSB rms)
     - ≤ 0.3
     - 0.187
     - 0.177
     - 0.190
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
     - 0.80
     - 1.60
     - not run
   * - glitch (pV*s)
     - ≤ 10
     - 0.54
     - 0.99
     - not run

Every row holds. Against the 16 µm cascodes, zout rose by 4 to 6 % (47.2, 71.0 and 19.7 MΩ before), since the wider cascode runs at a lower density with more gain, and the CS movement fell by 0.6 to 0.9 mV. The step at tt took 1,951 time points, 6,766 iterations and 82 CPU-s, against 1,576 points, 5,888 iterations and 53 CPU-s before. The noise row is stated at tt alone, and its figures at ss_1v62_m40 and ff_1v98_105 are for reference.

Driver on 5 seeds
-----------------

The rows driver_overlap and driver_cs_step were run on 5 fixed seeds at the three corners, on a configuration that adds sampled copies of the two rows (``samples = 5`` at tt, ss_1v62_m40 and ff_1v98_105) to signoff/soard.toml. It is written by hand as build/driver_mismatch.toml::

    include = "signoff/soard.toml"

    [[spec]]
    name = "driver_overlap_mismatch"
    figure = "driver.overlap_ps"
    min = 50
    max = 300
    unit = "ps"
    samples = 5
    corners = ["tt", "ss_1v62_m40", "ff_1v98_105"]

    [[spec]]
    name = "driver_cs_step_mismatch"
    figure = "driver.cs_step_mv"
    max = 30
    unit = "mV"
    samples = 5
    corners = ["tt", "ss_1v62_m40", "ff_1v98_105"]

The figures come from ``signoff sim -j 2 build/driver_mismatch.toml driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 5``, with the 28 µm cascodes and the 3 by 3 VBC stack of 0.985/0.35 units. The 18 runs took 758 CPU-s (751 user, 7 system) and 6.4 min of wall time, about 42 s each, so the 15 seeded runs would add about 630 CPU-s to CI, a seventh of its budget of 4,130. The plan keeps driver seeds out of CI, and these rows are not in signoff/soard.toml.

.. list-table:: Driver rows on 5 seeds, 28 µm cascodes, extracted array
   :header-rows: 1

   * - Corner
     - Nominal overlap (ps)
     - Overlap, seeds 1 to 5 (ps)
     - Nominal CS movement (mV)
     - CS movement, seeds 1 to 5 (mV)
   * - tt
     - 93.8
     - 105.0, 101.3, 95.6, 105.0, 95.6
     - 15.0
     - 14.1, 15.5, 16.4, 14.2, 14.6
   * - ss_1v62_m40
     - 183.8
     - 189.4, 180.0, 180.0, 195.0, 185.6
     - 23.4
     - 22.8, 23.8, 26.1, 22.2, 22.1
   * - ff_1v98_105
     - 60.0
     - 63.8, 65.6, 60.0, 63.8, 60.0
     - 10.7
     - 10.4, 11.1, 11.1, 10.4, 10.8

Every seed holds both rows (overlap 50 to 300 ps, CS movement ≤ 30 mV). The worst are an overlap of 60 ps at ff_1v98_105, 10 ps above its floor, and a CS movement of 26.1 mV at ss_1v62_m40 (seed 3), 3.9 mV below its limit. With the 16 µm cascodes the same seed gave 27.0 mV. The overlap is read on the bench's 5 ps maximum step, so it moves in steps of a few picoseconds.
