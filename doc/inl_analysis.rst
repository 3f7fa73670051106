Coarse-ramp INL
===============

The coarse ramp plays the 64 codes round(k·1023/63) at 50 MS/s and reads each code 18 ns after its update edge (bench ``ramp``, figure ``ramp.inl64_lsb``, endpoint fit). This note splits its INL into terms, traces the largest term to the bias line VBP, and records the change to bias_gen that made VBP stiffer. Unless a row says otherwise, every figure is at tt (1.80 V, 27 C) and comes from ``signoff sim`` on a configuration whose cs_array cell carries its layout key, so the array is the extracted one (capacitance only).

The experiment decks named below are copies of the product decks in ``build/``. They are not committed, and each is described well enough here for you to rebuild it from the product deck.

Where the INL comes from
------------------------

Four runs split the error.

- ``staticheld`` sets the switch gates of each of the 64 codes with ideal sources, holds OUTP and OUTN at 0.25 V, and takes the OUTP current from an operating point. Its INL is the cell-current term alone.
- ``staticramp`` is the same deck with the real 500 Ω loads in place of the held outputs. Its INL holds the cell currents and the output conductance together, so the difference between the two curves is the output-conductance term.
- ``rampholdvbp`` is the ramp deck with a 1 µF capacitor from VBP to VSSA inside a copy of soard.spice. The operating point is unchanged, and the transient cannot move VBP.
- ``rampprobe`` is the ramp deck that also writes v(VBP), v(VBC) and four CS nodes. Its INL equals the product ramp's. Its VBP waveform gives the VBP term, the code times the VBP excursion at its read point times 7.88 per volt (the full-scale transconductance of 7.84 mS over the full-scale current), endpoint-fitted.

The operating points are identical on the schematic and the extracted array, since the extraction adds only capacitance. The terms are worst values of different curves, so they do not add exactly.

.. list-table:: Ramp INL terms at tt, before the change (LSB)
   :header-rows: 1

   * - Term
     - Schematic
     - Extracted
     - Run
   * - Cell currents
     - 0.037
     - 0.037
     - ``staticheld``, operating points
   * - Output conductance
     - 0.059
     - 0.059
     - ``staticramp`` less ``staticheld``
   * - Both static terms
     - 0.093
     - 0.093
     - ``staticramp``, operating points
   * - Ramp with VBP held
     - 0.10
     - 0.100
     - ``rampholdvbp`` (the schematic figure is from the earlier experiment of review item L5, not rerun)
   * - VBP disturbance
     - 0.172
     - 0.273
     - ``rampprobe``, measured v(VBP)
   * - Whole ramp
     - 0.277
     - 0.356
     - ``rampprobe``, which matches ``signoff sim signoff/soard.toml ramp --corner tt``

The ramp with VBP held lies within 0.007 LSB of the static terms, so settling and VBC add next to nothing. The drawn array raises the VBP term from 0.172 to 0.273 LSB, and that accounts for the whole of the extracted array's extra error.

Kick path
---------

A switch conducts with its gate at 0 V, so its CS node sits one VSG above ground and does not follow the output. It moves only through the switch's drain conductance, about a tenth of the output's movement (0.0996 V per volt in ``rampprobe``). A unary cell's CS node therefore sits at 0.728 V on OUTN at code 0, and at 0.683 V when it moves to OUTP at code 97.

The CS movement reaches VBP through the short cascode, whose gain is only about ten, and the sources' gate-drain capacitance. The block deck ``vbpkick`` (bias_gen and cs_array, CS nodes held by sources) steps unary cell 0's CS node down by 0.5 V in 1 ns.

.. list-table:: Charge into VBP from a 0.5 V fall of one unary cell's CS node, block deck ``vbpkick``
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted
   * - Cascode source node movement
     - 52.3 mV
     - 52.4 mV
   * - VBP step
     - 18.7 µV
     - 29.2 µV
   * - Charge into VBP
     - 1.9 fC
     - 3.0 fC
   * - VBC step
     - 236 µV
     - 415 µV

The extraction adds 1.1 fC to each unary cell's charge, which is why the drawn array's VBP term is larger.

