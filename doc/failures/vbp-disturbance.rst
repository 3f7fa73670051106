VBP disturbed by the switching
==============================

On the first working DAC the coarse ramp's INL was 0.277 LSB at tt on the schematic and 0.356 LSB on the extracted array, while DC runs of the array gave only about 0.09 LSB from the cell currents and the output conductance together. The rest was VBP moving by tens of microvolts during the ramp.

Each cell's CS node follows its output by about a tenth through the switch's drain conductance, and that movement reaches VBP through the short cascode and the sources' gate-drain capacitance. VBP was held only by the reference stack's diode, 12.8 kΩ on about 103 pF of gate, so it integrated the charge over the 1.28 µs ramp instead of recovering between codes. The drawn array adds wiring capacitance to that path, which is why the extracted ramp was worse.

bias_gen now holds fifteen copies of the reference stack, each on its own 10 µA sink, which bring VBP's resistance to 0.8 kΩ. The ramp's INL at tt fell to 0.149 LSB in `signoff sim` on the extracted array, and to 0.135 LSB in the CI run of 2026-12-22 after the cascodes were widened. Coarse-ramp INL holds the analysis.
