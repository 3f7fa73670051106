Model and agreement
===================

The model in soard/model.py gives the static linearity over all 1024 codes from block runs, and the coarse ramp that the whole DAC plays at 50 MS/s. The dnl and inl rows judge its static figures at three corners on 20 seeds. The ramp bench runs the DAC's coarse ramp and the model's block deck in one command at the same corner and seed, and prints the model's agreement with the DAC beside the ramp's own figures.

Block deck
----------

Each corner and seed gets one block deck: bias_gen, the extracted cs_array (instantiated first, as in soard), 36 steering pairs steered to a held output through one sense source each, and the load with its 2 pF column capacitor on a separate sense source. As in the DAC benches, every supply and ground meets the deck through its own 1 Ω: VDDA, VDDD (the off switch gates), VSSD (the on switch gates), the bias ground and the load ground. The load's resistance is taken from its own terminals, so the 1 Ω in its ground does not count into R_L. The deck loads once and runs these analyses.

.. list-table:: What the block deck measures
   :header-rows: 1

   * - Analysis
     - Measurement
     - Used for
   * - Sweep of the output from 0 to 0.6 V in 20 mV steps, read at every step
     - Each cell's current, the load current and the load's ground
     - I_j and its fall dI_j(V) over the whole range, R_L
   * - The same sweep
     - Each CS node with its switch conducting to the output
     - The CS sum that disturbs VBP, the CS levels of the recovery term, and how far each CS node follows the output
   * - AC from 1 to 100 MHz in 3 MHz steps, every cell on the moving output, read at 1 MHz
     - VBP and every CS node per volt of output
     - VBP's answer to the CS sum and its time constant
   * - The same AC run, read at 4 MHz
     - The same
     - A check of the first-order fit, which fails the bench when it departs
   * - The same AC run, read at 100 MHz
     - Output admittance of the cells and the load
     - Output capacitance and time constant
   * - AC at 1 Hz on VBP
     - Each cell's current per volt of VBP
     - gm_j
   * - AC at 10 MHz into every CS node
     - CS node impedance
     - CS capacitance and the on switch's conductance
   * - Noise, 1 kHz to 1 GHz, output held at 0.5 V (model bench only, without mismatch)
     - Short-circuit noise current into the output
     - Output noise estimate

The sweep is a transient that moves the output one 20 mV step a second, with a PWL corner at each step so that a time point falls on it. In the HSPICE-compatible mode that the kit's models need, ngspice solves each point of a DC sweep from the start, and the two DC sweeps that the deck ran before took 5.7 of its 9 s; the transient takes 0.8 s. The slowest node, IREF behind its 10 MΩ and 1 pF, has a 10 µs time constant, which lags 20 mV a second by 0.2 µV, so the sweep is static: in one seeded deck at tt its CS nodes were within 0.53 mV of the DC sweep's, about the 0.52 mV spread between two DC sweeps of the same deck with and without node sets, and its currents within 1e-6 of them. The model bench at tt with and without the change (`signoff sim signoff/soard.toml model --corner tt`, nominal and 20 seeds) printed the same figures to three significant digits; zout_mohm moved from 50.399 to 50.417 MΩ and inl64_lsb from 0.099898 to 0.099879 LSB. The seeded runs, which leave the noise out, solve with KLU, which ngspice has no noise analysis for; it gave the same results to 1 nV in 2.1 s against SPARSE's 3.6 s.

One sample takes one ngspice load and about 3 to 5 CPU-s with the kit's own ngspice settings (``ngbehavior=hsa``), which signoff puts in every run's init file.

Equations
---------

Each cell's current into an output at V is I_j − dI_j(V), where I_j is its current at 0 V and dI_j(V) its fall from there, read from the sweep at every 20 mV level. Between two levels dI_j follows the cubic through both with the table's slopes there, so a quadratic fall comes back exactly, and the slope of that cubic is the cell's output conductance. The sweep reaches 0.6 V, past the largest full scale of any corner or crossing (0.591 V at ff, 1.62 V, 105 C), and the model refuses an output outside it. With the cells that code c turns on, the output is

    V(c) = R_L Σ(I_j − dI_j(V(c)))

