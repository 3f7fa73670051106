CI over its CPU budget of ten tt ramps
======================================

With the switching sequence built, `.ci/run` on a clean clone of commit 2df18ad printed
9.72 tt coarse ramps of CPU, a second run of commit 94ff210 (documents only since
2df18ad) printed 10.04 on the same machine, and a run on another machine printed 10.64
and failed the budget. All three ended SIGNOFF PASS.

Cause. The six coarse ramps of the run (three corners, ramp_sequence on two seeds and
the model fault's own tt ramp) are about six of the ten, and the ratio moves with the
share of the machine that the tt ramp had while it ran: the six came to 5.64 tt ramps in
the run of 2df18ad and to 6.42 in the later run of 823746c. The rest was spent in
places that no row asks for:

- The model's block deck swept the output with two DC sweeps. In the HSPICE-compatible
  mode that the kit's models need, ngspice solves every point of a DC sweep from the
  start, so the 31-point sweep took 489 iterations and 5.7 of the deck's 9 s, in each of
  the 60 seeded samples, the three nominal runs, the ramp benches and the faults.
- Three AC runs of the same excitation each solved their own operating point.
- SPARSE spent 6.3 s of a full-scale run ordering the whole DAC's matrix.
- The power bench averaged ten cycles over a 255 ns run.

Fix (commit 823746c). The block deck sweeps the output by a transient that moves it one
20 mV step a second, with a PWL corner on every step, and reads the three AC frequencies
from one linear AC sweep that lands on each; the seeded block decks and the full-scale
operating points solve with KLU; the power bench plays six codes and averages the four
cycles from the second change. The figures of the model bench at tt moved in the fourth
digit (zout_mohm 50.399 to 50.417 MΩ), the full-scale figures not at all, and the power
rose from 2.484 to 2.503 mW, because the old window held one cycle without a change.
`.ci/run` on a clean clone of 823746c printed 9.79 (5,306 CPU-s over a 542 CPU-s tt
ramp), and on a clean clone of c333a54, which changes only documents, 9.18 (6,724 CPU-s
over 733 CPU-s). Both ended SIGNOFF PASS. The margin is 2 to 8 %.

Tried and left out: KLU in the transient decks ran a 200 ns stretch of the coarse ramp
over 2.5 times slower; a 200 ps time grid in the step bench saved 15 % of its points but
moved the settling back into 511 by 0.08 ns at tt; a 10 or 20 ps maximum step in the
driver bench moved its overlap by up to 7.5 ps.