In the ramp, every on cell follows OUTP and every off cell follows OUTN, both at a tenth. With u the fraction of full scale that is on, the charge on VBP then goes as u² + (1 − u)², so it falls from code 0 to midscale and returns by code 1023. On the extracted array the CS charge on VBP amounts to 19.1 fF per volt of output, so it falls by 4.8 fC to midscale and changes by up to 0.30 fC at each coarse step near the ends of the ramp. At midscale the step charge is zero.

Recovery of VBP
---------------

The block deck ``vbpblock`` drives an AC current into VBP with the CS nodes held at 0.55 V.

.. list-table:: VBP impedance, block deck ``vbpblock``, extracted array
   :header-rows: 1

   * - Design
     - Resistance
     - Capacitance at 10 MHz
     - Corner frequency
     - Time constant
   * - Before
     - 12.8 kΩ
     - 102.5 pF
     - 123 kHz
     - 1.3 µs
   * - After
     - 0.80 kΩ
     - 121 pF
     - 1.64 MHz
     - 97 ns

The schematic array gives 100.3 pF. A time constant of 1.3 µs is as long as the 1.28 µs ramp, so VBP integrated the charge and recovered only partly.

A first-order model, C·dV/dt = dQ/dt − V/R, takes Q as the CS charge above times the on weight's share of OUTP and the off weight's share of OUTN at each instant, with R and C from ``vbpblock`` and the output waveforms and code sequence of ``rampprobe``. Only the CS movement per volt of output comes from the ramp run. The script that solves it sits with the experiment decks in ``build/exp``.

.. list-table:: VBP at the read points, predicted and measured (µV)
   :header-rows: 1

   * - Run
     - Lowest, predicted
     - Lowest, measured
     - Last, predicted
     - Last, measured
   * - Before, schematic
     - −22.9
     - −27.3
     - +12.4
     - +13.3
   * - Before, extracted
     - −35.1
     - −38.8
     - +18.7
     - +24.4
   * - After, extracted
     - −7.7
     - −8.8
     - +9.5
     - +12.1

The prediction lands 10 to 20 % low in each case, so the kick path and the recovery account for the VBP waveform.

The change
----------

The recovery resistance is the reference stack's diode, 2.56 elements at 10 µA. bias_gen now holds fifteen exact copies of the array's reference stack (two 12/6 sources, one 12/10.76 source and a 5.115/0.15 cascode on VBC), each fed by its own copy of the self-cascoded VBP sink (32/16 under 256/1). VBP is then set by sixteen diodes that carry 160 µA, so its resistance falls sixteenfold to 0.80 kΩ and the time constant to 97 ns. VBP then follows R·dQ/dt, which is small, in place of integrating the charge.

The copies hold the array's element density exactly, so VBP does not move at DC (0.52409 V in ``vbpblock`` before and after) and neither does the full-scale current. Since the copies carry 15/16 of the diode current, a copy that differed from the array's stack would move the full scale by almost its whole density error. For that reason the copies use the same element geometry in place of fewer, wider devices. The sinks are copies too, because the same holds for their mirror error.

The change costs 150 µA from VDDA (270 µW at 1.8 V) and adds 90 transistors to bias_gen. bias_gen is not drawn, so no layout changes. More decoupling was not used. Doubling VBP's capacitance would leave the VBP term at about 0.12 LSB by the model above, for some 100 pF (about 12,000 µm² of MOS gate).

The block deck ``wake`` switches IREF on with the CS nodes held and times VBP to within 62 µV (0.5 LSB of full scale) of its final value. It gave 14.8 µs before and 8.9 µs after, so the larger gate load on IREF does not slow the bias's wake-up.

Results
-------

Every figure in this section is on the extracted array. The after figures come from ``signoff sim`` on signoff/soard.toml with the new bias_gen, or on a copy of it under ``build/`` with its own name where two runs shared the machine. The before figures come from copies of signoff/soard.toml whose bias_gen cell points to the former netlist, except the ramp at tt, which is the ``rampprobe`` run above.

.. list-table:: Coarse-ramp INL (LSB), extracted array
   :header-rows: 1

   * - Corner
     - Before
     - After
     - Run
   * - tt
     - 0.356
     - 0.149
     - ``ramp --corner tt``
   * - ss_1v62_m40
     - 0.385
     - 0.161
     - ``ramp --corner ss_1v62_m40``
   * - ff_1v98_105
     - 0.542
     - 0.231
     - ``ramp --corner ff_1v98_105``

