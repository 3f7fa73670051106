Plain NMOS mirror in the bias generator
=======================================

In standalone ngspice runs of the headroom deck (schematic), with a plain nfet_01v8 mirror the VBP sink lost about 2.3 % of its current when VBP sits at 0.25 V (1.62 V, -40 C), whatever its length (8 and 16 um were tried), because the kit's nfet output conductance improves little with length. The full-scale ratio takes that error directly.

The diode and both sinks are now self-cascoded, a long 32/16 device under a wide 256/1 device. The wide device holds the long device's drain at 0.15 to 0.23 V in all three branches, so the sinks stay saturated with VBP at 0.2 V and the mirror error is -0.45 % at ss, 1.62 V and -40 C.