solved by a few fixed-point steps. DNL and INL are taken against the line through codes 0 and 1023, and the DAC is monotonic when every step is positive. A unary cell's conductance rises fourfold from 0 to 0.5 V at tt (295 MΩ at 0 V, 50 MΩ incremental at 0.5 V), and more steeply at the top of the range, so a constant or linear conductance is not enough.

The coarse ramp adds three dynamic terms, each taken from the same block deck. The model plays the ramp's code sequence on a 20 ps grid from code 0.

- **Output settling.** Each output follows its code's level, and the currents of the two terms below, with the time constant τ = R_L (C_out + Σ s_j C_CS,j) over the cells that are on it. Every on cell's CS node follows the output at the slope s_j of its swept level, so its capacitance counts into the output's. s_j is about 0.1 over most of the range, and near full scale at 1.62 V and 105 C it rises to 0.73 for a unary cell, because the switch then reaches its linear region. C_out and each C_CS,j add the top level's estimated wire loads from spice/soard.spice (200 fF on OUTP and 25 fF on each CS node), which the block deck does not hold. τ is 1.30 ns at code 0 and 1.82 ns at code 1023 at tt, and 1.82 and 4.36 ns at ff, 1.62 V, 105 C (block runs of the ramp bench on commit 6dee042). The DAC's output settled at about 4.6 ns near code 1023 there.

- **VBP disturbance.** Each source's gate-drain capacitance, behind its cascode, couples the cell's CS node into VBP. Every CS node sits at its swept level for the output that its switch conducts to, on cells on OUTP and off cells on OUTN alike. The CS sum X = Σ w_j V_CS,j weighs each node by its cell's share w_j of the array current. VBP answers X as a high-pass, a X sτ / (1 + sτ), with a and τ fitted from the 1 MHz point of VBP over the same sum of the AC CS nodes (1,649 µV per volt of X and 73.1 ns at tt, 2,310 µV and 60.3 ns at ss_1v62_m40, 1,429 µV and 84.8 ns at ff_1v98_105). VBP then moves every on cell's current by −gm_j ΔVBP.
- **CS recovery.** A cell that moves to OUTP starts with its CS node at the level it held on OUTN. A node above its new level discharges into OUTP at τ = C_CS / g_s. A node below it rises while the switch current is I exp(x), so it lags for many τ at up to I / C_CS. A node that would start below OUTP itself starts at OUTP instead, because its switch, whose gate sits at 0 V, then conducts backwards from OUTP and charges the node, at ff_1v98_105 with about ten times the 1 LSB cell's current. The charge that lifts the node to OUTP, with its wire load, leaves OUTP at the switch. The recovery takes the CS levels from the quadratic through the swept levels at 0, 0.3 and 0.6 V. It keeps the block deck's C_CS without the wire load, because with the wire load the 1 LSB cell's rise lagged too long and the model missed the tt ramp by 0.091 LSB at code 991 (computed on the block results and DAC ramp of the tt run of commit 6dee042 below).

The first-order fit must predict the 4 MHz point of VBP over the CS sum within 15 % of that point, or the bench fails. The fit departs by 8.9, 7.0 and 9.1 % at tt, ss_1v62_m40 and ff_1v98_105, and by 8.9 to 9.0 % on seeds 1 to 3 at tt (block runs of the ramp bench in the Results table), because VBP's network is not exactly first order. At the seven crossing corners of ``make crossings`` the model bench gave 7.5 to 9.5 % (``signoff sim build/crossings.toml model --samples 0 --out build/exp/crossing_model``). A time constant twice the true one departs by 23 %, and a second pole at 40 MHz by 10 %.

