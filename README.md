# Soard

Soard is a 10-bit, 50 MS/s segmented current-steering DAC for SKY130. It generates the reference ramp for the column single-slope ADCs of a CMOS image sensor. It steers 1.0 mA full scale into an on-chip 500 Ω res_high_po load with 2 pF of column load, so the ramp spans 0 to 0.5 V and one LSB is about 0.49 mV.

The five MSBs drive 31 unary cells of 32 LSB through a thermometer decoder, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 LSB. Every PMOS steering pair has its own latch and a low-crossing driver after Kim, Bae, Yoon and Lee, "A 3 V 12b 100 MS/s CMOS D/A Converter for High-Speed Communication Systems", Section III. The driver's two outputs cross near ground, so both switches conduct for a moment at each change and the cell's common-source node keeps its current path.

```
            VDDA                                   VDDD
  IREF --> bias_gen --VBP,VBC--> cs_array --CS[35:0]--> steer_pair x36 --> OUTP --> load (500 Ω) + 2 pF column
                                                            ^          --> OUTN --> load (500 Ω dump)
  CODE[9:0] --> decoder (register, 5-to-31 thermometer) --D[35:0]--> latch_driver x36 (SW, SWB)
  CLK -------------------+----------------------------------------------^
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Analog 1.8 V (1.62 to 1.98 V): bias, array, steering pairs, load |
| VDDD, VSSD | supply | Digital 1.8 V: latches, drivers, clock tree, decoder buffers |
| IREF | in | 10 µA sourced into the pin |
| CLK | in | 50 MHz clock. CODE is registered on the rising edge and the output updates on the falling edge |
| RST_N | in | Active low, clears the register to code 0 |
| CODE[9:0] | in | Binary input code |
| OUTP | out | Ramp output, 0 to 0.5 V, into the on-chip load and the column load |
| OUTN | out | Complementary output into an equal 500 Ω dump load |

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Self-cascoded NMOS mirror from IREF that sinks 10 µA from the array's reference stack (VBP) and from the VBC stack; fifteen copies of the reference stack, each on its own 10 µA sink, that bring VBP's resistance to 0.8 kΩ; MOS decoupling |
| cs_array | spice/cs_array.spice | 255 pfet_01v8 elements of 4 LSB (12/6), length-scaled 1 and 2 LSB sources, one 0.15 µm cascode per cell (28 µm for a unary cell), the reference stack and 79 dummies |
| steer_pair | spice/steer_pair.spice | Two pfet_01v8_lvt switches (8/0.35) |
| latch_driver | spice/latch_driver.spice | Master-slave latch that takes D on the falling clock edge, then cross-coupled NOR gates with delayed sensing that make the low crossing |
| load | spice/load.spice | Two 500 Ω res_high_po resistors (5.73/7.53) to VSSA |
| decoder | rtl/soard_decoder.sv, spice/decoder.spice | Register and 5-to-31 thermometer decoder, run in ngspice through d_cosim and Verilator |
| soard | spice/soard.spice | Top level: blocks, the kit clock-buffer tree (one clkbuf_4, four clkbuf_8), a kit buf_2 between each decoder output and its latch, and estimated wire loads |

The whole DAC holds 2,090 transistors, counted from the netlists: 376 in cs_array, 112 in bias_gen, 72 in the steering pairs, 1,224 in the latch_drivers, 216 in the decoder buffers and 90 in the clock tree. The decoder itself runs as RTL.

## Results

Every figure below comes from a simulation of the hand-written schematic, made before the array was drawn. The figures are those of the `signoff run signoff/soard.toml` made by `.ci/run` on 2026-12-22, unless a `signoff sim` command is named. The benches now simulate the extracted array, and the figures of the short benches on it are in Current-source array layout, section Extracted array in the DAC.

Corners: tt (1.80 V, 27 C), ss_1v62_m40 (ss, 1.62 V, -40 C, res and cap high) and ff_1v98_105 (ff, 1.98 V, 105 C, res and cap low). VDDD follows VDDA at each corner.

| Row | Limit | tt | ss_1v62_m40 | ff_1v98_105 | Bench |
|---|---|---|---|---|---|
| Coarse ramp \|INL\| over 64 codes | ≤ 1.5 LSB | 0.28 | 0.33 | 0.36 | ramp |
| Full-scale output, V(1023) | | 0.497 V | 0.545 V | 0.446 V | ramp |
| Settling of 511 to 512, ±0.5 LSB | ≤ 15 ns | 0.80 | 1.53 | 0.83 | step |
| Midscale glitch area | ≤ 10 pV·s | 0.54 | 0.92 | 0.47 | step |
| Settling and glitch of 512 to 511 | | 1.12 ns, 0.61 pV·s | 2.14 ns, 1.42 pV·s | 1.30 ns, 0.63 pV·s | step |
| Unary cell output impedance at 0.5 V | ≥ 8.5 MΩ | 43.3 | 62.8 | 18.9 | zout |
| Full-scale ratio, both ends of VDDA and temperature | 98 to 102 | 99.54 to 100.71 | 99.43 to 100.62 | 99.65 to 100.80 | fullscale |
| Power at 1.8 V, 50 MS/s | ≤ 6 mW | 2.08 (VDDA 1.83, VDDD 0.24) | | | power |
| Output noise, 1 kHz to 250 MHz (stretch) | ≤ 0.3 LSB rms | 0.19 (91 µV) | | | noise |
| Decoder bench mismatches, unknowns after reset | 0, 0 | 0, 0 | | | logic |

The project adds its own rows for two findings of the design review. The headroom rows hold the bias at 1.62 V and -40 C at every process corner, with every CS node at its highest allowed level (0.95 V). The driver rows switch a real unary cell at midscale and measure how long both switches carry at least a quarter of the cell current, and how far the CS node moves.

| Project row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VBP at 1.62 V, -40 C | ≥ 0.2 V | 0.267 | 0.256 | 0.277 | headroom |
| VBC at 1.62 V, -40 C | ≥ 0.2 V | 0.275 | 0.236 | 0.313 | headroom |
| Smallest source VSD at 1.62 V, -40 C | ≥ 0.30 V | 0.318 | 0.307 | 0.337 | headroom |
| Smallest cascode VSD at 1.62 V, -40 C | ≥ 0.2 V | 0.294 | 0.325 | 0.255 | headroom |
| Highest VCS, every cell on, 1.62 V, -40 C | ≤ 0.95 V | 0.778 | 0.868 | 0.688 | fullscale |
| Switch overlap at ≥ 25 % of the cell current | 50 to 300 ps | 94 | 180 | 60 | driver |
| CS movement during a change | ≤ 30 mV | 16.3 | 25.0 | 11.8 | driver |

Further project rows check that every bench starts in the state it needs: the switch gates at their rails and a VBP drift below 1 mV over each transient run.

The driver bench was also run once outside CI at the skew corners (1.8 V, 27 C), with `signoff sim` on a configuration in build/ that adds those corners. Single-device currents show that the kit's sf corner has the fast NMOS and the slow PMOS.

| Driver bench | sf | fs |
|---|---|---|
| Overlap | 116 ps | 90 ps |
| CS movement | 19.3 mV | 14.0 mV |
| Gate crossing | 0.027 V | 0.050 V |

The headroom bench was run the same way at sf and fs at 1.62 V and -40 C, where the skew corners press the bias hardest.

| Headroom bench, 1.62 V, -40 C | sf | fs |
|---|---|---|
| VBP | 0.229 V | 0.304 V |
| VBC | 0.203 V | 0.347 V |
| Smallest source VSD | 0.313 V | 0.322 V |
| Smallest cascode VSD | 0.347 V | 0.235 V |

Those headroom figures belong to the single 0.85/0.35 VBC stack device and to cascodes 16 µm wide per unary cell. The stack has since become a 3 by 3 array of short units and the cascodes 28 µm wide, so that the headroom rows hold on 20 mismatch seeds at the three corners and at sf and fs. The project rows headroom_*_mismatch check them at the three corners in CI. doc/mismatch_blocks.rst gives the seeded headroom and driver figures on the extracted array, and doc/crossings.rst each block's shortest bench at the crossings of supply, temperature and process.

The power figure leaves out the decoder, because d_cosim draws no supply current. Noise is an estimate from `.noise` on the analog path held at code 1023, since ngspice has no periodic noise analysis.

## Planted faults

Each planted fault is a patch in tests/faults that `signoff run` applies to a copy of the project, and each must turn a passing check into a failing one. The decoder fault and the schematic-only form of the cascode fault were caught in the CI run. The decoder fault and strap_track_slip were caught in `signoff run -j 2` runs of their configurations. The cascode fault at the 28 µm cascode width was caught in `signoff sim -j 2 signoff/soard.toml zout --corner tt,ss_1v62_m40,ff_1v98_105` in a patched copy of the project after `make layout`, with the DAC on the extracted array.

| Fault | Slip | Check that catches it |
|---|---|---|
| cascode_width_slip | the cascode of unary cell 0 drawn 2.8 µm wide in place of 28 µm, in the layout and the schematic alike | zout (8.45, 5.79 and 8.04 MΩ at tt, ss_1v62_m40 and ff_1v98_105) |
| decoder_thermometer_early | the thermometer compare written `>=` in place of `>` | logic_bench |
| strap_track_slip | the 4 LSB cell drawn on the 2 LSB cell's strap track, which joins their source nodes | LVS of cs_array |

A cascode gate tied to VBP, the slip the plan suggested, left zout at 47.0, 51.3 and 20.8 MΩ at tt, ss_1v62_m40 and ff_1v98_105 in `signoff sim` runs of the zout bench, because VBP and VBC lie within 20 mV of each other (0.523 and 0.540 V at tt). The zout row cannot catch it, so the width slip stands in its place. The fault that moves the model's DNL comes with the model.

## Design notes

The findings of the design review, with the run that covers each, are in doc/design_review.rst. Each design failure met so far has a short note in doc/failures, with its cause and fix.

doc/inl_analysis.rst splits the coarse ramp's INL into the cell-current, output-conductance and VBP terms, and traces the VBP term to charge that the CS nodes push into VBP through the cascodes. bias_gen now lowers VBP's resistance sixteenfold with copies of the reference stack. In `signoff sim` runs of the ramp on the extracted array the INL fell from 0.356 to 0.149 LSB at tt, from 0.385 to 0.161 LSB at ss_1v62_m40 and from 0.542 to 0.231 LSB at ff_1v98_105. The change adds 150 µA on VDDA, and the power bench gave 2.34 mW at tt (VDDA 2.09 mW) on the extracted array. The Results table above predates it.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy) and the sky130A kit under `$PDK_ROOT`. Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make typical` | Builds the decoder library and runs the whole DAC at tt, 1.8 V and 27 C: the 64-code coarse ramp and the 511-to-512 step |
| `make check` | Runs the pytest suite, draws the array and runs `signoff run` on each configuration in signoff/, with one worker a core and at most six |

