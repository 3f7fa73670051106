Crossing runs
=============

Sign-off holds the DAC at three corners, tt, ss_1v62_m40 and ff_1v98_105. The specification's ranges (VDDA 1.62 to 1.98 V, -40 to 105 C, any process, res and cap high or low) also allow combinations that none of the three covers, such as slow devices at the hot end or fast devices at the low supply. Each block's shortest bench is run once at these crossings, outside CI, to show that no block stops working between the corners.

Benches and corners
-------------------

Each block is covered by the shortest bench that holds it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Rows
   * - headroom
     - bias_gen, cs_array
     - headroom_vbp, headroom_vbc, headroom_source_vsd, headroom_cascode_vsd
   * - fullscale
     - cs_array, steer_pair, load
     - fs_ratio, vcs_low_supply
   * - zout
     - cs_array, steer_pair (one unary cell)
     - zout
   * - driver
     - latch_driver, steer_pair
     - driver_overlap, driver_overlap_down, driver_cs_step
   * - noise
     - load
     - noise (stretch)

The corner ff_1v62_105 was added after the design review (doc/design_review.rst) found that the specification's fast and hot crossing at the low supply was missing. There the lvt switch's threshold is lowest, so the on switch sits deepest in triode.

VDDD and VDDDRV follow VDDA at every crossing. The skew corners run only the headroom and driver benches, because they press the bias split and the driver's crossing. The other benches hold PMOS devices and resistors, which ss and ff bound. The kit's sf corner has the fast NMOS and the slow PMOS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Res and cap
     - Benches
   * - ss_1v62_105
     - ss
     - 1.62 V
     - 105 C
     - high
     - all five
   * - ff_1v62_m40
     - ff
     - 1.62 V
     - -40 C
     - low
     - all five
   * - ff_1v62_105
     - ff
     - 1.62 V
     - 105 C
     - high
     - all five
   * - ff_1v80_27_res_high
     - ff
     - 1.80 V
     - 27 C
     - high
     - all five
   * - ss_1v80_27_res_low
     - ss
     - 1.80 V
     - 27 C
     - low
     - all five
   * - sf_1v62_m40
     - sf
     - 1.62 V
     - -40 C
     - nominal
     - headroom, driver
   * - fs_1v62_m40
     - fs
     - 1.62 V
     - -40 C
     - nominal
     - headroom, driver

The package, the ramp and the driver at the crossings
-----------------------------------------------------

``python3 -m soard.crossings --parallel 2 --jobs 1`` (what ``make crossings`` runs, two corners at a time) ran every corner of the table above on commit 99892d5, with the on-chip decoupling, the column load on die-side VSSA and the lengthened driver pull-ups. It ran the step bench in the package at ss_1v62_105 and ff_1v62_m40, the coarse ramp with the model's agreement at ss_1v62_105, ff_1v62_m40 and ff_1v62_105, and the driver at ff_1v98_m40 as well. The whole DAC ran on the extracted array, with the other blocks as schematics and without mismatch.

.. list-table:: Step in the package, the worse of OUTP against die-side VSSA and against the bench's ground
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Glitch (pV·s)
     - Feedthrough (LSB)
     - SEQ high: settling, glitch, feedthrough
   * - ss_1v62_105
     - 2.30
     - 1.38
     - 0.243
     - 2.63 ns, 1.24 pV·s, 0.162 LSB
   * - ff_1v62_m40
     - 1.94
     - 1.38
     - 0.388
     - 1.93 ns, 1.20 pV·s, 0.361 LSB

.. list-table:: Coarse ramp and the model's agreement
   :header-rows: 1

   * - Corner
     - INL over 64 codes (LSB)
     - Model against the DAC (LSB)
     - Static part alone (LSB)
   * - ss_1v62_105
     - 0.317
     - 0.111
     - 0.198
   * - ff_1v62_m40
     - 0.143
     - 0.013
     - 0.049
   * - ff_1v62_105
     - 0.875
     - 0.152
     - 0.571

The agreement misses the plan's 0.1 LSB at the two hot crossings, as recorded in Model and agreement and listed in ``signoff/pending``. Because the crossing configuration includes signoff/soard.toml, its summary also judges model_conductance, a row that CI holds at tt alone, against these crossings, and lists it as missed there. The driver overlaps lay between 71.8 ps (OUTP to OUTN at ff_1v98_m40) and 222.1 ps (OUTP to OUTN at sf_1v62_m40), and the CS movement at 26.5 mV at most (sf_1v62_m40), at every corner of the run. The cascode VSD at ff_1v62_105 is 0.160 V, the miss listed as crossing-ff-hot-cascode.

