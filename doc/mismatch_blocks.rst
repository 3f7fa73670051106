Block rows under mismatch
=========================

Two blocks hold project rows whose margin is small enough for threshold mismatch to matter. They are the bias, with the headroom rows at 1.62 V and -40 C, and the low-crossing driver, with its overlap and CS movement at midscale. This note gives their figures on fixed mismatch seeds. Mismatch comes from the kit's ``_mm`` models, which vary the threshold alone. Every figure here was simulated on the extracted array (capacitance only), with bias_gen, the steering pair, the latch_driver and the load as schematics, because signoff/soard.toml gives cs_array its layout.

VBC stack
---------

The VBC stack in bias_gen is a triode top device above a diode that copies the array's cascode at its current density. The top device sets how 1.62 V at -40 C is shared between VBC and the source VSD of the array. Both rows are lower bounds, and their sum is fixed by the cascode's VSG, so any shift of VBC is taken from the source VSD.

The earlier top device was one 0.85/0.35 pfet_01v8. Its threshold sigma is 10.7 mV by the kit's figure, and it moved VBC by 9.4 mV rms. The diode and the VBC sink together move VBC by only about 1 mV rms, because the triode device, whose gate sits on VBC, takes most of their error back. The cascodes of the unary cells (16/0.15, 3.8 mV each) take the smallest source VSD of the 36 cells about 5 mV below its nominal value.

You cannot enlarge the top device as one longer transistor without losing the cascode tracking. In standalone ngspice runs of the headroom deck that signoff wrote (nominal, 1.62 V, -40 C, with the process files changed), at about the same VBC at ss, a 1.2/0.5 device left the cascode VSD at 0.227 V at ff and 0.206 V at fs, and 3/1 left 0.212 and 0.188 V, against 0.255 and 0.235 V for 0.85/0.35. A series string of four 3.6/0.35 units did the same. A 3 by 3 array of short units, three strings of three in series, keeps most of the tracking and cuts the threshold sigma to a third. Its units are 0.86/0.35, a little wider than the single device, so that VBC sits 13 mV lower at ss and the source VSD has room for the cascode spread.

Headroom on 20 seeds
--------------------

The rows headroom_vbp_mismatch, headroom_vbc_mismatch, headroom_source_vsd_mismatch and headroom_cascode_vsd_mismatch in signoff/soard.toml repeat the headroom rows on 20 fixed seeds at tt, ss_1v62_m40 and ff_1v98_105, each at 1.62 V and -40 C. Every seed must hold. The 60 seeded runs add about 110 CPU-s to CI, under 3 % of its budget of 4,130. The ``signoff sim`` run below, with the 3 nominal runs beside them, took 115 CPU-s (90 user, 25 system) and 65 s of wall time at ``-j 2``.

The figures below come from ``signoff sim -j 2 signoff/soard.toml headroom --corner tt,ss_1v62_m40,ff_1v98_105 --samples 20``, and at sf and fs from ``signoff sim -j 2 build/crossings.toml headroom --corner sf_1v62_m40,fs_1v62_m40 --samples 20``. ``python3 -m soard.crossings --write-only`` writes build/crossings.toml, which adds the skew corners at 1.62 V and -40 C with res and cap nominal. The kit's sf corner has the fast NMOS and the slow PMOS. Mean and sigma are over the 20 seeds, and the worst is the seed furthest towards the limit.

.. list-table:: Headroom rows on 20 seeds, 3 by 3 stack of 0.86/0.35, 1.62 V, -40 C, extracted array (V)
   :header-rows: 1

   * - Row, limit
     - Corner
     - Nominal
     - Mean
     - Sigma
     - Worst (seed)
   * - VBP ≥ 0.2
     - tt
     - 0.2666
     - 0.2666
     - 0.0006
     - 0.2652 (15)
   * -
     - ss_1v62_m40
     - 0.2558
     - 0.2558
     - 0.0006
     - 0.2544 (15)
   * -
     - ff_1v98_105
     - 0.2775
     - 0.2775
     - 0.0006
     - 0.2761 (15)
   * -
     - sf
     - 0.2291
     - 0.2291
     - 0.0006
     - 0.2278 (15)
   * -
     - fs
     - 0.3041
     - 0.3041
     - 0.0006
     - 0.3027 (15)
   * - VBC ≥ 0.2
     - tt
     - 0.2598
     - 0.2597
     - 0.0036
     - 0.2529 (17)
   * -
     - ss_1v62_m40
     - 0.2230
     - 0.2229
     - 0.0036
     - 0.2162 (17)
   * -
     - ff_1v98_105
     - 0.2963
     - 0.2962
     - 0.0036
     - 0.2895 (17)
   * -
     - sf
     - 0.1884
     - 0.1883
     - 0.0035
     - 0.1818 (17), all 20 below
   * -
     - fs
     - 0.3310
     - 0.3309
     - 0.0036
     - 0.3242 (17)
   * - Smallest source VSD ≥ 0.30
     - tt
     - 0.3295
     - 0.3241
     - 0.0029
     - 0.3197 (15)
   * -
     - ss_1v62_m40
     - 0.3172
     - 0.3116
     - 0.0029
     - 0.3072 (15)
   * -
     - ff_1v98_105
     - 0.3503
     - 0.3451
     - 0.0028
     - 0.3408 (15)
   * -
     - sf
     - 0.3241
     - 0.3155
     - 0.0065
     - 0.2924 (6), 1 below
   * -
     - fs
     - 0.3342
     - 0.3288
     - 0.0028
     - 0.3244 (15)
   * - Smallest cascode VSD ≥ 0.2
     - tt
     - 0.2817
     - 0.2829
     - 0.0104
     - 0.2641 (19)
   * -
     - ss_1v62_m40
     - 0.3137
     - 0.3109
     - 0.0077
     - 0.2959 (19)
   * -
     - ff_1v98_105
     - 0.2406
     - 0.2426
     - 0.0116
     - 0.2234 (19)
   * -
     - sf
     - 0.3359
     - 0.3287
     - 0.0074
     - 0.3144 (19)
   * -
     - fs
     - 0.2217
     - 0.2237
     - 0.0116
     - 0.2044 (19)

