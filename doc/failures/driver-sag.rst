CS sag with a fast low-crossing driver
======================================

The first driver used strong cross-coupled NOR gates. Its outputs crossed at 6 mV, but both switches then sat fully on for about 80 ps, and two fully-on lvt switches pull the CS node about 36 mV below its settled level within 50 ps. The first driver bench, with every other cell on OUTN, showed a 57 mV excursion at tt. The figures in this paragraph and the next come from standalone ngspice runs of that bench on the schematic.

The falling gate now has a slow tail (0.42/0.3 pull-down) and the rising gate a slow start (0.42/0.5 pull-up device on the output side), so the current is handed over gradually. The delayed sense signal drives the supply-side pull-up, because on the output side its edge kicked the switch gate by -60 mV. Two other tries were dropped: w = 16 switches, which slowed the falling edge and cut the overlap to 9 to 26 ps, and a threshold-tracking sense inverter, which spread the overlap from 34 ps at ff to 725 ps at ss.

In the midscale driver bench (`signoff sim`, schematic), with the estimated 25 fF CS wire load added, the excursion was still 42 mV at ss_1v62_m40 against the 30 mV limit of the project's row driver_cs_step, because the overlap is longest there (165 ps). A 3/2 pfet_01v8 MOS capacitor on CS helped little at that corner (38 mV), since it is barely inverted with VSG near 0.75 V at -40 C.

Each steer_pair now carries a 6 x 6 um MIM capacitor (about 77 fF) from CS to VDDA. The driver bench (the `signoff run` of .ci/run, schematic) then gives 16, 25 and 12 mV at tt, ss_1v62_m40 and ff_1v98_105, with overlaps of 94, 180 and 60 ps.