How to run them
---------------

``make crossings`` runs ``python3 -m soard.crossings``. The script writes build/crossings.toml, which includes signoff/soard.toml and adds the seven corners, then runs ``signoff sim -j JOBS build/crossings.toml BENCHES --corner NAME --samples 0 --at vdd=V --at temp=T --out build/signoff/crossings.NAME`` for each corner. It pins the supply and temperature to the corner's own, because the headroom rows and vcs_low_supply carry ``at = {vdd = 1.62, temp = -40}`` and fs_ratio its grid of both supply and temperature ends, which would otherwise replace them. JOBS is 2 unless you set it, and ``python3 -m soard.crossings --jobs 1`` runs one simulation at a time. The script writes build/crossings/summary.csv and lists the rows that missed. The run below used one job and took about 20 min of wall time for the seven corners, while other simulations shared the machine. Its CPU time was not recorded. An earlier ``make crossings`` run of the first six corners, before the fifteen VBP stack copies, took 5 min 50 s of wall time and 420 CPU-s (403 user, 17 system) at ``-j 2``, with make's rtl and layout steps, on an 8-core machine shared with other runs.

Results
-------

The figures below come from one ``make crossings JOBS=2`` run on commit e0826bc, with the latch_driver's output stages on their own supply pair (VDDDRV and VSSDRV) and every supply and ground pin of every bench through 1 Ω, as described in Clock feedthrough and the drivers' supply pair. It took 9.7 min of wall time and 12.1 CPU-min. Every figure moved from the run on commit b0cf5b9 with ideal grounds by at most 2 mV or 1 %, and the driver bench now prints the overlap of both changes, where that run gave the shorter only. Every bench simulated the extracted array (capacitance only), since signoff/soard.toml gives cs_array its layout, with the other blocks as schematics. Each row is read at the corner's own supply and temperature, so the headroom rows at 1.80 V or 105 C do not compare with their sign-off figures at 1.62 V and -40 C.

.. list-table:: Crossing runs, nominal (no mismatch), extracted array
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v62_105
     - ff_1v62_m40
     - ff_1v62_105
     - ff_1v80_27_res_high
     - ss_1v80_27_res_low
     - sf_1v62_m40
     - fs_1v62_m40
   * - fs_ratio
     - 98 to 102
     - 100.30
     - 99.64
     - 100.43
     - 100.27
     - 100.12
     - not run
     - not run
   * - vcs_low_supply (V)
     - ≤ 0.95
     - 0.745
     - 0.688
     - 0.679
     - 0.690
     - 0.800
     - not run
     - not run
   * - zout (MΩ)
     - ≥ 8.5
     - 44.8
     - 29.4
     - 15.8
     - 24.0
     - 87.8
     - not run
     - not run
   * - noise, stretch (LSB rms)
     - ≤ 0.3
     - 0.174
     - 0.200
     - 0.163
     - 0.168
     - 0.211
     - not run
     - not run
   * - headroom_vbp (V)
     - ≥ 0.2
     - 0.428
     - 0.276
     - 0.450
     - 0.534
     - 0.512
     - 0.228
     - 0.303
   * - headroom_vbc (V)
     - ≥ 0.2
     - 0.436
     - 0.318
     - 0.509
     - 0.582
     - 0.512
     - 0.214
     - 0.353
   * - headroom_source_vsd (V)
     - ≥ 0.30
     - 0.412
     - 0.356
     - 0.472
     - 0.441
     - 0.380
     - 0.327
     - 0.340
   * - headroom_cascode_vsd (V)
     - ≥ 0.2
     - 0.212
     - 0.272
     - **0.160, missed**
     - 0.372
     - 0.429
     - 0.329
     - 0.260
   * - driver_overlap, OUTN to OUTP (ps)
     - 50 to 300
     - 195
     - 150
     - 165
     - 105
     - 129
     - 201
     - 156
   * - driver_overlap_down, OUTP to OUTN (ps)
     - 50 to 300
     - 165
     - 135
     - 144
     - 90
     - 109
     - 189
     - 135
   * - driver_cs_step (mV)
     - ≤ 30
     - 16.9
     - 21.0
     - 16.3
     - 13.4
     - 17.2
     - 25.1
     - 19.4

The state rows of the fullscale, zout and noise benches held at all five corners that ran them. Every off gate sat at VDDA and every on gate within 10 nV of ground. The table below gives the full-scale output V(1023) of the fullscale bench at the first five corners, and that of the coarse ramp run at ff_1v62_105 that is described further down. At ff_1v62_105 the fullscale bench gives 0.8 mV above the 0.59 V budget this note has used for res high at 105 C. No row in signoff/soard.toml judges V(1023), and vcs_low_supply holds there.

