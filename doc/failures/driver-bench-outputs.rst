Driver bench with unequal outputs
=================================

The first driver bench held every other cell on OUTN, so the cell under test switched between OUTP near 0 V and OUTN near 0.48 V. VCS then settles 37 to 80 mV apart in the two states, and the CS excursion counted from the level before the change could never meet 30 mV.

The bench now holds 15 unary cells on OUTP and the rest on OUTN, so the cell under test switches at midscale between outputs 32 LSB apart, as in the 511 to 512 step. The settled shift is then 1 to 2 mV, and the excursion measures what the driver does.