Settling and glitch of a change come from a second deck at each corner without mismatch, a transient of the clock tree, one branch of latch_drivers and one unary change, which gives the delay from the update edge to the switch and the charge of the change beyond its step. The model's record, Model at the corners, describes it and compares its figures with the step bench. The noise is an estimate from a held full-scale state, as ngspice has no noise analysis for a clocked circuit. The model gave 99.1 µV (0.204 LSB) at tt, and the noise bench, which holds code 1023 with its latches, 93.8 µV (0.193 LSB).

Agreement on the ramp bench
---------------------------

The ramp bench (``python3 -m soard.dacramp``) first runs the model's block deck, then the DAC's coarse ramp (benches/ramp.sp), both through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Its cell list names every block that either deck simulates. It prints the ramp's figures, its state figures and run counts, and then three figures of the model.

.. list-table:: Figures of the ramp bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - inl64_lsb
     - The DAC's INL over the 64 coarse codes, endpoint fit
   * - model_diff_lsb
     - Largest difference between the model's INL and the DAC's INL over the 64 codes
   * - static_diff_lsb
     - The same for the static model, without the VBP and recovery terms
   * - model_inl64_lsb
     - The model's INL over the 64 codes

The bench refuses a DAC ramp that started in the wrong state. When a switch gate or VBP misses the limits of the state rows, it prints the ramp's figures but no agreement and exits non-zero. Each run folder also holds agree.csv with the DAC's and the model's read points and INL code by code. Nothing is kept between runs, so each run of the bench simulates both decks.

Swept model at every corner and crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model now takes each cell's current from the whole output sweep, lets the output settle through the CS nodes that follow it, and takes a lifted CS node's charge from OUTP (Equations, above). Each figure of the first table below was printed by the ramp bench in its own run, which simulated both the model's block deck and the DAC's coarse ramp on the extracted array. The CI corners ran through ``signoff sim signoff/soard.toml ramp --corner NAME --samples 0``, and the crossings through ``signoff sim build/crossings.toml ramp --corner NAME --samples 0 --at vdd=1.62 --at temp=T``, with the configuration written by ``python3 -m soard.crossings --write-only``. The DAC's INL does not depend on the model, so it is the same in both runs of a corner.

.. list-table:: Ramp bench, model against the DAC (LSB), before and after
   :header-rows: 1

   * - Corner
     - DAC INL
     - Before: model, static (commit)
     - After: model, static (commit)
     - Row and limit
   * - tt
     - 0.1362
     - 0.0237, 0.0623 (6dee042)
     - 0.0114, 0.0620 (02c85fa)
     - model_conductance, 0.05
   * - ss_1v62_m40
     - 0.1471
     - 0.0552, 0.0712 (757bb2b)
     - 0.0396, 0.0712 (02c85fa)
     - model_agreement_corners, 0.1
   * - ff_1v98_105
     - 0.2225
     - 0.0320, 0.1035 (757bb2b)
     - 0.0236, 0.1035 (02c85fa)
     - model_agreement_corners, 0.1
   * - ss, 1.62 V, 105 C, res and cap high
     - 0.3167
     - 0.1382, 0.2126 (6dee042)
     - 0.1112, 0.1981 (02c85fa)
     - crossing target, 0.1
   * - ff, 1.62 V, 105 C, res and cap high
     - 0.8761
     - 0.4009, 0.5835 (6dee042)
     - 0.1519, 0.5714 (02c85fa)
     - crossing target, 0.1
   * - ff, 1.62 V, −40 C, res and cap low
     - 0.1432
     - 0.0184, 0.0492 (757bb2b)
     - 0.0124, 0.0492 (02c85fa)
     - crossing target, 0.1

Commit 757bb2b holds the swept currents alone, with the output still read at its settled level, and its figures at ss_1v62_m40 and ff_1v98_105 match the CI run of commit 44ef2c5 (0.0549 and 0.0303 LSB) within 0.002 LSB. The design review gives 0.024 LSB at ff, 1.62 V, −40 C before the change. The static figure compares the settled model with a DAC that has not settled, so at the hot crossings it measures the lag at the read points more than the static model.