.. list-table:: Full-scale output V(1023) at the crossings, extracted array
   :header-rows: 1

   * - Corner
     - Bench
     - V(1023) (V)
   * - ss_1v62_105
     - fullscale
     - 0.588
   * - ff_1v62_m40
     - fullscale
     - 0.412
   * - ff_1v62_105
     - fullscale
     - 0.591
   * - ff_1v80_27_res_high
     - fullscale
     - 0.566
   * - ss_1v80_27_res_low
     - fullscale
     - 0.423
   * - ff_1v62_105
     - ramp
     - 0.590

Every block works at every crossing. Every row holds except headroom_cascode_vsd at ff_1v62_105.

Driver with the longer pull-ups
-------------------------------

The driver rows in the table above come from the bench that integrated a sampled boolean and from the latch_driver before its slow-start pull-ups were lengthened (doc/failures/driver-overlap-margin.rst). The driver bench was run again at every corner and crossing on commit a1dccb6, which holds the new driver and the bench that measures the overlap between interpolated crossings, with ``signoff sim build/crossings.toml driver --corner NAME,... --samples 0 -j 3``. The array is extracted (capacitance only), the latch_driver and steer_pair are schematics, and there is no mismatch. The figures below are read from each run's log. That commit's bench looked for a second crossing with measures that were meant to find nothing, and signoff voids a run whose figures rest on a failed measure, so it judged no row. Commit 60265f6 makes the same check with measures that always succeed, and its run at tt gave the same figures. Every figure lies within its row's limits, and the gate crossing stays between 0 and 0.1 V.

.. list-table:: Driver bench at every corner and crossing, commit a1dccb6, no mismatch
   :header-rows: 1

   * - Corner
     - OUTN to OUTP (ps)
     - OUTP to OUTN (ps)
     - CS movement (mV)
     - Gate crossing (V)
   * - tt
     - 124.6
     - 124.9
     - 16.4
     - 0.028
   * - ss_1v62_m40
     - 217.4
     - 217.0
     - 24.7
     - 0.006
   * - ff_1v98_105
     - 84.4
     - 86.6
     - 12.5
     - 0.057
   * - ss_1v62_105
     - 210.6
     - 219.6
     - 18.9
     - 0.037
   * - ff_1v62_m40
     - 160.8
     - 166.0
     - 22.5
     - 0.008
   * - ff_1v62_105
     - 183.1
     - 194.2
     - 18.2
     - 0.040
   * - ff_1v98_m40
     - 73.7
     - 71.8
     - 14.7
     - 0.020
   * - ff_1v80_27_res_high
     - 116.3
     - 118.6
     - 14.8
     - 0.029
   * - ss_1v80_27_res_low
     - 141.4
     - 138.8
     - 18.9
     - 0.026
   * - sf_1v62_m40
     - 216.8
     - 222.1
     - 26.5
     - 0.003
   * - fs_1v62_m40
     - 167.4
     - 169.8
     - 20.9
     - 0.013

The limits are 50 to 300 ps for each overlap and 30 mV for the CS movement. The driver on 20 seeds at the fast and slow points is recorded in doc/mismatch.rst (Driver under mismatch).

The cascode miss at ff_1v62_105
-------------------------------

At ff_1v62_105 the smallest cascode VSD of the 36 cells, with every CS node forced to 0.95 V, is 0.160 V against the 0.2 V of headroom_cascode_vsd. This is a miss at that crossing. The row is stated at 1.62 V and -40 C, where it holds at every sign-off corner, but the crossing reads it at 105 C, and there it does not hold.

The same run shows that the block still works there. The fullscale bench puts the highest CS node voltage with every cell on at 0.678 V, so in operation the cascode keeps about 0.27 V more VSD than the bench's case at 0.95 V gives it. The zout bench gives 15.8 MΩ against the 8.5 MΩ limit, fs_ratio is 100.43 and VBC is 0.510 V.

The miss is listed in signoff/pending as crossing-ff-hot-cascode, and it is not mended.

The coarse ramp was run once at this corner, on commit b0cf5b9 with ideal grounds and before the drivers' supply pair, with ``signoff sim build/crossings.toml ramp --corner ff_1v62_105``, on the extracted array with the other blocks as schematics and without mismatch.

.. list-table:: Coarse ramp at ff_1v62_105, extracted array
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - inl64_lsb (LSB)
     - ≤ 1.5 (ramp_corners)
     - 0.871
   * - fs_v, V(1023) (V)
     - none
     - 0.590
   * - vbp_drift_mv (mV)
     - -1 to 1 (state_ramp_vbp)
     - 0.058
   * - tran_points
     - none
     - 11,912

