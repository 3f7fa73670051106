Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the requirements alone. A second review of the plan added two cases (13 and 14). The changes that the first circuits made to the plan (length-scaled LSB sources, the composite reference source, self-cascoded sinks, the CS capacitor, the driver topology and the bench nodesets) were then reviewed again against the requirements and the changed plan alone, which added cases 15 to 17. The first working DAC was then read as a whole (netlists, decks, measurement code, CI and the step waveforms at tt and ss), and a clean clone's CI was run on a second machine of the same kind, which gave cases L1 to L5. A reviewer who had no part in the plan for the remaining work read that plan alone and gave cases R1 to R5. The changes that this work then made (the fifteen VBP stack copies, the 3 by 3 VBC stack, the 28 µm cascodes, the step bench's time grid and the seeded rows) were reviewed again against the specification and the changed plan alone, which gave cases A1 to A5. The signed-off DAC was then read as a whole again, with runs at conditions that CI never uses, which gave cases S1 to S7, and the plan for the second mode and the drawn switching path was read by one reviewer who had no part in it, which gave cases P1 to P5. The signed-off DAC was then run in a package, with its driver on more seeds and its model at the hot crossings, which gave cases S8 to S10, and the plan for that work was read by one reviewer who had no part in it, which gave cases P6 to P10. Each finding below is kept with the test or run that now covers it. Where no run covers it yet, the reason is given and the item stands in ``signoff/pending``.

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
     - A project row comparing model and DAC on fixed seeds, with the model fed from block runs that draw the DAC's own mismatch (cs_array is the first instance in soard and in the block deck).
     - Project row ``model_agreement_seeded`` on seeds 1 and 2 at tt in CI (0.024 and 0.029 LSB where the DAC's INL is 0.35 and 0.26 LSB), and seeds 1 to 3 in ``make mismatch`` (0.024, 0.029 and 0.024 LSB, Whole-DAC runs with mismatch). signoff takes two samples or more, so CI holds two seeds, not one.
   * - 6
     - Power leaves out the decoder, because d_cosim draws no supply current.
     - Minor
     - The README said so until the synthesised decoder ran as kit cells in the power bench. It now does, on a supply of its own.
     - Row power at tt (the deck prints decoder_mw and counts it in power_mw); project rows ``state_power_decoder_high`` and ``state_power_decoder_low``.
   * - 7
     - Transistor count and memory near the machine's limit.
     - Minor
     - Budget of 2,200 transistors and 2.6 GB per run, ``-j 6``; the power deck, which adds the cell decoder, 2,800 and 3.2 GB.
     - Transistor count and bench memory recorded in the README; the power deck's 2,601 transistors and 1.96 GB in doc/run_cost.rst.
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
     - Single-device runs at ss, tt and ff, -40 and 105 C, and the project row array_weights of ``signoff/cs_array.toml``, which holds every cell of the extracted array within 0.1 LSB of its weight at the three corners.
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
     - ``signoff run signoff/cs_array.toml``: DRC in the KLayout deck and Magic's full rules, LVS, the array bench on the extraction, and the planted layout fault strap_track_slip, caught by LVS.
   * - 15
     - At sf, 1.62 V and -40 C the slow PMOS needs the most cascode gate drive, and the VBC stack gave VBC = 0.191 V, below its 0.2 V budget. CI's corners do not include sf.
     - Minor
     - VBC stack top device widened from 0.8/0.35 to 0.85/0.35. VBC and source VSD compete for the same headroom, so a wider device (0.95) broke the source VSD at ss instead. The cascodes later grew to 28 µm per unary cell, with the stack as a 3 by 3 array of 0.985/0.35 units, and both rows now hold on 20 seeds at sf (failure note VBC stack sized from the replica alone).
     - Headroom bench at sf and fs, 1.62 V and -40 C, nominal in ``make crossings`` and on 20 seeds with ``signoff sim`` of the crossing configuration (outside CI, record Block rows under mismatch), and the ``headroom_*`` and ``headroom_*_mismatch`` rows at every CI corner.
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

   * - L1
     - A clean clone's CI on a slower machine of the same kind ran the step bench about 12 minutes against its 10-minute limit and the ramp over 25 minutes against 25, so settling, glitch, ramp_typical and ramp_corners had no value and the verdict was SIGNOFF FAIL.
     - Serious
     - Each whole-DAC deck prints its time points and iterations. The maximum steps were set by a study (800 ps for the step with a 100 ps time grid over the measured changes, 1 ns for the ramp and the power). Every whole-DAC bench has a ``minutes`` of at least six times its slowest measured run and never under 30, and CI takes ``-j`` from the machine's cores, at most six.
     - The study in Run cost of the whole-DAC benches, and the CI run whose wall time and CPU total the README records.
   * - L2
     - VBC sat 3 mV above its 0.2 V budget at sf and 7 mV at ss (1.62 V, -40 C), set by a 0.85/0.35 triode device with a threshold sigma of about 10 mV, and no mismatch run existed.
     - Minor
     - The VBC stack top device became a 3 by 3 array of 0.86/0.35 units (three strings of three in series), which cuts its VBC spread to a third while the short units keep tracking the cascode. That array left VBC at 0.188 V at sf, so every cascode was widened to 1.117 µA/µm (28 µm for a unary cell) and the units to 0.985/0.35.
     - Project rows ``headroom_*_mismatch`` on 20 fixed seeds at tt, ss_1v62_m40 and ff_1v98_105 in CI, and the same seeds at sf and fs at 1.62 V and -40 C outside CI (Block rows under mismatch).
   * - L3
     - VBP carries about 18,500 µm² of gate, an estimated 1.2 µs time constant, and every bench starts from a settled operating point, so no run shows the wake-up time after IREF appears.
     - Minor
     - A short start-up transient of bias_gen and cs_array, with IREF switched on with real edges, for the datasheet's wake-up time.
     - The bias wake-up deck benches/wake.sp, run by ``make datasheet`` at the three corners. IREF switched on with a 10 ns edge brings the full-scale current within 0.5 LSB after 8.4 to 9.6 µs, most of it the IREF node charging the NMOS mirror's gates, and the datasheet gives the time.
   * - L4
     - A cascode gate tied to VBP, the planted zout fault first suggested, is not caught, because VBP and VBC lie within 20 mV of each other.
     - Minor
     - The planted fault is a cascode drawn a tenth of its width, which zout catches at every corner.
     - Fault cascode_width_slip in the faults check of ``signoff run signoff/soard.toml``.
   * - L5
     - The 64-code ramp's INL at tt (0.28 LSB on the schematic) is mostly VBP disturbed by the switching, which a static model cannot predict, so model and DAC would differ by close to the 0.2 LSB agreement limit.
     - Serious
     - VBP is made stiffer by fifteen copies of the array's reference stack in bias_gen, each on its own 10 µA sink, which bring VBP's resistance from 12.8 to 0.8 kΩ. What remains of the VBP term is dynamic and small (about 0.06 LSB at tt), and the model, which is not built yet, is to compute the static terms from block runs.
     - The analysis in Coarse-ramp INL, with the ramp before and after at the three corners, and the ramp_typical and ramp_corners rows. The model carries the remaining VBP term and the CS recovery of the small cells from its block deck, and agrees with the ramp within 0.021 LSB at tt (rows model_agreement and model_conductance, Model and agreement).
   * - R1
     - Once the DAC runs on the extracted array, a planted fault that patches spice/cs_array.spice alone runs on an unchanged GDS, so zout is unmoved, or the extraction fails to match, which is a crash and no catch.
     - Serious
     - Every array fault patches layout/cs_array.py and spice/cs_array.spice together, with ``build = "make layout"``.
     - Fault cascode_width_slip, caught by zout in the faults check of ``signoff run signoff/soard.toml`` on the extracted array, and fault strap_track_slip, caught by LVS in ``signoff run signoff/cs_array.toml``.
   * - R2
     - Five or more ramps of about 45 minutes on a slow 2-core machine, three steps of 10.7 minutes and 120 model samples take CI over 120 minutes before the layout and the flow.
     - Serious
     - A CI budget of 16 times the CPU time of the first step deck (50 ps, tt) on the same machine, the maximum-step study before the agreement bench, model samples of about 5 s, one agreement seed in CI and three outside it.
     - The ``.ci/run`` of commit b6670e5, whose CPU total the README records against the budget (Benches and run times): 8,188 CPU-s, 4,002 CPU-s at the developer machine's speed by the same run's tt ramp (97 %), or 4,114 by its ramp, step and power together (99.6 %). Model samples take 3 to 5 CPU-s on that machine. CI runs two agreement seeds, because signoff takes no fewer than two samples, and ``make mismatch`` runs three.
   * - R3
     - Time limits of three times the run leave no margin, because the spread between machines reached three times.
     - Serious
     - Whole-DAC limits of at least six times the slowest run on the developer's machine, never under 30 minutes.
     - The ``minutes`` of ramp, step and power in ``signoff/soard.toml`` and the run times in the README.
   * - R4
     - The 0.2 LSB agreement cannot catch a wrong output-conductance term, since the bow over 64 codes is 0.094 LSB at tt and seeds do not change it.
     - Serious
     - A project row on the agreement run with a tolerance set from the measured difference, and a planted model fault that drops g.
     - Project row ``model_conductance`` at 0.05 LSB on the ramp bench at tt (0.0231 LSB in the CI run of commit 44ef2c5), and the planted fault model_drops_conductance, which must fail it in the faults check of ``signoff run signoff/soard.toml``. With g dropped, doubled or flipped the model misses the ramp by 0.061, 0.075 and 0.126 LSB (Model and agreement).
   * - R5
     - Sixteen full-ramp segments at once need 26 to 46 GB on a 23 GB machine, and no segment holds both code 0 and code 1023 for its LSB.
     - Serious
     - A pool of at most min(cores, 6, 80 % of free memory over one segment's peak), and the LSB from the joined record.
     - ``make fullramp`` (Full ramp over 1024 codes): 16 segments of 64 codes at tt on the extracted array, run by a pool of 4 on 8 cores with a largest segment peak of 1.58 GB, joined into one record whose LSB is V(1023) of the last segment less V(0) of the first, over 1023. The record checks every join against the mean DNL of the carries beside it (0.0008 LSB at most).
   * - A1
     - With VBP stiffened, the ramp at tt (0.149 LSB) still holds a dynamic VBP term of about 0.056 LSB with the same sign as the output-conductance bow (about 0.081 LSB). A static model with g doubled then lands nearer the ramp (about 0.013 LSB) than the correct model (about 0.068 LSB), so the planned conductance row at about 0.05 LSB would fail the good design and could not catch a doubled g.
     - Serious
     - Take the dynamic term out before the comparison, either by correcting each read point with the VBP movement times the cells' transconductance from a block run, or by taking the row's DAC side from operating points at fixed codes. The correct model must pass while g dropped and g doubled both fail.
     - The model corrects each read point by VBP's movement, from a first-order high-pass fitted to the block deck's AC answer to the CS nodes, times each on cell's gm, and adds the CS recovery of cells that move to OUTP. Rows model_agreement and model_conductance hold it at 0.0231 LSB at tt (CI run of commit 44ef2c5) on the ramp bench, where the static model misses by 0.062 LSB, and g dropped and doubled miss by 0.061 and 0.075 LSB (Model and agreement).
   * - A2
     - CI's CPU budget of 4,130 CPU-s is not shown to hold once the agreement row adds a seeded tt ramp and its planted model fault reruns it: three ramps at up to 820 CPU-s, three steps, the power, the seeded headroom rows and two more tt ramps reach about 4,400 to 4,700 CPU-s before the model's block runs.
     - Minor
     - The agreement command keeps the DAC's ramp record so that a fault in the model alone reruns only the model, and CI's total CPU time is recorded after each change.
     - The kept record was later removed, because benches share no results. The ramp bench now runs the model's block deck itself, so the agreement costs no ramp of its own, and the planted fault model_drops_conductance reruns the tt ramp (about 545 CPU-s at the developer machine's speed). CI's total in the ``.ci/run`` of commit b6670e5, which read the kept record, was 97 to 99.6 % of the budget (README, Benches and run times), so that fault's ramp will likely take CI over it. No ``.ci/run`` has measured that yet.
   * - A3
     - zout at ff_1v98_105 is 20.5 MΩ, under the plan's 30 MΩ design target, which by Equation 1 of the paper bows the output by about 0.2 LSB.
     - Minor
     - None in this work. The 8.5 MΩ limit is met 2.4 times over, and the miss is listed with its figure.
     - Row zout at the three corners; zout-design-target in ``signoff/pending``.
   * - A4
     - The fifteen VBP stack copies add 150 µA, so VDDA draws about 2.09 mW at tt against the plan's 2.0 mW VDDA share.
     - Minor
     - Move 0.15 mW of the VDDD share (1.5 mW, of which the latches and clock use about 0.25 mW) to VDDA, or use seven copies (about 1.6 kΩ on VBP) and check the ramp again. Until the plan's shares change, the miss is listed.
     - Row power at tt, with VDDA printed on its own; vdda-power-budget in ``signoff/pending``.
   * - A5
     - The crossing runs left out fast and hot at low supply (ff, 1.62 V, 105 C), where the lvt switch's threshold is lowest, so the on switch sits deepest in triode and its CS node follows the output most closely, the mechanism behind the VBP term.
     - Minor
     - Add ff at 1.62 V and 105 C with res and cap high to ``make crossings``, and run the coarse ramp there once.
     - ``make crossings`` and the coarse ramp at that crossing (Crossing runs). Both showed misses: the cascode VSD with the CS nodes forced to 0.95 V is 0.161 V, and the ramp's INL is 0.871 LSB, inside its limit but over the plan's systematic share. Neither is mended, and both stand in ``signoff/pending`` (crossing-ff-hot-cascode, crossing-ff-hot-ramp).
   * - S1
     - Every bench tied VSSA and VSSD to node 0 while the supplies went through 1 Ω. With the grounds through 1 Ω too, the step bench gave 30.8 ns of settling at tt against the 15 ns limit, because every clock edge lifted the on switches' gates with VSSD and dipped OUTP by 1 to 2.3 LSB.
     - Serious
     - Every supply and ground pin of every bench goes through its own 1 Ω. The latch_driver's NOR drivers and sense inverters run on a supply pair of their own (VDDDRV and VSSDRV), and the latch and its clock inverter stay on VDDD and VSSD. The step bench prints the feedthrough with 512 and 1023 held.
     - Rows settling and glitch and the project row feedthrough (0.5 LSB) on the step bench at the three corners. Clock feedthrough and the drivers' supply pair records the whole DAC at tt with one digital ground (30.8 ns, 2.34 LSB), with the whole latch_driver on the pair (0.82 ns, 0.76 LSB) and with the output stages alone on it (0.81 ns, 0.050 LSB).
   * - S2
     - The ramp's read points were kept in build/ramp_records under a hash that left out the measuring code and the kit's model files, and the agree bench, ``make mismatch`` and a planted fault's copy read them back.
     - Serious
     - No kept record. The ramp bench runs the model's block deck in the same command, at the same corner and seed, and prints model_diff_lsb beside its INL. The agree bench is gone.
     - Locked row model_agreement and project rows model_conductance, model_agreement_seeded and model_agreement_corners, all on ramp.model_diff_lsb. The planted fault model_drops_conductance reruns the tt ramp in its copy.
   * - S3
     - The model's settling and glitch came from a switch delay of 0.35 ns typed into the model, so no driver or skew slip could move them, and the 4 MHz VBP point was read and never used.
     - Serious
     - The model bench runs a short transient at nominal at each corner (the clock tree, one branch of latch_drivers, a unary change on its steer_pair, the load and every supply and ground through 1 Ω) and takes each cell's delay and glitch charge from it. The 4 MHz point checks the first-order VBP fit.
     - The model bench's settle_ns and glitch_pvs at the three corners, with the model against the DAC's step in Model at the corners. The 4 MHz check fails the model bench when it departs, with a pytest case that shows it failing.
   * - S4
     - The datasheet gave "schematic" as the source of every row measured by a command bench, though those benches simulate the extracted array.
     - Serious
     - A command bench's source comes from its cell list in the configuration.
     - The pytest case ``test_command_benches_name_their_extracted_cells``.
   * - S5
     - driver_overlap held only the shorter of the two changes, so its upper bound never saw the longer one (114 against 94 ps at tt, 204 against 180 ps at ss_1v62_m40).
     - Minor
     - The driver bench prints both changes.
     - Project rows driver_overlap (OUTN to OUTP) and driver_overlap_down (OUTP to OUTN), each 50 to 300 ps, at the three corners.
   * - S6
     - CI's CPU budget counted step-deck runs, whose cost fell to a quarter, and machines differ by 1.7 to 2.1 times on the same deck.
     - Minor
     - CI's CPU is counted in tt coarse ramps of the same run, at most 10. The DNL fault aims at a nominal model row, so it reruns 3 model samples in place of 60.
     - ``.ci/run`` prints the ratio and fails over 10 (soard/cpuratio.py, with its pytest cases). Project row dnl_nominal carries the fault binary_cell_element_short.
   * - S7
     - The model's VBP term made the model worse at ff_1v98_105: 0.19 LSB from the DAC nominal and up to 0.200 LSB on seeds, where the static part alone missed by 0.086 LSB.
     - Serious
     - VBP answers the sum of the CS nodes, each on its level swept over the output range in the block deck, in place of the outputs weighted by the share of current. The charge that reaches VBP follows the CS nodes, which follow the output more steeply near full scale when fast and hot. A CS node that would start below OUTP when its cell turns on starts at OUTP, because its switch then conducts backwards from OUTP. Model and agreement and the failure note Model missed the DAC fast and hot hold the analysis.
     - Project row model_agreement_corners on the ramp bench, 0.1 LSB at ss_1v62_m40 and ff_1v98_105.
   * - P1
     - A supply pair for the whole latch_driver still leaves its ground carrying the clock inverter and the clocked latch gates. A reduced deck gave -0.43 LSB of feedthrough at 512, and about 2.25 times that can be expected at 1023.
     - Serious
     - Only the output stages move to the drivers' pair. The feedthrough is measured with 512 and with 1023 held. When the latch_driver is drawn, its driver stages sit in a deep n-well of their own.
     - The whole DAC at tt gave -0.44 and -0.76 LSB with the whole latch_driver on the pair and 0.050 and 0.034 LSB with the output stages alone (Clock feedthrough and the drivers' supply pair). Project row feedthrough. The deep n-well belongs to the latch_driver's layout, which is not drawn yet.
   * - P2
     - A timing transient in every model sample would add about 2.8 tt ramps of CPU to CI, beyond what a slow 2-core machine finishes in 120 minutes.
     - Serious
     - The timing transient runs once per corner at nominal, the DNL fault aims at a nominal row, and the budget is 10 tt ramps.
     - Seeded model samples print no settling or glitch and run no timing transient (their block deck's one transient is the static sweep of the output), and the DNL fault reruns dnl_nominal (three runs). The seeded agreement row model_agreement_seeded sits on ramp_sequence, whose rows are all sampled, so signoff runs its seeds 1 and 2 and no nominal ramp, and the ramp bench runs no seeds. ``.ci/run`` printed 9.72 tt ramps in its run on a clean clone of commit 2df18ad (7,032 CPU-s against a 723 CPU-s tt ramp), 10.04 in a second run here and 10.64 on another machine; after the block deck's sweep, KLU and the shorter power run it printed 9.79 on a clean clone of commit 823746c (5,306 CPU-s against a 542 CPU-s tt ramp) and 9.18 on a clean clone of commit c333a54, documents only since then (6,724 against 733 CPU-s) (README, Benches and run times).
   * - P3
     - An ``alter`` of delvto replaces the kit's own threshold shift, which carries the process corner and each device's mismatch draw.
     - Serious
     - Read each device's delvto and set it to that value plus the gradient.
     - ``make gradient`` (Threshold gradient on the whole DAC): the deck prints every element's delvto before and after the alter, and the bench fails unless each of the 260 devices moved by exactly its shift from the kit's value. tests/test_gradient.py feeds that check a kit value of -10 mV and a replaced value. The run is at tt without mismatch, where the kit's value read 0 mV.
   * - P4
     - A load drawn as series res_high_po segments passes LVS against a one-device schematic and simulates high, because each segment carries its own head resistance.
     - Serious
     - The schematic holds the drawn segments or fingers with their lengths solved for 500 Ω, and the load's own row holds R and the match.
     - Later work: the load's layout and its configuration of kind analog.
   * - P5
     - A self-checking bench that takes the switching order from the RTL's table cannot catch a table that names one cell twice.
     - Serious
     - With SEQ high the bench checks the order without the table.
     - tb/soard_decoder_tb.sv judges SEQ high from the count of cells on, the one new cell of each step, the walk over all 31 cells and the generator's order file, and toggles SEQ on every code with the code held. The planted fault sequence_cell_twice (step 16 names cell 4 twice, so cell 21 never turns on) fails logic_bench with 11,775 failures.
   * - S8
     - In a package, with 1 nH in series with each supply and ground pin's 1 Ω, the clock feedthrough is 0.63 LSB at tt and 0.79 LSB at ff_1v98_105 with 1023 held, against the 0.5 LSB row and the 0.25 LSB target. The drivers' pair, ringing on its own wires, moves the on gates against the output's ground.
     - Serious
     - The step bench takes the package at every corner. spice/decap.spice holds five critically damped MIM banks (39,700 µm²): VSSDRV to VDDA, VDDD and VSSD each to VDDA, and one across each of the digital and drivers' pairs. VSSA gets none.
     - The step bench with the package, rows settling, glitch, feedthrough, package_ringing and the SEQ-high rows at the three corners: feedthrough 0.276, 0.249 and 0.441 LSB in the CI run of commit db25db5. The failure note Clock feedthrough through the bond wires holds the reproduced case (0.625 LSB at tt) and every arrangement tried. The 0.25 LSB target is missed at tt and ff_1v98_105 and stands in ``signoff/pending``. ``make crossings`` ran the package step at ss, 1.62 V, 105 C and ff, 1.62 V, -40 C (0.243 and 0.388 LSB, doc/crossings.rst).
   * - P6
     - With the package step at 537 CPU-s, CI's CPU would reach about 10.6 to 10.75 tt ramps.
     - Serious
     - The banks damp the wires critically, and the SEQ-high step runs in the package step's deck after the SEQ-low step, with one load and one 0 and 1023 segment, in place of a deck of its own.
     - ``.ci/run`` prints the ratio: 9.68 on a clean clone of commit db25db5 (6,412 CPU-s against a 662 CPU-s tt ramp), with the package step and the two driver seeds in it (README, Benches and run times). The package step at tt took 6,798 time points there for both modes, against 2,596 and 1,928 in the two decks on 1 Ω; the 3,500-point target for the step alone stands in ``signoff/pending``.
   * - P7
     - The kit's MIM and MOS capacitors have no loss in ngspice, so damping that silicon would give is missing from the bench.
     - Serious
     - Each bank is a MIM capacitor in series with a res_generic_po resistor of 2√(L/C) of its two-wire loop. No MOS capacitors.
     - spice/decap.spice, simulated in every whole-DAC bench. The block's own row on its resistance belongs to its layout, which is not drawn yet.
   * - P8
     - A MOS decoupling of 40,000 µm² would add 200 to 1,000 transistors to a DAC that holds 2,090 of its 2,200.
     - Serious
     - MIM capacitors only, which add no transistors.
     - tests/test_netlists.py counts the transistors of the whole DAC and of the power deck.
   * - P9
     - A column load on the bench's ground and an output read against it see VSSA's ringing 2.5 to 3.5 times weaker than an on-chip comparator does.
     - Serious
     - Every bench returns the column load to die-side VSSA and reads OUTP − VSSA. The package step also reads OUTP against the bench's ground and its rows hold the worse.
     - benches/dac_fixture.inc, benches/analog_fixture.inc, benches/wake.sp, benches/driver.sp, the model's block deck and timing run; the step bench prints both readings (die_* and board_* figures). In the package the bench-ground reading was the worse at every corner.
   * - S9
     - The change from OUTP to OUTN overlaps 50.6 to 60 ps on 10 seeds at ff, 1.98 V, -40 C, against the 50 ps floor, while each of the 36 latch_drivers draws its own mismatch.
     - Serious
     - The slow-start pull-ups of the NOR drivers are longer (0.65 µm on the SW side, 0.55 µm on the SWB side), with no transistor added.
     - Project rows driver_overlap_seeded and driver_overlap_down_seeded (50 to 300 ps on seeds 1 and 2 at ff_1v98_105), beside the nominal driver rows at the three corners. ``python3 -m soard.sweeps driver --seeds 20`` (the driver part of ``make mismatch``) holds 20 seeds at ff_1v98_105, ff, 1.98 V, -40 C, ss_1v62_m40 and sf_1v62_m40 (doc/mismatch.rst, failure note The driver's overlap margin under mismatch).
   * - P10
     - The overlap came from a boolean integrated over the time points, which moves in steps of about 5 ps, too coarse for the margin, and 20 seeds are 720 driver draws.
     - Serious
     - The overlap is the time between interpolated crossings of each switch's 25 % current. The nominal must clear 50 ps + 3.7σ + the 5 ps against 2.5 ps step error at ff, 1.98 V, -40 C, and stay under 300 ps − 3.7σ at ss and sf, 1.62 V, -40 C.
     - The same sweep prints the 5 against 2.5 ps comparison (0.81 ps at most) and the rule's margins at each point: 9.2 ps to the floor at worst (OUTP to OUTN at ff, 1.98 V, -40 C), 48 ps to the ceiling at worst (sf_1v62_m40).
   * - S10
     - The model missed the DAC's coarse ramp by 0.138 LSB at ss, 1.62 V, 105 C and 0.401 LSB at ff, 1.62 V, 105 C.
     - Serious
     - Each cell's current is read from the block run's whole output sweep, 0 to 0.6 V, and the output settles through the CS nodes that follow it near full scale, with the top level's wire loads. The block runs showed the cascodes saturated there; the miss was the switches entering their linear region.
     - ``make crossings`` runs the ramp at the three crossings (doc/model_agreement.rst): 0.1112 and 0.1519 LSB at the two hot crossings after three recorded attempts, over the 0.1 LSB target and listed in ``signoff/pending``, and 0.0124 at ff, 1.62 V, -40 C. The CI rows model_conductance (now 0.04 LSB, which a doubled conductance fails at 0.047) and model_agreement_corners hold the CI corners.
   * - Minor
     - The feedthrough_sequence row's text named 1023, which its bench no longer held; several records in doc/ were run before the grounds changed.
     - Minor
     - The row's text names 512 alone. Records that are not rerun say so, with their commit.
     - Project row feedthrough_sequence; README, Records outside CI.
   * - S11
     - Step figures lacked conditions; against bench ground a kit clock buffer, mismatch or VSSA substrate fail feedthrough; the buffer's edges set that reading's settling; the output settles within 15 ns.
     - Serious
     - Documents state them.
     - No CI run; signoff/pending feedthrough-design-target.