The block deck is unchanged by the swept model, which reads the levels that the sweep already wrote. The decks of the tt runs on commits 6dee042 and 02c85fa are the same past their two include lines, and run again alone with ``ngspice -b`` on this machine, under load from other runs, they took 6.6 and 6.3 CPU-s (user and system time). The model's own part of the ramp bench, from reading the block results to the agreement, took 0.18 CPU-s before and 0.29 CPU-s after, on the same tt run.

The other rows on the model were run on the sources of commit 492c71e, which differs from 02c85fa by a comment. ``signoff sim -j 2 signoff/soard.toml ramp_sequence --corner tt --samples 2`` gave model_diff_lsb 0.0302 and 0.0159 LSB on seeds 1 and 2 (static 0.0687 and 0.0663 LSB), against 0.2 LSB for model_agreement_seeded. ``signoff sim -j 2 signoff/soard.toml model --corner tt`` gave a worst DNL of 0.3005 LSB and INL of 0.6486 LSB over seeds 1 to 20, 0.3004 and 0.6307 LSB with SEQ high, a nominal DNL of 0.0666 LSB, and gradient ratios of 5.593 (linear) and 5.353 (symmetric). Every one of these rows was met. The model bench was not run at ss_1v62_m40 or ff_1v98_105.

The model misses the 0.1 LSB target at both hot crossings. Three attempts were recorded. Attempt 1 at ss_1v62_m40, ff_1v98_105 and ff, 1.62 V, −40 C and attempt 3 everywhere were printed by the ramp bench in the runs above. Attempt 1 at the other three corners, on the runs of commit 6dee042, and attempt 2, which was not committed, were computed with soard/model.py of that attempt on the block results and DAC read points of those runs, and were not printed by a bench.

.. list-table:: Attempts at the hot crossings, model against the DAC (LSB)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_1v62_m40
     - ff_1v98_105
     - ss, 1.62 V, 105 C
     - ff, 1.62 V, 105 C
     - ff, 1.62 V, −40 C
   * - 1. Currents from the whole sweep (757bb2b)
     - 0.0234
     - 0.0552
     - 0.0320
     - 0.1237
     - 0.3872
     - 0.0184
   * - 2. Output settling through the following CS nodes, with the wire loads
     - 0.0114
     - 0.0396
     - 0.0236
     - 0.1112
     - 0.2256
     - 0.0124
   * - 3. A lifted CS node's charge from OUTP (02c85fa)
     - 0.0114
     - 0.0396
     - 0.0236
     - 0.1112
     - 0.1519
     - 0.0124

Attempt 1 changed the static model by at most 0.022 LSB at any corner, because the cells' currents fall by no more than 6.4e-4 of themselves over the sweep and the quadratic had followed them within 0.03 LSB. The miss was in the settling. At ff, 1.62 V, 105 C the DAC's output still rose by 0.09 LSB per ns at the read of code 1023, with a time constant of 4.6 ns, and lagged its settled level by 1.0 LSB there, where the settled model put it at 0.35 LSB, almost all from VBP. Attempt 2 gives the output that time constant, and with it the model follows the DAC's read points within 0.02 LSB up to code 682 at ff, 1.62 V, 105 C. Attempt 3 takes the charge of a CS node that starts below OUTP out of OUTP, which the DAC shows as a further dip of 3 to 9 LSB in the first nanosecond after such a change near full scale.

What is left at the hot crossings is the DAC's switching, which the ramp bench's block runs do not hold. The DAC's output stays at its old level for about 1 ns after the update edge at ss, 1.62 V, 105 C, where the model moves at the edge, and near full scale the DAC lags a further 0.1 to 0.3 LSB at the read. Through the endpoint fit that lag tilts every code's INL by up to 0.14 LSB at ff, 1.62 V, 105 C. At ss, 1.62 V, 105 C the largest difference sits at code 731, where the 1 LSB and 16 LSB cells turn on and the model's output still lags 0.17 LSB at 18 ns against the DAC's 0.13 LSB. A fixed switch delay in the model of attempt 3 does not close either, because it adds lag at the codes where the 1 LSB cell turns on: with 1 ns the figures were 0.1520, 0.1178 and 0.0255 LSB at ff, 1.62 V, 105 C, ss, 1.62 V, 105 C and tt. Two other changes to attempt 2 were tried, computed the same way, and left out. Reading the recovery current at the output without its time constant gave 0.0770 LSB at ss, 1.62 V, 105 C but 0.2249 at ff, 1.62 V, 105 C and 0.0554 at ss_1v62_m40. The wire load in the recovery term as well gave 0.0914 LSB at tt. The delay and switching charge of each change come from the model bench's timing run, which costs about 50 CPU-s and runs at nominal only, so the ramp bench does not take them.

