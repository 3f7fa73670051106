Driver overlap without margin under mismatch
============================================

The latch_driver must keep both switches of a unary cell at 25 % or more of the cell current for 50 to 300 ps at each change. Every one of the 36 latch_drivers draws its own mismatch, so 20 seeds stand for 720 draws, and the nominal overlap must be at least 50 ps + 3.7 sigma + the measure's step error at the fastest point (ff, 1.98 V, -40 C) and at most 300 ps - 3.7 sigma at the slowest (ss and sf, 1.62 V, -40 C).

The design review (S9, P10) found the change from OUTP to OUTN at 50.6 to 60 ps on 10 seeds at ff, 1.98 V, -40 C (sigma 3.4 ps) and at 54 to 66 ps at ff_1v98_105, from a bench that integrated a sampled boolean and so moved in steps of about 5 ps. Those seeded figures are the review's and were not run again here.

Measure
-------

The driver bench now takes each overlap from two interpolated crossing times: the turning-on switch's current rising through a quarter of the cell current and the turning-off switch's current falling through it. The bench stops with an error if either crossing is missing, lies outside its change's window or happens twice.

The old driver was run with the new bench (commit 2a45333, latch_driver of 6dee042) through a configuration in build/ that includes signoff/soard.toml, adds the crossing corners of soard/crossings.py and a copy of the deck at a 2.5 ps maximum step (``signoff sim CONFIG driver driver_fine --corner tt,ff_1v98_m40,ff_1v98_105 -j 3``, then ``driver --corner ss_1v62_m40,sf_1v62_m40,fs_1v62_m40``). The array is extracted (capacitance only), and the latch_driver and steer_pair are schematics. There is no mismatch. The figures are read from the run logs, because this first bench looked for a second crossing with measures meant to find nothing, which voids signoff's row verdicts (commit 60265f6 replaces them).

.. list-table:: Old driver, new measure, no mismatch
   :header-rows: 1

   * - Corner
     - OUTN to OUTP, 5 ps step (ps)
     - OUTP to OUTN, 5 ps step (ps)
     - OUTN to OUTP, 2.5 ps step (ps)
     - OUTP to OUTN, 2.5 ps step (ps)
   * - tt
     - 114.0
     - 96.2
     - 113.9
     - 96.0
   * - ff_1v98_m40
     - 68.2
     - 54.3
     - 67.2
     - 54.7
   * - ff_1v98_105
     - 74.4
     - 60.1
     - 74.4
     - 60.0
   * - ss_1v62_m40
     - 203.6
     - 182.0
     -
     -
   * - sf_1v62_m40
     - 202.9
     - 186.0
     -
     -

At tt the integrated boolean had given 114.4 and 93.8 ps. The change from OUTP to OUTN is the shorter one at every corner, by 14 ps at ff, 1.98 V, -40 C. With a sigma of 3.4 ps its floor there is 50 + 12.6 + 1.1 = 63.7 ps, so 54.3 ps misses it by about 9 ps.

Attempts
--------

Each attempt changed one or two devices of a copy of spice/latch_driver.spice, run through a copy of signoff/soard.toml whose latch_driver cell pointed at that copy (``signoff sim CONFIG driver --corner ff_1v98_m40 --samples 0``), on the same bench and array as above.

.. list-table:: Resizing attempts at ff_1v98_m40, no mismatch
   :header-rows: 1

   * - Change
     - OUTN to OUTP (ps)
     - OUTP to OUTN (ps)
     - CS movement (mV)
   * - None
     - 68.2
     - 54.3
     - 13.5
   * - SWB sense pfet XD1P 1 to 0.7 µm wide
     - 66.4
     - 60.9
     - 13.5
   * - SW slow-start pfet XA2P 0.5 to 0.65 µm long
     - 68.2
     - 71.2
     - 13.5
   * - XA2P 0.5 to 0.8 µm long
     - 67.5
     - 88.9
     - 16.7
   * - XA2P 0.65 µm and SWB slow-start pfet XB2P 0.6 µm long
     - 79.4
     - 71.1
     - 15.9

A longer slow-start pull-up delays the rising gate of the switch that turns off, and it acts on one change only, so the two lengths balance the two changes. With XA2P at 0.65 µm alone the slow points gave 203.8 and 216.9 ps at ss_1v62_m40 and 203.1 and 222.1 ps at sf_1v62_m40, about 80 ps under the ceiling.

Fix
---

XA2P is 0.65 µm long and XB2P 0.55 µm (both were 0.5 µm), in commit a1dccb6. No transistor was added, so the DAC keeps its 2,090 transistors. At every corner and crossing, without mismatch, both overlaps lie between 71.8 ps (ff_1v98_m40) and 222.1 ps (sf_1v62_m40), the CS movement is at most 26.5 mV (sf_1v62_m40) and the gate crossing lies between 0.003 and 0.057 V (doc/crossings.rst, Driver with the longer pull-ups).

Under mismatch
--------------

On 20 seeds one run at sf_1v62_m40 (seed 4) started with both latches the wrong way round, and the bench stopped on its start-state check. Every run of the bench at that corner went through gmin stepping, which drops nodesets, so the bench now holds the latch and output nodes with ``.ic`` (without uic) in commit 39f67eb. The other seeds gave the same figures as before.

The record of ``python3 -m soard.sweeps driver --seeds 20 --jobs 3`` on commit 39f67eb is in doc/mismatch.rst (Driver under mismatch). It holds the step check, every seed and the rule's margins. The figures below are taken from it. The floor is 50 ps + 3.7 sigma + 0.81 ps of step error, and the ceiling is 300 ps - 3.7 sigma.

.. list-table:: Overlap rule on 20 seeds, extracted array with schematic driver
   :header-rows: 1

   * - Corner
     - Change
     - Nominal (ps)
     - Sigma (ps)
     - Margin (ps)
   * - ff_1v98_m40
     - OUTN to OUTP
     - 73.7
     - 2.25
     - 14.6 over the floor
   * - ff_1v98_m40
     - OUTP to OUTN
     - 71.8
     - 3.18
     - 9.2 over the floor
   * - ff_1v98_105
     - OUTN to OUTP
     - 84.4
     - 2.18
     - 25.5 over the floor
   * - ff_1v98_105
     - OUTP to OUTN
     - 86.6
     - 3.81
     - 21.7 over the floor
   * - ss_1v62_m40
     - OUTN to OUTP
     - 217.4
     - 6.60
     - 58.2 under the ceiling
   * - ss_1v62_m40
     - OUTP to OUTN
     - 217.0
     - 8.67
     - 51.0 under the ceiling
   * - sf_1v62_m40
     - OUTN to OUTP
     - 216.8
     - 6.42
     - 59.5 under the ceiling
   * - sf_1v62_m40
     - OUTP to OUTN
     - 222.1
     - 8.05
     - 48.1 under the ceiling

Between maximum steps of 5 and 2.5 ps the overlaps moved by at most 0.81 ps (tt, ff_1v98_m40, ff_1v98_105), so CI keeps the 5 ps step. The CS movement reached 29.2 mV on the worst seed at sf_1v62_m40 against 30 mV, which is now the driver's closest figure. CI holds both overlaps on two seeds at ff_1v98_105 (rows driver_overlap_seeded and driver_overlap_down_seeded).
