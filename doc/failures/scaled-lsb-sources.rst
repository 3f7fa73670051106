Width-scaled 1 and 2 LSB sources
================================

The 1 and 2 LSB sources were first drawn as the 12/6 element scaled in width (3 um and 6 um). A 3 um source ran 7 to 22 % above its weight and a 6 um source 2 to 6 % above, because the narrow-width effect lowers the threshold of the pfet_01v8. In the array the 1 LSB cell came out at 1.23 LSB at ss, 1.62 V and -40 C (headroom deck, schematic).

The two sources are now scaled in length instead: 6/12 for 1 LSB and 12/12 for 2 LSB. They give 1.05 and 1.99 LSB in the array at ss, 1.62 V and -40 C, and 1.00 to 1.06 and 1.96 to 1.99 of their weight in single-device runs at ss, tt and ff, -40 and 105 C. This departs from the plan's width scaling; the per-cell weight check belongs to the model and is pending.
