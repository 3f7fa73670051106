Model and agreement
===================

The model in soard/model.py gives the static linearity over all 1024 codes from block runs, and the coarse ramp that the whole DAC plays at 50 MS/s. The dnl and inl rows judge its static figures at three corners on 20 seeds. The agree bench compares its coarse ramp with the DAC's at tt.

Block deck
----------

Each corner and seed gets one block deck: bias_gen, the extracted cs_array (instantiated first, as in soard), 36 steering pairs steered to a held output through one sense source each, and the load with its 2 pF column capacitor on a separate sense source. It loads once and runs these analyses.

.. list-table:: What the block deck measures
   :header-rows: 1

   * - Analysis
     - Measurement
     - Used for
   * - DC sweep of the output at 0, 0.3 and 0.6 V
     - Each cell's current and CS node voltage, the load current
     - I_j, g_j and its rise with the output, CS level against the output, R_L
   * - AC at 1 MHz, every CS node moving with the output
     - VBP per volt of output
     - VBP's high-frequency kick and its time constant
   * - AC at 4 MHz, the same excitation
     - VBP per volt of output
     - A check of the first-order fit (printed, not used)
   * - AC at 100 MHz
     - Output admittance of the cells and the load
     - Output capacitance and time constant
   * - AC at 1 Hz on VBP
     - Each cell's current per volt of VBP
     - gm_j
   * - AC at 10 MHz into every CS node
     - CS node impedance
     - CS capacitance and the on switch's conductance
   * - Noise, 1 kHz to 1 GHz, output held at 0.5 V
     - Short-circuit noise current into the output
     - Output noise estimate

One sample takes one ngspice load and about 3 CPU-s here with the kit's own ngspice settings (``ngbehavior=hsa``), which signoff puts in every run's init file.

Equations
---------

Each cell's current into an output at V is I_j − g_j V − h_j V², fitted through the three DC points, so its conductance from 0 V to V is g_j + h_j V. With the cells that code c turns on, the output is

    V(c) = R_L ΣI_j / (1 + R_L Σ(g_j + h_j V(c)))

solved by a few fixed-point steps. DNL and INL are taken against the line through codes 0 and 1023, and the DAC is monotonic when every step is positive. A unary cell's conductance rises fourfold from 0 to 0.5 V (295 MΩ at 0 V, 50 MΩ incremental at 0.5 V at tt), so the curvature term is needed.

The coarse ramp adds two dynamic terms, each taken from the same block deck.

- **VBP disturbance.** With u the share of the current that is on, the CS nodes sum to X = u V(OUTP) + (1 − u) V(OUTN). VBP answers X as a high-pass, a X sτ / (1 + sτ), with a and τ fitted from the 1 MHz point (128.6 µV per volt and 73.6 ns at tt). VBP then moves every on cell's current by −gm_j ΔVBP. The model plays the ramp's code sequence on a 20 ps grid, with the outputs settling at R_L C_out (1.20 ns at tt) after each change.
- **CS recovery.** A cell that moves to OUTP starts with its CS node at the level it held on OUTN. A node above its new level discharges into OUTP at τ = C_CS / g_s. A node below it rises while the switch current is I exp(x), so it lags for many τ at up to I / C_CS. The 1 LSB cell has τ = 3.98 ns at tt, and its lag is still 0.04 LSB at the read point 18 ns after the update edge.

Settling and glitch of a change come from a second deck at each corner without mismatch, a transient of the clock tree, one branch of latch_drivers and one unary change, which gives the delay from the update edge to the switch and the charge of the change beyond its step. The model's record, Model at the corners, describes it and compares its figures with the step bench. The noise is an estimate from a held full-scale state, as ngspice has no noise analysis for a clocked circuit. The model gave 99.1 µV (0.204 LSB) at tt, and the noise bench, which holds code 1023 with its latches, 93.8 µV (0.193 LSB).

Agreement at tt
---------------

The agree bench runs the coarse ramp on the DAC and the model on its own block deck, and prints the largest difference between their INL over the 64 codes. The DAC's ramp is the one the ramp bench runs. soard.dacramp keeps its read points in build/ramp_records under a hash of the deck, the corner's header and the netlist, so the ramp and agree benches at tt share one run, and a fault in the model alone reruns only the model.

.. list-table:: Agreement at tt, extracted array (``signoff sim signoff/soard.toml agree --corner tt``, build/t2, whose ramps came from the kept records of the run in build/t1)
   :header-rows: 1

   * - Run
     - DAC INL (LSB)
     - Model INL (LSB)
     - Difference (LSB)
     - Static model's difference (LSB)
   * - No mismatch
     - 0.135
     - 0.125
     - 0.0212
     - 0.0627
   * - Seed 1
     - 0.258
     - 0.278
     - 0.0243
     - 0.0555
   * - Seed 2
     - 0.346
     - 0.336
     - 0.0287
     - 0.0562

With the seeds the DAC's INL doubles while the difference stays near 0.025 LSB, so the block deck draws the array's mismatch exactly as the DAC does. The static model, which leaves both dynamic terms out, misses by 0.056 to 0.063 LSB. Without the CS recovery alone the difference at tt is 0.065 LSB, and it is largest just after the 1 LSB cell turns on.

Conductance row
---------------

The specification's agreement limit of 0.2 LSB cannot catch a wrong output conductance, so the project row model_conductance holds the same difference to 0.05 LSB, a little over twice the 0.0212 LSB measured. The model with its conductance changed, on the block run and DAC ramp of the no-mismatch line above, gives these differences.

.. list-table:: Model with its conductance changed, tt
   :header-rows: 1

   * - Conductance
     - Difference (LSB)
   * - As measured
     - 0.0212
   * - Dropped
     - 0.0768
   * - Doubled
     - 0.0584
   * - Sign flipped
     - 0.142

The planted fault model_drops_conductance patches the output equation to V = R_L ΣI_j and must fail model_conductance. The planted fault binary_cell_element_short draws the 16 LSB cell with three elements in the layout and the schematic. A model run at tt on a patched copy gave a DNL of 4.01 LSB and a non-monotonic DAC (``signoff sim signoff/soard.toml model --corner tt --samples 0`` in that copy), so the dnl row catches it.