The ramp's rows hold there. Its INL is about four times the 0.220 LSB that the CI run of commit b0cf5b9 gave at ff_1v98_105, and higher than its 0.135 LSB at tt and 0.147 LSB at ss_1v62_m40. The ramp's transient took 498 CPU-s by ngspice's own count.

Most of that error is static. The same ramp with VBP held by a 1 µF capacitor, an experiment copy of the deck like ``rampholdvbp`` of Coarse-ramp INL (``signoff sim`` of a build/ configuration that adds this corner), gave 0.615 LSB, so the VBP term is about 0.26 LSB and the static part about 0.6 LSB. At this crossing the lvt switch's threshold is lowest, the output reaches 0.59 V with the resistors high, and zout at 0.5 V is down to 15.8 MΩ, so the output-conductance bow is about twice that at ff_1v98_105. The split was not taken further. The INL stays inside its 1.5 LSB limit, but it is over the 0.5 LSB that the plan allows for systematic error, so it stands in signoff/pending as crossing-ff-hot-ramp and is not mended.

Margins
-------

The sf corner at 1.62 V and -40 C missed with the 16 µm cascodes, where VBC was 0.188 V against its 0.2 V floor. The 28 µm cascodes leave 43 mV over the 0.50 V that VBC and the source VSD need together there, and the re-split stack gives VBC 0.215 V and the source VSD 0.327 V. Both hold on 20 seeds as well (doc/mismatch_blocks.rst), and doc/failures/vbc-stack.rst keeps the record of the miss.

Apart from the miss at ff_1v62_105, the closest figure is the cascode VSD at ss_1v62_105, 0.213 V, which was 0.232 V with the 16 µm cascodes. It belongs to cell 31, whose 0.875 µm cascode needs about 45 mV less VSG than the unary cascodes at the same density. Before the fifteen VBP stack copies, on 20 seeds, ``signoff sim -j 2 build/crossings.toml headroom --corner ss_1v62_105 --samples 20 --at vdd=1.62 --at temp=105`` put the worst seed at 0.2004 V on the extracted array. The same run with ``--schematic``, whose draws differ, left 3 of the 20 seeds below 0.2 V, the lowest at 0.1919 V, where the same schematic run with the 16 µm cascodes gave 0.2055 V. These seeded runs were not repeated with the copies. The headroom budget is stated at -40 C, so this is a margin to watch rather than a miss. Keeping the 1 and 2 LSB cascodes at their old 0.5 and 1 µm raised that worst seed to 0.227 V on the schematic, but their mismatch then took the source VSD at sf down to 0.275 V, so the cascodes stay at one density.

Two more figures sit closer to their limits than at the sign-off corners. The CS movement at sf_1v62_m40 is 26.5 mV against 30 mV with the longer pull-ups (25.1 mV before). The output impedance at ff_1v62_105 (15.8 MΩ), ff_1v80_27_res_high (24.0 MΩ) and ff_1v62_m40 (29.4 MΩ) is above the 8.5 MΩ limit but below the plan's 30 MΩ design target, as at ff_1v98_105. The figure at ff_1v62_105 is the lowest in the table above, and below the 20.5 MΩ that the CI run gave at ff_1v98_105.

Not run
-------

The step bench, which holds the drivers' supply pair, was run at two crossings on the same commit with ``signoff sim build/crossings.toml step --corner NAME --samples 0 --at vdd=1.62 --at temp=T``, on the extracted array with every supply and ground through 1 Ω. Both hold every step row.

.. list-table:: Step at two crossings, extracted array
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1v62_105
     - ff_1v62_m40
   * - settle_ns
     - ≤ 15
     - 2.21
     - 1.11
   * - glitch_pvs
     - ≤ 10
     - 1.42
     - 0.74
   * - feedthrough_lsb (at 512, at 1023)
     - ≤ 0.5
     - 0.087 (0.061, -0.087)
     - 0.051 (0.051, -0.032)
   * - Time points, iterations
     - none
     - 2,507, 8,335
     - 2,621, 8,770

The power and decoder benches were not run at the crossings, and the coarse ramp was run at ff_1v62_105 alone. The crossings ran without mismatch, except the seeded headroom runs at sf and fs in doc/mismatch_blocks.rst and the earlier seeded runs at ss_1v62_105 above. No seeded run was made at ff_1v62_105. The fullscale, zout and noise benches were not run at sf and fs, and no crossing combines res and cap with the skew corners.
