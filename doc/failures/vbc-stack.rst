VBC stack sized from the replica alone
======================================

In standalone ngspice runs of the headroom deck (schematic), the first VBC stack used a 1/0.35 top device and gave a source VSD of 0.280 V at ss, 1.62 V and -40 C, below the 0.30 V budget. The array's cascodes run at about 0.35 V VSD and need about 50 mV more gate drive than the replica diode in the stack, which runs at about 1 V.

Four sizes were tried at that corner (1/0.45, 1/0.5, 1.5/0.6 and 0.8/0.35). The 0.8/0.35 top device was kept because it tracks the cascode threshold best across process: VBC is 0.224 V and the source VSD 0.316 V at ss, 1.62 V and -40 C, and the cascode VSD stays at 0.246 V or more at ff and -40 C.

The review of the changed plan then found VBC at 0.191 V at sf, 1.62 V and -40 C (headroom bench, `signoff sim` at an added sf corner), where the slow PMOS needs the most gate drive. VBC and the source VSD share what the cascode's VSG leaves of the supply, so raising one lowers the other: at 0.95 um VBC reached 0.224 V at sf but the source VSD fell to 0.289 V at ss. The top device is now 0.85/0.35, which gives VBC 0.203 and 0.236 V and a source VSD of 0.313 and 0.307 V at sf and ss, and meets both budgets at tt, ff and fs too. The margins at sf and ss are only a few millivolts, and no mismatch run has been made.

Missed under mismatch
---------------------

The first seeded run missed. In ``signoff sim signoff/soard.toml headroom --corner ss_1v62_m40 --samples 20`` (extracted array), the single 0.85/0.35 top device moved VBC by 9.4 mV rms, its threshold sigma being 10.7 mV, and 9 of the 20 seeds left the smallest source VSD below 0.30 V, the lowest at 0.290 V. The nominal run's 7 mV of margin had no room for the unary cascodes' own spread, which takes about 5 mV off the smallest source VSD.

A longer single device of larger area lost the cascode tracking. At about the same VBC at ss, 1.2/0.5 and 3/1 devices dropped the cascode VSD at fs to 0.206 and 0.188 V. The top device became a 3 by 3 array of 0.86/0.35 units, which keeps most of the tracking, moves VBC by 3.6 mV rms and sets VBC 13 mV lower at ss. All 20 seeds then hold every headroom row at tt, ss_1v62_m40 and ff_1v98_105, with a worst source VSD of 0.307 V at ss (doc/mismatch_blocks.rst).

The sf corner at 1.62 V and -40 C still missed. Its nominal VBC fell from 0.203 to 0.188 V, and one seed of 20 leaves the source VSD at 0.292 V. There the cascode's VSG leaves 12 to 16 mV over the 0.50 V that the two rows need together, so no split of the stack held both rows under mismatch. Room can come only from the array, through wider unary cascodes, which lower their VSG, or through the pfet_01v8_lvt cascode that the plan keeps as its fallback. Both change the drawn array.

Wider cascodes
--------------

The 3 by 3 stack of 0.86/0.35 units missed at sf. In ``signoff sim -j 2 build/crossings.toml headroom --corner sf_1v62_m40,fs_1v62_m40 --samples 20`` (extracted array), VBC was 0.188 V nominal and 0.182 V on the worst of 20 seeds, and seed 6 left the source VSD at 0.292 V. The fix had to come from the cascode, so every cascode was widened at 0.15 µm length and the same current density, with the replica diode XVD and the reference cascode XCR alike.

Widening alone left VBC within 1 mV and gave the room to the source VSD, because VBC is set mostly by the triode units. The stack units were then widened to hand part of it back to VBC. The sweep ran on the schematic with ``signoff sim -j 2 build/crossings.toml headroom --corner sf_1v62_m40,ss_1v62_m40 --samples 20 --schematic``.

.. list-table:: Sweep of cascode and stack unit widths, worst of 20 seeds, schematic (V)
   :header-rows: 1

   * - Unary cascode (µm)
     - Stack unit (µm)
     - Source VSD at sf, nominal
     - VBC at sf, worst
     - Source VSD at ss, worst
   * - 24
     - 0.86
     - 0.342
     - 0.182
     - 0.323
   * - 28
     - 0.86
     - 0.348
     - 0.182
     - 0.330
   * - 32
     - 0.86
     - 0.353
     - 0.183
     - 0.336
   * - 24
     - 0.96
     - 0.325
     - 0.204
     - 0.306
   * - 28
     - 0.98
     - 0.328
     - 0.208
     - 0.310
   * - 28
     - 0.99
     - 0.327
     - 0.210
     - 0.308
   * - 32
     - 1.0
     - 0.331
     - 0.212
     - 0.311

The cascodes are now 28 µm per unary cell and the stack units 0.985/0.35, which leave about 9 mV to VBC at sf and to the source VSD at ss on their worst seeds. 32 µm would add only 2 mV for 8 µm more block width, and 24 µm leaves 4 mV. On the extracted array, ``signoff sim -j 2 signoff/soard.toml headroom --corner tt,ss_1v62_m40,ff_1v98_105 --samples 20`` and the same run of build/crossings.toml at sf_1v62_m40 and fs_1v62_m40 hold every headroom row on all 20 seeds, with VBC down to 0.209 V at sf and the source VSD down to 0.310 V at ss (doc/mismatch_blocks.rst). The pfet_01v8_lvt cascode that the plan keeps as its fallback was not needed.
