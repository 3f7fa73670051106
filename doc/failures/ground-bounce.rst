Clock edges through the digital ground
======================================

The DAC signed off before held every row while the benches tied VSSA and VSSD to node 0. With each ground through 1 Ω like its supply, the step bench gave 30.8 ns of settling at tt against the 15 ns limit, and the output dipped 1.4 LSB at every rising clock edge with 512 held and 2.3 LSB with 1023 held.

The on switch's gate sat at VSSD, the ground of the clock tree, the decoder buffers and the latches. Their edge current lifted VSSD by about 3.4 mV, the on gates followed, and every on cell's current dipped while its CS node caught up.

The latch_driver's output stages now run on a supply pair of their own (VDDDRV and VSSDRV), and every bench feeds each supply and ground through 1 Ω. Settling at tt is 0.81 ns and the feedthrough 0.05 LSB. Clock feedthrough and the drivers' supply pair holds the runs.
