VBC stack sized from the replica alone
======================================

In standalone ngspice runs of the headroom deck (schematic), the first VBC stack used a 1/0.35 top device and gave a source VSD of 0.280 V at ss, 1.62 V and -40 C, below the 0.30 V budget. The array's cascodes run at about 0.35 V VSD and need about 50 mV more gate drive than the replica diode in the stack, which runs at about 1 V.

Four sizes were tried at that corner (1/0.45, 1/0.5, 1.5/0.6 and 0.8/0.35). The 0.8/0.35 top device was kept because it tracks the cascode threshold best across process: VBC is 0.224 V and the source VSD 0.316 V at ss, 1.62 V and -40 C, and the cascode VSD stays at 0.246 V or more at ff and -40 C.

The review of the changed plan then found VBC at 0.191 V at sf, 1.62 V and -40 C (headroom bench, `signoff sim` at an added sf corner), where the slow PMOS needs the most gate drive. VBC and the source VSD share what the cascode's VSG leaves of the supply, so raising one lowers the other: at 0.95 um VBC reached 0.224 V at sf but the source VSD fell to 0.289 V at ss. The top device is now 0.85/0.35, which gives VBC 0.203 and 0.236 V and a source VSD of 0.313 and 0.307 V at sf and ss, and meets both budgets at tt, ff and fs too. The margins at sf and ss are only a few millivolts, and no mismatch run has been made.

Missed under mismatch
---------------------

The first seeded run missed. In ``signoff sim signoff/soard.toml headroom --corner ss_1v62_m40 --samples 20`` (extracted array), the single 0.85/0.35 top device moved VBC by 9.4 mV rms, its threshold sigma being 10.7 mV, and 9 of the 20 seeds left the smallest source VSD below 0.30 V, the lowest at 0.290 V. The nominal run's 7 mV of margin had no room for the unary cascodes' own spread, which takes about 5 mV off the smallest source VSD.

A longer single device of larger area lost the cascode tracking. At about the same VBC at ss, 1.2/0.5 and 3/1 devices dropped the cascode VSD at fs to 0.206 and 0.188 V. The top device is now a 3 by 3 array of 0.86/0.35 units, which keeps most of the tracking, moves VBC by 3.6 mV rms and sets VBC 13 mV lower at ss. All 20 seeds then hold every headroom row at tt, ss_1v62_m40 and ff_1v98_105, with a worst source VSD of 0.307 V at ss (doc/mismatch_blocks.rst).

The sf corner at 1.62 V and -40 C still misses. Its nominal VBC fell from 0.203 to 0.188 V, and one seed of 20 leaves the source VSD at 0.292 V. There the cascode's VSG leaves 12 to 16 mV over the 0.50 V that the two rows need together, so no split of the stack holds both rows under mismatch. Room can come only from the array, through wider unary cascodes, which lower their VSG, or through the pfet_01v8_lvt cascode that the plan keeps as its fallback. Both change the drawn array and wait for a decision.
