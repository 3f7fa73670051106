Model missed the DAC at the hot low-supply crossings
====================================================

At the CI corners the model followed the DAC's coarse ramp within 0.06 LSB, but at the hot end of the low supply it did not. On the ramp bench at ss, 1.62 V, 105 C it missed by 0.138 LSB (static model 0.213 LSB), and at ff, 1.62 V, 105 C, res and cap high, by 0.401 LSB (static model 0.583 LSB), where the DAC's own INL over the 64 codes is 0.317 and 0.876 LSB. These figures come from the ramp bench on commit 6dee042, with the extracted array.

The miss was first put down to the cascodes near the top of the ramp, which the quadratic through 0, 0.3 and 0.6 V could not follow. The block runs of those crossings do not bear this out. Each cell's current falls by only 6.4e-4 of itself from 0 to 0.6 V at ff, 1.62 V, 105 C (0.66 LSB over the full scale), and the quadratic follows the swept current within 0.03 LSB. Taking the current from the whole sweep moved the static model there by under 0.017 LSB and left the miss at 0.387 and 0.124 LSB.

The cause is the output's settling. At 1.62 V and 105 C the on switch reaches its linear region near full scale, with a unary cell's CS node only 87 mV above the output at ff. Every on cell's CS node then follows the output, a unary cell's at 0.73 V per volt, and its capacitance adds to the output's. The DAC's output settled with a time constant of 4.6 ns near code 1023 at ff, 1.62 V, 105 C, where R_L C_out alone gives 1.7 ns, and at the read point, 18 ns after the update edge, it still rose by 0.09 LSB per ns. The model read every code at its settled level, so the lag of up to 1 LSB near full scale went missing and, through the endpoint fit, tilted the INL of every code. At the same crossing a cell that turns on near full scale finds its CS node below OUTP, so its switch conducts backwards and takes the node's charge from OUTP. The DAC's output dipped by a further 3 to 9 LSB in the first nanosecond of those changes.

The fix has three parts, all from block runs that the ramp bench already makes:

- Each cell's current is read from the whole output sweep, 0 to 0.6 V on its 20 mV grid, by a cubic between the levels.
- The output follows each code's level with a time constant R_L (C_out + Σ s_j C_CS,j) over the cells that are on, where s_j is the slope of the cell's swept CS node. C_out and C_CS,j include the top level's estimated wire loads (200 fF on OUTP, 25 fF on each CS node), which the block deck does not hold.
- A CS node that starts below OUTP takes its charge up to OUTP from OUTP at the switch.

With the fix the model misses the DAC by 0.111 and 0.152 LSB at the two hot crossings, still over the 0.1 LSB target, and by 0.011, 0.040 and 0.024 LSB at tt, ss_1v62_m40 and ff_1v98_105 (ramp bench on commit 02c85fa). What is left at the hot crossings is the switches' delay and the charge of each change, which the ramp bench's block runs do not hold. Model and agreement records the figures of every corner and crossing before and after, and the attempts.
