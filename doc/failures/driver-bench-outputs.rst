Driver bench with unequal outputs
=================================

The first driver bench held every other cell on OUTN, so the cell under test switched between OUTP near 0 V and OUTN near 0.48 V. VCS then settled 37 to 80 mV apart in the two states (that bench at the three corners and at sf, fs and two crossings, schematic), and the CS excursion counted from the level before the change could never meet 30 mV.

The bench now holds 15 unary cells on OUTP and the rest on OUTN, so with the cell under test on OUTP the outputs sit at 512 and 511 LSB, as after the 511 to 512 step, and with it on OUTN at 480 and 543 LSB. The settled shift is then 1.1 to 1.9 mV at the three corners (driver bench, `signoff sim`, schematic), and the excursion measures what the driver does.
