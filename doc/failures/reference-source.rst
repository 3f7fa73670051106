Reference source of one wide device
===================================

The reference stack first used a single 30.69 um wide source at the element's length, sized for the element's current density. Its current per micrometre was 1 to 3 % below that of a 12 um element, and the full-scale ratio came out at 101.35 at ss, 1.62 V and -40 C (headroom deck, schematic).

The reference source is now two whole elements in parallel with one 12/10.762 device that carries the remaining 0.5575 of an element. The ratio is then 99.41 at the same corner, and stays between 99.46 and 100.81 over the twelve fullscale runs of the three corners.
