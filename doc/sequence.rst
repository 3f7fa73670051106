Switching sequence
==================

The unary cells of the array sit in plain row-column order. Unary cell 2r fills the
left half of row r and cell 2r + 1 the right half, with row 0 at the top and the
binary cells and the reference stack in rows 15 and 16. A gradient across the array
gives each cell an error that grows with its row, and in row-column order the
thermometer adds these errors up, so a linear gradient bows the INL over the whole
range.

With SEQ high, thermometer step k turns on unary cell σ(k) from a fixed order instead.
The binary cells, the register and the timing are the same in both modes. SEQ is
registered with CODE and is meant to be held for a whole ramp.

The order
---------

The order is computed by ``python -m soard.sequence`` (``make sequence``) from the
element positions that layout/cs_array.py places, so the layout and the order read one
source. It writes the RTL's table rtl/soard_sequence.svh and the order file
rtl/soard_sequence.txt, which the logic testbench and the model read. A unit test runs
the generator again and fails when either committed file differs from its output.

.. list-table:: Chosen order σ(k), k = 0 to 30
   :header-rows: 0

   * - 12 6 29 9 27 14 3 13 8 20 30 17 2 25 24 7 21 4 16 1 18 28 19 26 5 23 15 0 10 22 11

Each candidate order is judged by the first-order INL over all 1024 codes by endpoint
fit, with each element's current scaled by 1 + g (x cos θ + y sin θ) + q r² about the
array's centre and the binary cells' own gradient error included. The linear figure is
the worst over every angle θ. The table gives the generator's printout.

.. list-table:: INL per unit gradient, first order, ideal cells (generator output)
   :header-rows: 1

   * - Order
     - Linear, 1 % per 100 µm, worst angle (LSB)
     - Symmetric, 1 % per (100 µm)² (LSB)
     - Linear tolerance over row-column
     - Symmetric tolerance over row-column
   * - Row-column (SEQ low)
     - 2.874
     - 1.322
     - 1.00
     - 1.00
   * - Diagonally symmetric cells in turn, pairs in bit-reversed row order
     - 0.673
     - 0.929
     - 4.27
     - 1.42
   * - Best of 20,000 seeded random orders
     - 0.688
     - 0.316
     - 4.18
     - 4.19
   * - Best 8 random orders, each refined by pair swaps (chosen)
     - 0.530
     - 0.253
     - 5.42
     - 5.22

The search minimises the larger of the two INLs, each taken over the row-column
order's, so that neither gradient is traded for the other. The alternation of
diagonally symmetric cells, as in the switching sequence of Kim, Bae, Yoon and Lee
(Section II, Fig. 3), cancels the linear gradient almost as well as the chosen order.
It leaves much of the symmetric gradient, because a pair at mirrored positions carries
the same r². With the unary cells removed, the binary cells alone give 0.32 LSB
(linear) and 0.38 LSB (symmetric), so the chosen order sits near that floor.

Tolerance in the model
----------------------

The model bench prints each mode's tolerance: the largest linear g (in % of the
element current per 100 µm) for which the worst INL over every angle (5° steps) stays
within 0.5 LSB, and the same for q (in % per (100 µm)², either sign). Here the whole
model is used, with each cell's current and output conductance from its block run, so
the output-conductance bow takes its share of the 0.5 LSB. The project rows
gradient_ratio_linear (at least 4) and gradient_ratio_symmetric (at least 1) hold the
ratio of SEQ high to SEQ low at every corner.

.. list-table:: Model bench without mismatch, extracted array (CI run of commit 2df18ad)
   :header-rows: 1

   * - Corner
     - Linear, SEQ low (% per 100 µm)
     - Linear, SEQ high
     - Ratio
     - Symmetric, SEQ low (% per (100 µm)²)
     - Symmetric, SEQ high
     - Ratio
   * - tt
     - 0.143
     - 0.808
     - 5.67
     - 0.316
     - 1.679
     - 5.30
   * - ss_1v62_m40
     - 0.146
     - 0.823
     - 5.64
     - 0.308
     - 1.669
     - 5.42
   * - ff_1v98_105
     - 0.127
     - 0.705
     - 5.57
     - 0.304
     - 1.451
     - 4.78

The same CI run judged the model with SEQ high on seeds 1 to 20 at each corner. The
worst DNL and INL over all codes were 0.300 and 0.644 LSB at tt, 0.396 and 0.726 LSB
at ss_1v62_m40 and 0.283 and 0.616 LSB at ff_1v98_105, against 0.301 and 0.660, 0.397
and 0.738, and 0.283 and 0.630 LSB with SEQ low.

The whole DAC was run under a threshold gradient in both modes (Threshold gradient on
the whole DAC). At 0.5 mV per 100 µm along 60 degrees its INL over the 64 coarse codes
fell from 1.088 to 0.226 LSB, where the model gave 1.010 and 0.216 LSB.

You can print the model's INL and DNL under any gradient, for example
``python -m soard.model --corner tt --codes 64 --sequence high --gradient 0.5 --angle 30``
(``--symmetric Q`` adds a symmetric term).

When to use SEQ high
--------------------

Use SEQ high where the array may see a process or thermal gradient, which is the
normal case on a large image sensor. Without mismatch or gradient both modes give the
same figures, because every unary cell carries the same current. Under mismatch alone
the order only reshuffles random errors, and the DNL and INL rows hold the model in
both modes on 20 seeds at each corner. Keep SEQ fixed during a ramp, because a change
mid-ramp moves the output by the difference of two cell sets.