Other targets are `make rtl` (the d_cosim library in build/rtl), `make logic` (the decoder benches in Icarus) and `make stimulus` (rewrites the generated bench sources in benches/stimulus from soard/stimulus.py and soard/nodesets.py). `make layout` draws the current-source array into build/layout/cs_array.gds and rewrites doc/cs_array_layout.png. Three targets run the whole-DAC benches outside CI through `signoff sim` and write what they measured into doc/, failed runs included. `make corners` runs the coarse ramp and the step at ss_1v62_m40 and ff_1v98_105 on the extracted array and writes doc/corners.rst. `make pex` runs both benches at tt on the extracted array and on the array's schematic and writes doc/pex.rst with their difference. `make mismatch SEEDS=20` writes build/sweeps/soard_mismatch.toml, a copy of signoff/soard.toml with sampled rows on the ramp's INL and the step's settling and glitch, runs it at tt on seeds 1 to SEEDS and writes doc/mismatch.rst with every seed's figures and their worst, mean and sigma. Each of the three is soard/sweeps.py, which prints its progress once a minute, runs at most `JOBS` ngspice runs at once (fewer where 80 % of the free memory does not hold 2 GB a run), and exits non-zero after writing its record when a run fails or a figure is missing. `make crossings` runs each block's shortest bench at the crossing corners outside sign-off (doc/crossings.rst). `make typical` stays the quick look at tt that records nothing. The targets model, datasheet and fullramp are not built yet and stand in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches under benches/ at the three corners of the specification and holds every figure to the locked limits in signoff/soard.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which CI prints.