Earlier runs
~~~~~~~~~~~~

The figures in the tables from here to Conductance row come from earlier ``signoff sim`` runs of the ramp bench, with the model as it was before the swept currents and the output settling, in which the model still switched its cells 0.35 ns after the update edge, a delay then typed into the model. The model now switches them at the update edge, since the timing run took over the delay. The CI run (.ci/run) on a clean clone of commit 44ef2c5 gave 0.0231 LSB at tt, 0.0232 and 0.0222 LSB on seeds 1 and 2, and 0.0549 and 0.0303 LSB at ss_1v62_m40 and ff_1v98_105.

.. list-table:: Ramp bench with the mended model, DAC on the extracted array
   :header-rows: 1

   * - Corner and seed
     - DAC INL (LSB)
     - Model INL (LSB)
     - Model against DAC (LSB)
     - Static model against DAC (LSB)
     - Row and limit
   * - tt
     - 0.1362
     - 0.1420
     - 0.0191
     - 0.0623
     - model_conductance, 0.05
   * - tt, seed 1
     - 0.3466
     - 0.3489
     - 0.0213
     - 0.0564
     - model_agreement_seeded, 0.2
   * - tt, seed 2
     - 0.2570
     - 0.2606
     - 0.0201
     - 0.0570
     - model_agreement_seeded, 0.2
   * - tt, seed 3
     - 0.1954
     - 0.1944
     - 0.0223
     - 0.0575
     - (``make mismatch`` only)
   * - ss_1v62_m40
     - 0.1471
     - 0.1298
     - 0.0531
     - 0.0708
     - model_agreement_corners, 0.1
   * - ff_1v98_105
     - 0.2225
     - 0.2276
     - 0.0277
     - 0.0876
     - model_agreement_corners, 0.1

The tt lines come from ``python3 -m soard.sweeps agreement --seeds 3`` (``signoff sim signoff/soard.toml ramp --corner tt --samples 3 -j 3 --out build/sweeps/mismatch_agreement``), and the other two from ``signoff sim signoff/soard.toml ramp --corner ss_1v62_m40,ff_1v98_105 --samples 0 -j 2 --out build/exp/final_corners``. Each run simulated its own DAC ramp and block deck. The static model's difference does not depend on the dynamic terms, so it is the same as before the mend.

The rows that hold model_diff_lsb are the specification's model_agreement (0.2 LSB at tt), model_conductance (0.05 LSB at tt, nominal), model_agreement_seeded (0.2 LSB at tt on two seeds) and model_agreement_corners (0.1 LSB at ss_1v62_m40 and ff_1v98_105).

The model fast and hot
----------------------

The model as landed took VBP's answer per volt of output, fitted at 0.15 V, and the CS sum as u V(OUTP) + (1 − u) V(OUTN), with u the share of the current that is on. At ff_1v98_105 it missed the DAC by 0.192 LSB, where the static model alone missed by 0.088 LSB. These before figures come from the ramp bench with the model as landed and the block deck with its new grounds (``signoff sim signoff/soard.toml ramp --corner tt,ss_1v62_m40,ff_1v98_105 --samples 0 -j 3 --out build/exp/ramp_b1``).

.. list-table:: Model as landed, ramp bench, DAC on the extracted array (build/exp/ramp_b1)
   :header-rows: 1

   * - Corner
     - DAC INL (LSB)
     - Model against DAC (LSB)
     - Static model against DAC (LSB)
   * - tt
     - 0.1362
     - 0.0215
     - 0.0623
   * - ss_1v62_m40
     - 0.1471
     - 0.0512
     - 0.0708
   * - ff_1v98_105
     - 0.2225
     - 0.1922
     - 0.0876

