Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the requirements alone. A second review of the plan added two cases (13 and 14). The changes that the first circuits made to the plan (length-scaled LSB sources, the composite reference source, self-cascoded sinks, the CS capacitor, the driver topology and the bench nodesets) were then reviewed again against the requirements and the changed plan alone, which added cases 15 to 17. Each finding below is kept with the test or run that now covers it. Where no run covers it yet, the reason is given and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 1.62 V and -40 C a long pfet_01v8 cascode needs its gate below ground, so the sources fall into triode and matching and output impedance collapse.
     - Serious
     - Sources at Vov 0.2 to 0.25 V, a short wide pfet_01v8 cascode, lvt switches, and gate-side budgets (VBP and VBC at least 0.2 V, VCS at most 0.95 V).
     - Project rows ``headroom_*`` on the headroom bench at every process corner at 1.62 V and -40 C; ``vcs_low_supply`` on the fullscale bench; rows fs_ratio and zout.
   * - 2
     - A driver crossing at 0.3 V turns both lvt switches nearly off at ss and -40 C, so the CS node jumps 50 to 250 mV.
     - Serious
     - Crossing between 0 and about 0.1 V, judged by current overlap (each switch at least 25 % of the cell current for 50 to 300 ps) and a CS excursion of at most 30 mV.
     - Project rows ``driver_overlap`` and ``driver_cs_step`` on the driver bench at the three corners; the sf and fs runs of the same bench, recorded in the README.
   * - 3
     - A latch left metastable by the operating point collapses every cell and kicks VBP; the operating-point benches could measure a collapsed or wrongly steered cell.
     - Serious
     - Every bench sets each latch with ``.nodeset``, prints the switch-gate levels and VBP's drift, and a project row fails a wrong state.
     - Project rows ``state_*`` on the ramp, step, power, fullscale, zout and noise benches.
   * - 4
     - CI far over 30 minutes when decks run at the print step and fs_ratio is a transient.
     - Serious
     - Each deck sets its maximum step, fullscale is an operating point, fs_ratio runs at the ends of supply and temperature, ``signoff run -j 6``.
     - The CI wall time recorded in the README.
   * - 5
     - model_agreement at nominal tt cannot catch a wrong model, because the DAC's INL there is only the output-impedance bow.
     - Serious
     - A project row comparing model and DAC on three fixed seeds, with the model fed from an array-only run.
     - Not built yet: the model is pending.
   * - 6
     - Power leaves out the decoder, because d_cosim draws no supply current.
     - Minor
     - The README says so until the synthesised decoder runs as kit cells in the power bench.
     - README, power figure.
   * - 7
     - Transistor count and memory near the machine's limit.
     - Minor
     - Budget of 2,200 transistors and 2.6 GB per run, ``-j 6``.
     - Transistor count and bench memory recorded in the README.
   * - 8
     - The bench's 10 Mohm IREF shunt and the NMOS mirror's VDS difference move the full-scale ratio by up to 1.5 %.
     - Minor
     - Divide by the current measured into IREF; NMOS mirror L of at least 4 um.
     - Row fs_ratio (the fullscale bench senses the pin current).
   * - 9
     - Res high at 105 C with cap high gives an output time constant of 1.6 ns, and the glitch figure includes the step's own area.
     - Minor
     - Budget of 1.65 ns, and a 5 pV*s glitch target that includes that area.
     - Rows settling and glitch at the three corners.
   * - 10
     - Narrow width-scaled 2 and 1 LSB sources shift their threshold and give systematic DNL.
     - Minor
     - Width-scaled sources of at least 3 um. Those still ran 7 to 22 % above weight, so the 1 and 2 LSB sources are scaled in length instead (6/12 and 12/12).
     - Single-device runs at ss, tt and ff, -40 and 105 C; the per-cell check in the DAC needs the model and is pending.
   * - 11
     - At the default reltol one part in 1e3 of 0.5 V is one LSB.
     - Minor
     - reltol of 1e-4 in the ramp and step decks.
     - The ramp and step decks; one run at 5e-5 at tt moved the ramp INL by 2e-5 LSB and the glitch area by 0.03 pV*s (README).
   * - 12
     - The kit's skew corners may be named the reverse of the library header.
     - Minor
     - The crossing runs check from device currents which skew corner has the fast NMOS.
     - Single-device currents show that the kit's sf corner has the fast NMOS and slow PMOS; the driver bench ran at sf and fs (README).
   * - 13
     - No bench measured the low crossing, so a driver whose outputs cross at mid-supply passed every locked row while its CS node jumped.
     - Serious
     - Measure overlap time and CS movement with a real unary cell, and hold them as project rows at every corner.
     - Fixed: the driver bench switches a real unary cell at midscale, and the project rows ``driver_overlap`` and ``driver_cs_step`` hold it at tt, ss_1v62_m40 and ff_1v98_105. The first cut missed the CS limit at ss_1v62_m40 (42 mV), which led to the CS capacitor in steer_pair.
   * - 14
     - No configuration of kind analog exists for the drawn array, so a DRC or LVS error in the array would land unnoticed.
     - Serious
     - A second configuration of kind analog for cs_array with its layout, schematic and extracted-netlist bench, holding the planted layout fault.
     - Not built yet: the array is not drawn; the configuration, its DRC and LVS and the layout fault stand in ``signoff/pending``.
   * - 15
     - At sf, 1.62 V and -40 C the slow PMOS needs the most cascode gate drive, and the VBC stack gave VBC = 0.191 V, below its 0.2 V budget. CI's corners do not include sf.
     - Minor
     - VBC stack top device widened from 0.8/0.35 to 0.85/0.35. VBC and source VSD compete for the same headroom, so a wider device (0.95) broke the source VSD at ss instead. The cascodes later grew to 28 µm per unary cell, with the stack as a 3 by 3 array of 0.985/0.35 units, and both rows now hold on 20 seeds at sf (doc/failures/vbc-stack.rst).
     - Headroom bench at sf and fs, 1.62 V, -40 C (``signoff sim`` with added corners, outside CI), and the ``headroom_*`` rows at every CI corner. Listed under crossing-runs in ``signoff/pending`` until the crossings run in a make target.
   * - 16
     - The self-cascoded NMOS sink sits with its inner node at 0.15 to 0.23 V, so at VBP = 0.23 V (sf, -40 C) the mirror error is -0.52 %, just over its 0.5 % share.
     - Minor
     - None needed: the full-scale ratio keeps a systematic error under 1 % (99.21 at sf and 99.38 at ss, 1.62 V, -40 C, headroom bench with ``signoff sim``). A longer top device is the route if margin is needed.
     - Row fs_ratio at every corner and both ends of supply and temperature.
   * - 17
     - The 12/10.762 reference device is off the 5 nm grid, so the drawn array would fail DRC or mismatch LVS.
     - Minor
     - Drawn as 12/10.76, whose current differs by 0.02 %.
     - cs_array schematic; DRC and LVS come with the layout.