The CI run of 2026-12-22 gave the same 0.356 and 0.542 LSB before the change. On the schematic array, ``rampprobe`` runs with ``--schematic`` gave 0.277 LSB at tt before the change and 0.133 LSB after it.

``rampprobe`` runs with the new bias_gen split the INL after the change as below. The VBP term is taken from the measured v(VBP) as before.

.. list-table:: Ramp INL terms after the change (LSB)
   :header-rows: 1

   * - Run
     - Whole ramp
     - VBP term
     - Rest
     - Both static terms
   * - tt, extracted
     - 0.149
     - 0.056
     - 0.102
     - 0.093
   * - tt, schematic
     - 0.133
     - 0.035
     - 0.102
     - 0.093
   * - ff_1v98_105, extracted
     - 0.231
     - 0.091
     - 0.141
     - 0.138

The rest, the ramp less its VBP term, agrees with the static terms of ``staticramp`` within 0.01 LSB. At tt the first-order model predicted a VBP term of 0.045 LSB on the extracted array.

The static terms are larger at both other corners, and VBP's resistance stays below 1 kΩ at all three.

.. list-table:: Static terms and VBP resistance at the corners, after the change
   :header-rows: 1

   * - Corner
     - Cell currents (LSB)
     - Both static terms (LSB)
     - VBP resistance, before
     - VBP resistance, after
   * - tt
     - 0.037
     - 0.093
     - 12.8 kΩ
     - 0.80 kΩ
   * - ss_1v62_m40
     - 0.060
     - 0.102
     - 11.2 kΩ
     - 0.70 kΩ
   * - ff_1v98_105
     - 0.056
     - 0.138
     - 14.4 kΩ
     - 0.90 kΩ

The static terms come from ``staticheld`` and ``staticramp`` and the resistances from ``vbpblock``, all at the named corner.

The other rows at tt are below. The headroom rows are the same at ss_1v62_m40 before and after (VBP 0.256 V, VBC 0.236 V, source VSD 0.307 V, cascode VSD 0.325 V), because the copies carry the array's density and the headroom bench feeds VDDA without a series resistor.

.. list-table:: Other rows at tt
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
     - Run
   * - Settling of 511 to 512
     - ≤ 15 ns
     - 0.799 ns
     - 0.797 ns
     - ``step``
   * - Midscale glitch area
     - ≤ 10 pV·s
     - 0.571 pV·s
     - 0.669 pV·s
     - ``step``
   * - Power at 1.8 V, 50 MS/s
     - ≤ 6 mW
     - 2.076 mW (VDDA 1.826)
     - 2.344 mW (VDDA 2.094)
     - ``power``
   * - VBP at 1.62 V, -40 C
     - ≥ 0.2 V
     - 0.267 V
     - 0.267 V
     - ``headroom``
   * - VBC at 1.62 V, -40 C
     - ≥ 0.2 V
     - 0.275 V
     - 0.275 V
     - ``headroom``
   * - Smallest source VSD at 1.62 V, -40 C
     - ≥ 0.30 V
     - 0.318 V
     - 0.318 V
     - ``headroom``
   * - Smallest cascode VSD at 1.62 V, -40 C
     - ≥ 0.2 V
     - 0.294 V
     - 0.294 V
     - ``headroom``
   * - Full-scale ratio, ends of VDDA and temperature
     - 98 to 102
     - 99.54 to 100.71
     - 99.54 to 100.71
     - ``fullscale``
   * - Highest VCS, every cell on, 1.62 V, -40 C
     - ≤ 0.95 V
     - 0.778 V
     - 0.778 V
     - ``fullscale``
   * - Unary cell output impedance at 0.5 V
     - ≥ 8.5 MΩ
     - 43.3 MΩ
     - 43.3 MΩ
     - ``zout``
   * - Output noise, 1 kHz to 250 MHz
     - ≤ 0.3 LSB rms
     - 0.187 (90.9 µV)
     - 0.193 (93.8 µV)
     - ``noise``
   * - Switch overlap
     - 50 to 300 ps
     - 93.75 ps
     - 93.75 ps
     - ``driver``
   * - CS movement during a change
     - ≤ 30 mV
     - 15.64 mV
     - 15.64 mV
     - ``driver``

The power bench draws 150 µA more from VDDA, as designed, which puts VDDA at 2.09 mW against the architecture's 2.0 mW share for VDDA. The whole is far inside the 6 mW limit. VBP sits 0.15 mV lower in the whole-DAC benches, because the extra current drops across the bench's 1 Ω supply resistor.

