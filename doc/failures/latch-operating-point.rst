Latch state lost in the operating point
=======================================

At -40 C the operating point of the fullscale and zout benches left every latch at code 0 although each was set by .nodeset. Newton did not converge from the nodesets, ngspice fell back on dynamic gmin stepping, and the large starting gmin pulled every latch node to ground. The benches' state rows showed it (the on gate at 1.8 V).

The nodeset files now also start VBP, VBC, every CS node and the outputs near their levels. Newton then converges on the nodesets at every corner and at both ends of supply and temperature, and no run logs gmin stepping. Note that ngspice has no way to apply nodesets during gmin stepping, so a failed Newton still shows up as a wrong state.
