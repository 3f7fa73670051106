Clock feedthrough and the drivers' supply pair
==============================================

The switch that is on has its gate at the driver's ground. Whatever moves that ground moves the switch's gate-source voltage, and with it the current of every cell that is steered to OUTP. The latch_driver therefore keeps its output stages (the two NOR drivers and the two sense inverters) on a supply pair of their own, VDDDRV and VSSDRV, and leaves the master-slave latch and its clock inverter on VDDD and VSSD with the clock tree and the decoder buffers. The output stages draw current only when their cell changes, so with the code held nothing switches on VDDDRV and VSSDRV, and the on gates stay at their ground while the clock edges bounce VSSD.

The pair follows the corner parameter vddd. When the latch_driver is drawn, the two grounds must not meet through the substrate: the driver stages go into a deep n-well of their own, and Magic's extraction needs layer 81/53 over one part to keep the nets apart.

How the edges reach OUTP
------------------------

Every bench now feeds each supply and ground pin through its own 1 Ω. With one digital ground, each rising clock edge draws about 3.4 mA of edge current through VSSD (the clock tree, the 36 decoder buffers and the 36 latches), so VSSD rises 3.4 mV and VDDD falls by the same amount. The on gates, held at VSSD by the NOR pull-downs, follow it up by 3.2 mV. Each on switch then conducts less until its CS node has risen by about 0.85 mV, and the charge that the CS nodes take is missing from OUTP. The falling (update) edge does the same at about 2 mV. With 1023 held every CS node feeds OUTP, so the dip is about 1.65 times the one at 512.

On the drivers' own pair the same edges move VSSDRV by 0.08 mV at most and the on gate by 0.18 mV at most, although VSSD still bounces 3.4 mV.

Measurements
------------

All figures below come from ``signoff sim signoff/soard.toml step`` on commit db8f952 on the whole DAC with the extracted current-source array, the other blocks as schematics, and every supply and ground through 1 Ω. The first two designs were run as experiment copies of the project whose only change is the latch_driver's supply connections. The excursions at each edge were read from the same runs with the ground and gate nodes written out as well.

.. list-table:: Whole DAC at tt, every supply and ground through 1 Ω
   :header-rows: 1

   * - Driver supply
     - settle_ns
     - glitch_pvs
     - Feedthrough at 512 (LSB)
     - Feedthrough at 1023 (LSB)
   * - One digital ground (the design signed off before)
     - 30.81
     - 1.36
     - -1.40
     - -2.34
   * - Whole latch_driver on VDDDRV and VSSDRV
     - 0.82
     - 0.83
     - -0.44
     - -0.76
   * - Output stages on VDDDRV and VSSDRV (chosen)
     - 0.81
     - 0.69
     - +0.050
     - +0.034

With one digital ground the output leaves the ±0.5 LSB band again at every clock edge of the two-period settling window, so settling is read at the last edge, 30.8 ns. With the whole latch_driver on the new pair, its ground still carries the clock inverter and the clocked gates of both latches, and 1023 still moves OUTP by 0.76 LSB, over the 0.5 LSB settling band. Only the design with the output stages alone on the pair meets the plan's 0.25 LSB target.

The CI run (.ci/run) on a clean clone of commit 44ef2c5 gave the same figures for the chosen design at the three corners.

.. list-table:: Chosen design at the three corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_m40
     - ff_1v98_105
   * - settle_ns
     - 0.81
     - 1.62
     - 0.86
   * - glitch_pvs
     - 0.69
     - 1.22
     - 0.87
   * - feedthrough_lsb (at 512, at 1023)
     - 0.050 (0.050, 0.034)
     - 0.048 (0.048, -0.030)
     - 0.071 (0.071, 0.039)
   * - Time points, iterations
     - 2,596, 8,643
     - 2,674, 9,144
     - 2,629, 8,547

The step bench holds 1023 for three cycles and 512 for two, and reads the feedthrough over the edges of the last two cycles of each hold (the rising and falling edges of the last cycle and the rising edge that registers the next code), from 1 ns before the first of them to the read point of the last cycle, against the level at that read point. The project row feedthrough bounds it at 0.5 LSB. The same grid of time points every 100 ps that the step bench forces after each measured change is forced over the 2 ns after each of these clock edges. A copy of the bench at tt with a 200 ps maximum step and a 25 ps grid (6,020 time points against 2,596) gave 0.048 and 0.032 LSB at 512 and 1023, against 0.050 and 0.034 LSB, and settling and glitch within 0.001 ns and 0.004 pV·s.

In the package
--------------

A packaged die reaches every supply and ground pad through a bond wire, so the step bench puts 1 nH in series with each pin's 1 Ω and reads OUTP against die-side VSSA and against the bench's ground. There the drivers' pair is no longer quiet. The latch outputs glitch at each update edge, the glitch charge enters VDDDRV and VSSDRV through the drivers' input gates, and a pair with no capacitance on the die jumps on its wires. The on-chip decoupling, spice/decap.spice, ties VSSDRV and the digital pair's midpoint to VDDA through critically damped MIM banks. The failure note Clock feedthrough through the bond wires holds the analysis and every arrangement tried.

The step bench drives CLK with 100 ps edges through 50 Ω, runs nominal devices and takes the array's substrate at the testbench ground, as the extraction ties it, and the figures below hold under those conditions. Against the testbench ground the feedthrough row fails at ff_1v98_105 with CLK from a kit clock buffer, on mismatch samples, or with the substrate on die-side VSSA. With a kit clock buffer on CLK at ff_1v98_105 that reading leaves the ±0.5 LSB band again at each later rising clock edge, so the step bench's settling figure, the worse of the two readings, reads 30.1 ns there. The specification's settling is that of the output across its load, OUTP against die-side VSSA, which settles in 1.94 ns in the same run and stays in the band (one run on a copy of commit 1d91300, doc/failures/clock-buffer-feedthrough.rst).

.. list-table:: Step bench in the package, extracted array, commit 9879eb7 (the worse of the two readings)
   :header-rows: 1

   * - Corner
     - Feedthrough, SEQ low (LSB)
     - Feedthrough at 512, SEQ high (LSB)
     - On die-side VSSA alone (LSB)
     - Settling (ns)
     - Glitch (pV·s)
   * - tt
     - 0.259
     - 0.237
     - 0.208
     - 1.63
     - 1.14
   * - ss_1v62_m40
     - 0.240
     - 0.197
     - 0.222
     - 2.41
     - 1.48
   * - ff_1v98_105
     - 0.431
     - 0.343
     - 0.248
     - 1.76
     - 1.46
