Model missed the small cells' CS recovery
=========================================

The first cut of the model held each cell's static current and conductance and the VBP disturbance. At tt it missed the DAC's coarse ramp by 0.065 LSB, against 0.0212 LSB with the recovery term (the agree bench of that time, extracted array). The miss sat at single codes, 49, 179, 309, 731, 861 and 991, with +0.045 LSB at the bottom of the ramp and −0.065 LSB at the top. Each of those codes is the first read after the 1 LSB cell turned on.

A cell that moves to OUTP starts with its CS node at the level it held on OUTN, and that node must reach its new level through the cell's own switch. For the 1 LSB cell the switch carries under 1 µA, so the node's time constant is 3.98 ns at tt, and a node that must rise does so at no more than the cell current over the CS capacitance. At the read point, 17.65 ns after the switch changes, the node was still pulling up to 0.06 LSB of charge.

The model now takes each CS node's capacitance and its switch's conductance from an AC run of the block deck, and adds the current of each cell that has moved to OUTP. A node above its level decays at the small-signal time constant, and one below it follows the weak-inversion law I exp(x), which gives the slow rise. A pure exponential for both directions left 0.041 LSB, and the weak-inversion law for both left 0.035 LSB, because a node above its level drives its switch out of weak inversion.