While you work, run one bench at one corner, for example `signoff sim signoff/soard.toml step --corner tt`.

The drawn array has its own configuration, signoff/cs_array.toml, of kind analog. It holds the array to zero DRC errors in the KLayout deck and in Magic's full rules, to an LVS match, and to the array bench on its extraction, and it ended SIGNOFF PASS in `signoff run -j 2 signoff/cs_array.toml` (about 20 s). `signoff extract signoff/cs_array.toml cs_array` runs the match alone in a few seconds.

## Benches and run times

| Bench | Circuit | Time at tt | Memory |
|---|---|---|---|
| ramp | whole DAC, 64 codes, 1.34 µs at a 1 ns maximum step; 12,157 points, 47,460 iterations, 669 CPU-s (schematic, tt); 13,074 points and 643 CPU-s at ss_1v62_m40, 11,984 points and 547 CPU-s at ff_1v98_105 (extracted array, `make corners`) | 11.5 min | 1.6 GB |
| step | whole DAC, 8 codes, 215 ns at an 800 ps maximum step; 1,951 points, 6,766 iterations, 82 CPU-s (extracted array, tt, with the time grid over the measured changes) | 1.3 to 1.7 min | 1.6 GB |
| power | whole DAC, 10 codes, 255 ns at a 1 ns maximum step; 1,195 points, 4,943 iterations, 66 CPU-s (schematic, tt) | 1.3 min | 1.6 GB |
| fullscale | analog path at code 1023, operating point | 5 to 12 s a run | 1.4 GB |
| noise | analog path at code 1023, .noise | 12 s | 1.4 GB |
| zout | bias, array and one cell, .ac at 1 Hz | under 5 s | 0.4 GB |
| headroom | bias and array, operating point | under 5 s | under 0.4 GB |
| driver | bias, array and one cell, 40 ns at a 5 ps maximum step | 40 s | 0.4 GB |
| logic | Icarus benches of the decoder | a few seconds | |