All 20 seeds hold every row at tt, ss_1v62_m40 and ff_1v98_105. The tightest are the source VSD at ss (7.2 mV above its limit, 4 sigma from the mean) and the cascode VSD at ff (23 mV). The cascode VSD spread comes from the 1 and 2 LSB cascodes (0.5/0.15 and 1/0.15, 21 and 15 mV threshold sigma), which no bias change can narrow.

The same seeds on the single 0.85/0.35 device, in ``signoff sim signoff/soard.toml headroom --corner ss_1v62_m40 --samples 20`` before the change, gave VBC from 0.2175 to 0.2488 V (sigma 9.4 mV) and a source VSD from 0.2902 to 0.3182 V, with 9 of the 20 seeds below 0.30 V. Standalone ngspice runs of the decks that signoff wrote, with its start-up file and the process files changed, gave a source VSD down to 0.2776 V and VBC down to 0.1838 V at sf.

At sf the rows cannot all hold under mismatch. The cascode leaves only 12 to 16 mV over the 0.50 V that VBC and the source VSD need together, while the unary cascode spread alone takes about 5 mV and each sigma of VBC moves the two rows apart. The new stack trades sf's nominal VBC (0.203 to 0.188 V) for the seeds at ss, where the rows run in CI. A miss at sf is recorded in doc/failures/vbc-stack.rst, with the changes that would make room.

Effect on the other rows
------------------------

The new stack sets VBC 13 to 17 mV lower at every process corner, which shortens each cascode's VSD by as much. The short benches and the step were run again at the three sign-off corners, without mismatch, to check that no other row moved far. ``signoff sim -j 2 signoff/soard.toml zout fullscale noise --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0`` and ``signoff sim -j 2 signoff/soard.toml step --corner tt,ss_1v62_m40`` gave the figures below, all on the extracted array. The step was not run at ff_1v98_105.

.. list-table:: Other rows with the 3 by 3 stack, extracted array
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - zout (MΩ)
     - ≥ 8.5
     - 47.2
     - 71.0
     - 19.7
   * - fs_ratio, both ends of VDDA and temperature
     - 98 to 102
     - 99.56 to 100.71
     - 99.46 to 100.62
     - 99.66 to 100.80
   * - vcs_low_supply (V)
     - ≤ 0.95
     - 0.778
     - 0.868
     - 0.688
   * - noise, stretch (LSB rms)
     - ≤ 0.3
     - 0.187
     - 0.177
     - 0.191
   * - settling (ns)
     - ≤ 15
     - 0.80
     - 1.70
     - not run
   * - glitch (pV*s)
     - ≤ 10
     - 0.57
     - 1.12
     - not run

Every row holds. The CI run on the extracted array with the single device gave settling of 0.79 to 1.71 ns and glitch of 0.49 to 1.13 pV*s over the three corners, and the new figures lie inside that range. The noise row is stated at tt alone, and its figures at ss_1v62_m40 and ff_1v98_105 are for reference.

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

The figures come from ``signoff sim -j 2 build/driver_mismatch.toml driver --corner tt,ss_1v62_m40,ff_1v98_105 --samples 5``, with the 3 by 3 VBC stack. The 18 runs took 884 CPU-s, about 49 s each, so the 15 seeded runs would add about 740 CPU-s to CI, a sixth of its budget of 4,130. The plan keeps driver seeds out of CI, and these rows are not in signoff/soard.toml.

.. list-table:: Driver rows on 5 seeds, extracted array
   :header-rows: 1

   * - Corner
     - Nominal overlap (ps)
     - Overlap, seeds 1 to 5 (ps)
     - Nominal CS movement (mV)
     - CS movement, seeds 1 to 5 (mV)
   * - tt
     - 93.8
     - 105.0, 95.6, 95.6, 105.0, 95.6
     - 15.6
     - 14.8, 16.1, 17.1, 14.9, 15.3
   * - ss_1v62_m40
     - 180.0
     - 189.4, 174.4, 180.0, 195.0, 185.6
     - 24.3
     - 23.6, 24.6, 27.0, 23.1, 23.1
   * - ff_1v98_105
     - 60.0
     - 60.0, 60.0, 60.0, 63.8, 60.0
     - 11.3
     - 11.0, 11.7, 11.6, 11.0, 11.4

Every seed holds both rows (overlap 50 to 300 ps, CS movement ≤ 30 mV). The worst are an overlap of 60 ps at ff_1v98_105, 10 ps above its floor, and a CS movement of 27.0 mV at ss_1v62_m40 (seed 3), 3 mV below its limit. The overlap is read on the bench's 5 ps maximum step, so it moves in steps of a few picoseconds.
