Threshold gradient on the whole DAC
===================================

A gradient across the current-source array adds to each element's threshold. This
record applies one to the whole DAC and compares the coarse ramp with the model under
the same gradient, in both switching orders.

Every element's pfet_01v8 (the 36 cells and the reference stack) gets
0.5 mV per 100 µm of delvto along 60 degrees from the array's x axis,
measured from the array's centre. The kit sets delvto itself, so the deck reads each
device's value and sets it to that value plus its shift, and the bench checks every
device's value afterwards. The run is at tt without mismatch on the array's schematic
(`signoff sim --schematic`), because extraction renumbers the devices. The model is fed
from block runs without the gradient in the same command and turns the gradient into
cell currents through each cell's transconductance, with the reference stack's mean
shift moving VBP.

Written by ``make gradient`` (``signoff sim build/gradient/gradient.toml gradient_low gradient_high --corner tt --schematic --samples 0 -j 2 --out build/gradient/runs``) on commit 8e42b28, 10 minutes of wall time.
The kit's own delvto of the moved devices read 0, 0 mV at most before the shift.

.. list-table:: INL over the 64 coarse codes at tt, schematic array (LSB)
   :header-rows: 1

   * - SEQ
     - DAC
     - Model with the gradient
     - Model against DAC
     - Model without the gradient
     - Time points / iterations / CPU-s
   * - low
     - 1.088
     - 1.010
     - 0.085
     - 0.127
     - 12100 / 47427 / 548
   * - high
     - 0.226
     - 0.216
     - 0.029
     - 0.127
     - 12068 / 47315 / 532

The switching sequence cuts the DAC's INL over the 64 codes by 4.82 times, where the model predicts 4.67 times.

The model must agree with the DAC within 0.2 LSB in both modes.
