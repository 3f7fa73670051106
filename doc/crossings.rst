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
     - driver_overlap, driver_cs_step
   * - noise
     - load
     - noise (stretch)

VDDD follows VDDA at every crossing. The skew corners run only the headroom and driver benches, because they press the bias split and the driver's crossing. The other benches hold PMOS devices and resistors, which ss and ff bound. The kit's sf corner has the fast NMOS and the slow PMOS.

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

How to run them
---------------

``make crossings`` runs ``python3 -m soard.crossings``. The script writes build/crossings.toml, which includes signoff/soard.toml and adds the six corners, then runs ``signoff sim -j 2 build/crossings.toml BENCHES --corner NAME --samples 0 --at vdd=V --at temp=T --out build/signoff/crossings.NAME`` for each corner. It pins the supply and temperature to the corner's own, because the headroom rows and vcs_low_supply carry ``at = {vdd = 1.62, temp = -40}`` and fs_ratio its grid of both supply and temperature ends, which would otherwise replace them. It writes build/crossings/summary.csv and lists the rows that missed. One run took 5 min 21 s of wall time and 385 CPU-s on an 8-core machine shared with other runs.

Results
-------

The figures below come from one ``make crossings`` run with the 3 by 3 VBC stack. Every bench simulated the extracted array (capacitance only), since signoff/soard.toml gives cs_array its layout, with the other blocks as schematics. Each row is read at the corner's own supply and temperature, so the headroom rows at 1.80 V or 105 C do not compare with their sign-off figures at 1.62 V and -40 C.

.. list-table:: Crossing runs, nominal (no mismatch), extracted array
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v62_105
     - ff_1v62_m40
     - ff_1v80_27_res_high
     - ss_1v80_27_res_low
     - sf_1v62_m40
     - fs_1v62_m40
   * - fs_ratio
     - 98 to 102
     - 100.30
     - 99.66
     - 100.28
     - 100.13
     - not run
     - not run
   * - vcs_low_supply (V)
     - ≤ 0.95
     - 0.745
     - 0.688
     - 0.690
     - 0.800
     - not run
     - not run
   * - zout (MΩ)
     - ≥ 8.5
     - 39.7
     - 28.4
     - 23.1
     - 81.7
     - not run
     - not run
   * - noise, stretch (LSB rms)
     - ≤ 0.3
     - 0.170
     - 0.195
     - 0.164
     - 0.205
     - not run
     - not run
   * - headroom_vbp (V)
     - ≥ 0.2
     - 0.429
     - 0.277
     - 0.535
     - 0.513
     - 0.229
     - 0.304
   * - headroom_vbc (V)
     - ≥ 0.2
     - 0.410
     - 0.296
     - 0.561
     - 0.485
     - **0.188, missed**
     - 0.331
   * - headroom_source_vsd (V)
     - ≥ 0.30
     - 0.397
     - 0.350
     - 0.429
     - 0.372
     - 0.324
     - 0.334
   * - headroom_cascode_vsd (V)
     - ≥ 0.2
     - 0.232
     - 0.241
     - 0.364
     - 0.442
     - 0.336
     - 0.222
   * - driver_overlap (ps)
     - 50 to 300
     - 165
     - 135
     - 90
     - 109
     - 186
     - 135
   * - driver_cs_step (mV)
     - ≤ 30
     - 17.6
     - 21.9
     - 14.0
     - 18.1
     - 26.1
     - 20.2

The state rows of the fullscale, zout and noise benches held at all four corners that ran them. Every off gate sat at VDDA and every on gate within 10 nV of ground. The full-scale output V(1023) of the fullscale bench was 0.588, 0.412, 0.566 and 0.423 V at the first four corners, so res high at 105 C stays inside the 0.59 V budget.

Every block works at every crossing, and every row holds except VBC at sf.

Misses and margins
------------------

VBC at sf_1v62_m40 is 0.188 V against its 0.2 V floor. The 3 by 3 VBC stack that holds the headroom rows on 20 seeds at ss_1v62_m40 set VBC 13 to 17 mV lower at every process corner, and sf had only 3 mV of margin before. No split of the stack can hold both VBC and the source VSD at sf under mismatch, so the miss is reported and not mended. doc/mismatch_blocks.rst has the seeded figures and doc/failures/vbc-stack.rst the changes in the array that would make room.

Three figures sit closer to their limits than at the sign-off corners. The cascode VSD at ss_1v62_105 is 0.232 V and at fs_1v62_m40 0.222 V, where the 1 and 2 LSB cascodes' mismatch took up to about 20 mV off the smallest one in the 20-seed runs. The CS movement at sf_1v62_m40 is 26.1 mV against 30 mV. The output impedance at ff_1v62_m40 and ff_1v80_27_res_high (28.4 and 23.1 MΩ) is above the 8.5 MΩ limit but below the plan's 30 MΩ design target, as at ff_1v98_105.

Not run
-------

The whole-DAC benches (ramp, step and power) and the decoder bench were not run at the crossings. The crossings ran without mismatch, except the seeded headroom runs at sf and fs in doc/mismatch_blocks.rst. The fullscale, zout and noise benches were not run at sf and fs, and no crossing combines res and cap with the skew corners.
