Model missed the DAC fast and hot
=================================

With its VBP term the model agreed with the DAC's coarse ramp within 0.021 LSB at tt, but at ff_1v98_105 it missed by 0.192 LSB, more than the static model alone (0.088 LSB). The ramp bench gave these figures with the model as landed.

Two terms were at fault. The VBP term took VBP's answer per volt of output, fitted at 0.15 V, and summed the outputs, weighted by the share of current on each. The charge that reaches VBP follows the CS nodes, and they follow the output through the on switch's drain conductance, which grows steeply near full scale. At ff_1v98_105 the lvt switch's threshold is 0.14 V, so a unary cell's CS node moves 0.44 V per volt of output near full scale against 0.11 V at 0.15 V. The model's VBP excursion was about a third of the DAC's at ff and a little over half at tt. The CS recovery term let only the cell current charge a CS node that starts below its new level. When the 1 LSB cell turns on near full scale at ff, its node starts 0.15 V below OUTP, and its switch, with its gate at 0 V, conducts backwards from OUTP and charges the node at first with about 10 µA, ten times the cell current. The model put a lag of 0.18 LSB at code 991 where the DAC has none.

The block deck now sweeps every CS node over the output range. VBP answers the sum of the CS nodes, each on its swept level for the output that its switch conducts to, and a CS node that would start below OUTP starts at OUTP. On the same block runs and DAC ramps the model then misses by 0.019, 0.053 and 0.028 LSB at tt, ss_1v62_m40 and ff_1v98_105. Model and agreement holds the analysis and the ramp bench figures, and the project row model_agreement_corners now holds the difference within 0.1 LSB at ss_1v62_m40 and ff_1v98_105.
