Sparse settling tail in the step bench
======================================

When the step deck's maximum step went from 50 ps to 800 ps, settling and glitch at tt moved by under 0.01 ns and 0.01 pV*s, but at ss_1v62_m40 settling rose from 1.53 to 1.67 ns and the glitch area from 0.92 to 1.09 pV*s (schematic, `signoff sim` of copies of the deck). No step between 100 and 800 ps brought them back.

The output settles slowest at ss, and ngspice takes long steps as soon as the change is over, so the tail in the settling band holds only a few points. The measurement interpolates linearly between them, which puts the last exit from the band late and overstates the area under the convex tail.

The step stimulus now carries a PWL source on a node of its own whose corners fall every 100 ps over the 5 ns after each measured update edge, which forces time points there. With it the 800 ps deck lands within 0.03 ns and 0.02 pV*s of a plain 25 ps run at the three corners (extracted array), and on the final design within 0.04 ns and 0.03 pV*s, for about 370 more points. Run cost of the whole-DAC benches holds the table.
