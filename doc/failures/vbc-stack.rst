VBC stack sized from the replica alone
======================================

In standalone ngspice runs of the headroom deck (schematic), the first VBC stack used a 1/0.35 top device and gave a source VSD of 0.280 V at ss, 1.62 V and -40 C, below the 0.30 V budget. The array's cascodes run at about 0.35 V VSD and need about 50 mV more gate drive than the replica diode in the stack, which runs at about 1 V.

Four sizes were tried at that corner (1/0.45, 1/0.5, 1.5/0.6 and 0.8/0.35). The 0.8/0.35 top device was kept because it tracks the cascode threshold best across process: VBC is 0.224 V and the source VSD 0.316 V at ss, 1.62 V and -40 C, and the cascode VSD stays at 0.246 V or more at ff and -40 C.

The review of the changed plan then found VBC at 0.191 V at sf, 1.62 V and -40 C (headroom bench, `signoff sim` at an added sf corner), where the slow PMOS needs the most gate drive. VBC and the source VSD share what the cascode's VSG leaves of the supply, so raising one lowers the other: at 0.95 um VBC reached 0.224 V at sf but the source VSD fell to 0.289 V at ss. The top device is now 0.85/0.35, which gives VBC 0.203 and 0.236 V and a source VSD of 0.313 and 0.307 V at sf and ss, and meets both budgets at tt, ff and fs too. The margins at sf and ss are only a few millivolts, and no mismatch run has been made.