The glitch area rose at every corner, and the 511-to-512 step read 0.02 to 0.03 LSB smaller. VBP now recovers within about 100 ns, so the disturbance that the bench's earlier codes 0 and 1023 leave on VBP probably decays inside the window that the step bench reads, where before it stayed as a nearly constant offset. Both figures stay far inside their limits. Noise rose by 3 µV, probably because VBP's corner frequency moved from 123 kHz to 1.6 MHz and lets more of the mirror's noise through.

.. list-table:: Step bench before and after, extracted array
   :header-rows: 1

   * - Corner
     - Settling, before
     - Settling, after
     - Glitch, before
     - Glitch, after
     - 511 to 512 step, before
     - 511 to 512 step, after
   * - tt
     - 0.799 ns
     - 0.797 ns
     - 0.571 pV·s
     - 0.669 pV·s
     - 0.982 LSB
     - 0.961 LSB
   * - ss_1v62_m40
     - 1.707 ns
     - 1.730 ns
     - 1.133 pV·s
     - 1.354 pV·s
     - 0.920 LSB
     - 0.894 LSB
   * - ff_1v98_105
     - 0.793 ns
     - 0.633 ns
     - 0.494 pV·s
     - 0.743 pV·s
     - 1.033 LSB
     - 1.002 LSB

These come from ``signoff sim`` of the step bench at each corner, on the same configurations as the ramp. After the change, the headroom, fullscale, zout and driver rows at ss_1v62_m40 and ff_1v98_105 gave the same figures as the CI run made before it, with the 16 µm cascodes. The one exception is the driver's CS movement, 24.2 and 11.3 mV against 25.0 and 11.8 mV. The extracted array already lowered it at tt before the change (15.6 against 16.3 mV), so the change to bias_gen is not the cause.

What the model must compute
---------------------------

After the change the ramp's INL at tt is the static term, 0.093 LSB, plus a VBP term of 0.056 LSB. The static term is what the model computes as V(c) = R_L ΣI_j / (1 + R_L Σg_j). A DC run of bias_gen gives VBP and VBC, and a DC run of cs_array at those biases gives each cell's current I_j at its CS voltage and its conductance g_j from two output voltages (0.05 and 0.5 V). You can check the model against ``staticramp``, which is the same sum done by ngspice over the 64 codes.

The VBP term is dynamic and no DC run gives it. The table compares the ramp's INL with the static INL of ``staticramp`` code by code, which is what a model that leaves the VBP term out would show.

.. list-table:: Largest difference between ramp INL and static INL over the 64 codes (LSB), extracted array
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 0.267
     - 0.063
   * - ss_1v62_m40
     - 0.295
     - 0.067
   * - ff_1v98_105
     - 0.410
     - 0.102

The ramps are those of the Results table and the static curves come from ``staticramp`` at the same corner. Before the change a static model missed the 0.2 LSB agreement limit at every corner. After it, the model stays 0.1 LSB or more inside at every corner, and at tt the difference is close to the 0.05 LSB tolerance proposed for the project row in review item R4.

If the model is to carry the VBP term, it is R_VBP·dQ/dt at each read point. R_VBP comes from two DC runs of bias_gen that differ by a small test current into VBP (0.80 kΩ at tt). dQ/dt comes from the CS charge of 19.1 fF per volt of output given above, and that charge needs a transient or AC run of cs_array, not a DC run.

With the wider cascodes
-----------------------

The figures above come with the 16 µm unary cascodes. The cascodes were later widened to 28 µm (and every other cascode to the same density) for headroom at sf, and the fifteen stack copies took the wider reference cascode. The `.ci/run` of 2026-12-22 on that design (commit b0cf5b9, extracted array) gave a ramp INL of 0.135, 0.147 and 0.220 LSB at tt, ss_1v62_m40 and ff_1v98_105, and ``make pex`` gave 0.118 LSB at tt on the array's schematic. The split into terms was not run again on that design.

Not run
-------

The VBC-held ramp of review item L5 was not repeated. The kick and wake-up decks ran at tt only, and the VBP waveform was probed after the change at tt and ff_1v98_105 only. The crossings, the sf and fs corners and the mismatch runs of the final design are in their own records (Crossing runs, Block rows under mismatch and Whole-DAC runs with mismatch).