Two causes were found, by comparing the model's VBP waveform and its per-code terms with the DAC's VBP and output (the ramp bench now writes v(xdut.vbp) beside the outputs in ramp.txt).

The VBP term was too small. An experiment copy of the block deck (build/exp/vbplevels, on the header and netlist of a model bench run at each corner) took the AC answer at output levels from 0 to 0.55 V. VBP per volt of output rose from 59 to 440 µV at ff_1v98_105 and from 48 to 187 µV at tt, while VBP per volt of the CS sum stayed within 668 to 695 µV at ff and 683 to 712 µV at tt. The charge into VBP follows the CS nodes, not the output. The CS nodes follow the output through the on switch's drain conductance, which grows as the output nears the CS level. At ff the pfet_01v8_lvt switch's threshold is 0.14 V, so near full scale the switch nears its linear region. A unary cell's CS node then moves 0.44 V per volt of output against 0.11 V at 0.15 V, where the landed term was fitted. The landed VBP excursion at the read points was about 37 % of the DAC's at ff_1v98_105 and 55 to 63 % at tt. With the CS sum taken on each node's swept level, the model's VBP follows the DAC's within about 1.1 µV at both corners.

.. list-table:: VBP at the read points, change from its start (µV), ramp bench runs of the Results table
   :header-rows: 1

   * - Code
     - DAC, tt
     - Landed, tt
     - Mended, tt
     - DAC, ff_1v98_105
     - Landed, ff_1v98_105
     - Mended, ff_1v98_105
   * - 114
     - −7.93
     - −4.96
     - −8.06
     - −15.89
     - −6.06
     - −15.94
   * - 552
     - −0.59
     - −0.26
     - −0.33
     - −1.49
     - −0.49
     - −0.96
   * - 909
     - +6.37
     - +4.44
     - +6.47
     - +12.71
     - +5.55
     - +12.82
   * - 1023
     - +11.09
     - +5.95
     - +9.98
     - +20.83
     - +7.49
     - +19.97

The recovery term was wrong at one code. With the VBP term mended, the model followed the DAC's INL at ff_1v98_105 within 0.03 LSB except at code 991, where it read −0.176 LSB against the DAC's +0.022 LSB. Code 991 is the first read after the 1 LSB cell turns on near full scale. Its CS node came from its OUTN level at code 974, 0.28 V, while OUTP sat at 0.43 V and the node's new level at 0.44 V. The recovery term let only the 1 µA cell current charge the node's 79 fF, about 12 ns for the 0.15 V offset. The switch's gate sits at 0 V, so with OUTP above its threshold the switch conducts backwards and charges the node from OUTP. One switch of a steering pair, with its gate and one terminal at 0 V, carried 7.5 µA with 0.4 V on its other terminal at ff_1v98_105, against 0.18 µA at tt and 0.09 nA at ss_1v62_m40 (a DC sweep in an experiment copy of the block deck). The recovery now starts such a node at OUTP.

.. list-table:: Model against the DAC (LSB) with each part of the mend, largest difference and its code
   :header-rows: 1

   * - Corner and seed
     - As landed
     - VBP term mended
     - Recovery limit only
     - Both
   * - tt
     - 0.0215 (844)
     - 0.0191 (49)
     - 0.0215 (844)
     - 0.0191 (991)
   * - tt, seed 1
     - 0.0252 (309)
     - 0.0213 (49)
     - 0.0252 (309)
     - 0.0213 (49)
   * - tt, seed 2
     - 0.0295 (812)
     - 0.0201 (49)
     - 0.0295 (812)
     - 0.0201 (49)
   * - ss_1v62_m40
     - 0.0512 (991)
     - 0.0531 (991)
     - 0.0512 (991)
     - 0.0531 (991)
   * - ff_1v98_105
     - 0.1922 (991)
     - 0.1831 (991)
     - 0.0534 (812)
     - 0.0277 (49)