The ramp and step decks run at reltol 1e-4. Run once at half that (5e-5) with `signoff sim` at tt, on the design before the VBC stack was widened to 0.85 µm, the ramp's INL moved from 0.26263 to 0.26261 LSB, the settling time from 0.798 to 0.797 ns and the glitch area from 0.54 to 0.51 pV·s.

The ramp, step and power times are wall times of `signoff sim` runs with four to eight runs sharing 8 cores (doc/run_cost.rst holds the maximum-step study). Each whole-DAC bench has a time limit of at least six times its slowest run and never under 30 min: 75 min for the ramp, 30 for the step and the power. `.ci/run` prints CI's wall, user and system time. The budget for CI's total CPU time is 16 step runs at 50 ps, 16 × 258 = 4,130 CPU-s on this machine; a `.ci/run` on a clean clone on 2026-12-22 took 617 s of wall time for `make check` and 2,139 CPU-s (2,086 user, 53 system), about half the budget. That run ended SIGNOFF PASS on signoff/cs_array.toml and SIGNOFF OPEN on signoff/soard.toml, 627 s in all. On the extracted array it gave a coarse-ramp INL of 0.356 LSB at tt and 0.542 LSB at worst (ff_1v98_105), against 0.277 LSB at tt on the schematic, so the drawn array adds to the ramp's error. It also gave settling of 0.79 to 1.71 ns and glitch of 0.49 to 1.13 pV·s over the three corners.

The sweep targets ran with `JOBS=3` while other runs shared the machine's 8 cores. Their wall times are those of the `signoff sim` commands, read to within a minute, and their CPU times include signoff, extraction and every ngspice run.

| Target | Runs | Wall time | CPU time |
|---|---|---|---|
| `make corners` | ramp and step at ss_1v62_m40 and ff_1v98_105 | 12 min | 23.1 min |
| `make pex` | ramp and step at tt, extracted array and schematic | 13 min | 24.4 min |
| `make mismatch SEEDS=2` | ramp and step at tt without mismatch and on seeds 1 and 2 | 11 min | 32.6 min |

With `SEEDS=20` the mismatch target makes 21 ramp runs and 21 step runs, about 4 h of CPU time, so it takes about an hour at six runs at once.

CI (`.ci/run`) installs what it needs, builds everything from source, runs `make check` and prints signoff/pending. Its runs on 2026-12-22 took 19.5 to 22 min on 8 cores and ended SIGNOFF OPEN.