The Both column is what the ramp bench printed in the runs of the Results table. The other columns were computed with soard/model.py, and with the landed terms copied from it, on the block results and DAC read points that those runs left in their folders. At tt, ss_1v62_m40 and ff_1v98_105 the landed column also matches what the ramp bench printed with the landed model in build/exp/ramp_b1 (0.0215, 0.0512 and 0.1922 LSB).

What is left
------------

At tt and ss_1v62_m40 the largest difference sits at code 991 too, where the DAC lags by 0.05 and 0.06 LSB. Its output there still rises with a time constant of about 4 ns between 10 and 18 ns after the update edge, like the 1 LSB cell's CS node (3.98 ns at tt in the model). The 16 LSB cell, which turns on at the same code, has a node time constant of 0.5 ns and no lag left at the read point. The recovery term gives the 1 LSB cell a lag of 0.050 LSB at tt and 0.022 LSB at ss_1v62_m40. At tt it reaches the DAC only because its CS levels come from the quadratic through the swept levels at 0, 0.3 and 0.6 V, which puts the cell's level near full scale about 20 mV above the swept one (an offset of 75 against 64 mV). With the swept levels in the recovery term, the difference at tt was 0.036 LSB on the same runs. A recovery that integrates the node against a switch's own DC curve in both directions (an experiment copy of the block deck with one switch swept from its CS terminal) left 0.069 LSB, because it lets the node rise too fast. The recovery term therefore keeps the quadratic and the weak-inversion rise. A better law for a node that rises, which would close the gap at ss_1v62_m40, is not done. The figures of this section were computed on the runs of build/exp/ramp_b1, with the block deck run again by hand on the same header and netlist (its CS levels lie within 0.45 mV of a run under signoff).

Conductance row
---------------

The specification's agreement limit of 0.2 LSB cannot catch a wrong output conductance, so the project row model_conductance holds the same difference to 0.05 LSB at tt. The model with each cell's fall dI_j(V) scaled gives these differences. They were computed by soard/model.py of commit 02c85fa on the block results and DAC ramp of the tt run of commit 6dee042 (build/signoff/base_ramp.tt), and were not printed by a bench. The figures of the model before the swept currents, with g_j and h_j scaled on the tt run of the earlier Results table, are given beside them.

.. list-table:: Model with its conductance changed, tt
   :header-rows: 1

   * - Conductance
     - Swept model (LSB)
     - Earlier model (LSB)
   * - As measured
     - 0.0114
     - 0.0191
   * - Dropped
     - 0.0590
     - 0.0606
   * - Doubled
     - 0.0469
     - 0.0746
   * - Sign flipped
     - 0.1101
     - 0.1257

Note that with the settling term the swept model misses by less where the conductance is doubled, so model_conductance no longer catches a doubled conductance (0.0469 against 0.05 LSB). It still catches a dropped or flipped one. The known-answer tests in tests/test_model.py hold the factor and the sign of dI_j.

The planted fault model_drops_conductance patches the output equation to V = R_L ΣI_j, with every cell at its current at 0 V, and must fail model_conductance. The patch applies to soard/model.py of commit 02c85fa (``patch --dry-run -p1``). On a patched copy of that tree, ``signoff sim signoff/soard.toml ramp --corner tt --samples 0 --out build/signoff/fault_tt`` simulated its own tt ramp and block deck and printed model_diff_lsb = 0.0590 LSB (static_diff_lsb 0.1028), so model_conductance failed, where the same tt run without the patch gave 0.0114 LSB. The faults check of ``signoff run`` was not run.

The planted fault binary_cell_element_short draws the 16 LSB cell with three elements in the layout and the schematic. A model run at tt on a patched copy gave a DNL of 4.01 LSB and a non-monotonic DAC (``signoff sim signoff/soard.toml model --corner tt --samples 0`` in that copy), so the dnl row catches it. That run was made before the mend and was not repeated.
