# Soard

Soard is a 10-bit, 50 MS/s segmented current-steering DAC for SKY130. It generates the reference ramp for the column single-slope ADCs of a CMOS image sensor. It steers 1.0 mA full scale into an on-chip 500 Ω res_high_po load with 2 pF of column load, so the ramp spans 0 to 0.5 V and one LSB is about 0.49 mV.

The five MSBs drive 31 unary cells of 32 LSB through a thermometer decoder, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 LSB. Every PMOS steering pair has its own latch and a low-crossing driver after Kim, Bae, Yoon and Lee, "A 3 V 12b 100 MS/s CMOS D/A Converter for High-Speed Communication Systems", Section III. The driver's two outputs cross near ground, so both switches conduct for a moment at each change and the cell's common-source node keeps its current path.

```
            VDDA                                   VDDD
  IREF --> bias_gen --VBP,VBC--> cs_array --CS[35:0]--> steer_pair x36 --> OUTP --> load (500 Ω) + 2 pF column
                                                            ^          --> OUTN --> load (500 Ω dump)
  CODE[9:0], SEQ --> decoder (register, thermometer, SEQ order) --D[35:0]--> latch_driver x36 (SW, SWB)
  CLK -------------------+----------------------------------------------^
```

The datasheet, doc/datasheet.md, gives the pins, the figures of every sign-off row at each corner, the full-scale output, the bias wake-up time and plots of the ramp and the midscale step.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Analog 1.8 V (1.62 to 1.98 V): bias, array, steering pairs, load |
| VDDD, VSSD | supply | Digital 1.8 V: cell latches and their clock inverters, clock tree, decoder buffers |
| VDDDRV, VSSDRV | supply | Switch drivers' 1.8 V: the NOR drivers and sense inverters of the 36 latch_drivers, which hold the switch gates. Tie it to the same 1.8 V as VDDD, through its own pins and wiring |
| IREF | in | 10 µA sourced into the pin |
| CLK | in | 50 MHz clock. CODE is registered on the rising edge and the output updates on the falling edge |
| RST_N | in | Active low, clears the register to code 0 |
| SEQ | in | Sequence mode, registered with CODE and reset low. Low turns the unary cells on in the order 0 to 30, high in the order of rtl/soard_sequence.txt, which tolerates over five times the array gradient. Hold it for a whole ramp |
| CODE[9:0] | in | Binary input code |
| OUTP | out | Ramp output, 0 to 0.5 V, into the on-chip load and the column load |
| OUTN | out | Complementary output into an equal 500 Ω dump load |

Each supply and ground pin has a pad and a bond wire of its own. The decap block ties the pairs together on the die, so the clock's edges return there rather than through the wires. VSSA, against which the column circuits read OUTP, carries no decoupling bank, but the array's n-well capacitance to the substrate returns through the die grounds that tap the substrate; the benches take it at the testbench ground, as the extraction ties it. Give each pin its own bond wire and keep VSSA apart from the other grounds up to the package.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Self-cascoded NMOS mirror from IREF that sinks 10 µA from the array's reference stack (VBP) and from the VBC stack; fifteen copies of the reference stack, each on its own 10 µA sink, that bring VBP's resistance to 0.8 kΩ; MOS decoupling |
| cs_array | spice/cs_array.spice | 255 pfet_01v8 elements of 4 LSB (12/6), length-scaled 1 and 2 LSB sources, one 0.15 µm cascode per cell (28 µm for a unary cell), the reference stack and 79 dummies |
| steer_pair | spice/steer_pair.spice | Two pfet_01v8_lvt switches (8/0.35) |
| latch_driver | spice/latch_driver.spice | Master-slave latch that takes D on the falling clock edge (on VDDD and VSSD), then cross-coupled NOR gates with delayed sensing that make the low crossing (on VDDDRV and VSSDRV) |
| load | spice/load.spice | Two 500 Ω res_high_po resistors (5.73/7.53) to VSSA |
| decap | spice/decap.spice | On-chip decoupling: five MIM banks, 79.6 pF in 39,700 µm² of capacitor area, each in series with a res_generic_po resistor of 2√(L/C) of its two bond wires (16 to 29 Ω): VDDD to VSSD 30 pF, VDDD and VSSD each to VDDA 10 pF, VSSDRV to VDDA 20 pF, VDDDRV to VSSDRV 10 pF |
| decoder | rtl/soard_decoder.sv, rtl/soard_sequence.svh, spice/decoder.spice, rtl/routed_spice.tcl | Register, 5-to-31 thermometer decoder and the sequence table, run in ngspice through d_cosim and Verilator; the power bench also runs the flow's routed block as sky130_fd_sc_hd cells (build/rtl/decoder_routed.spice) |
| soard | spice/soard.spice | Top level: blocks, the kit clock-buffer tree (one clkbuf_4, four clkbuf_8), a kit buf_2 between each decoder output and its latch, and estimated wire loads |

The whole DAC holds 2,090 transistors, counted from the netlists: 376 in cs_array, 112 in bias_gen, 72 in the steering pairs, 1,224 in the latch_drivers, 216 in the decoder buffers and 90 in the clock tree. The decoder itself runs as RTL, except in the power bench, which adds the flow's routed block beside the DAC as 112 kit cells with 1,014 transistors (308 in the 11 dfrtp_1 registers, 96 in the 12 input port buffers, 64 in the clock tree, 546 in the gates, inverters and one placement buffer). That deck holds 3,104 transistors, inside the 3,200 that the plan allows it. The flow buffers the decoder's inputs only, because every decoder output drives a buf_2 of its own in soard's top level (doc/failures/routed-decoder-size.rst).

## Results

The headline figures below come from the `.ci/run` on a clean clone of commit db25db5 on 2026-12-24 (`signoff run signoff/soard.toml`), which ended SIGNOFF PASS on signoff/soard.toml and on signoff/cs_array.toml. The step bench puts every supply and ground pin in the package (1 Ω and 1 nH), and every other bench feeds each through 1 Ω. The datasheet, doc/datasheet.md, holds every row of both configurations at each corner with its limit, margin and source, the full-scale output at the corners and crossings, the bias wake-up time and the plots. `make datasheet` builds it from the tables of a `signoff run`.

Corners: tt (1.80 V, 27 C), ss_1v62_m40 (ss, 1.62 V, -40 C, res and cap high) and ff_1v98_105 (ff, 1.98 V, 105 C, res and cap low). VDDD and VDDDRV follow VDDA at each corner. The column load returns to die-side VSSA in every bench and OUTP is read against it. The step bench also reads OUTP against the bench's ground, and its rows take the worse of the two readings. The step bench drives CLK with 100 ps edges through 50 Ω, runs nominal devices and takes the array's substrate at the testbench ground, as the extraction ties it, and its settling, glitch and feedthrough figures in the package hold under those conditions only. Against the testbench ground the feedthrough row fails at ff_1v98_105 with CLK from a kit clock buffer, on mismatch samples, or with the substrate on die-side VSSA. With a kit clock buffer on CLK at ff_1v98_105 that reading leaves the ±0.5 LSB band again at each later rising clock edge, so the step bench's settling figure, the worse of the two readings, reads 30.1 ns there. The specification's settling is that of the output across its load, OUTP against die-side VSSA, which settles in 1.94 ns in the same run and stays in the band (one run on a copy of commit 1d91300, doc/failures/clock-buffer-feedthrough.rst). The Source column says where a figure comes from. "Extracted" is a transistor-level run of the whole DAC or of the blocks that the bench names, on the extracted current-source array (capacitance only), with the other blocks as hand-written schematics and their estimated wire loads. signoff's own table calls these figures "met on the schematic", because the blocks other than the array have no layout. "Model" is soard/model.py, fed at each corner and seed from one block run of bias_gen, the extracted array, the 36 steering pairs and the load.

| Figure | Limit | tt | ss_1v62_m40 | ff_1v98_105 | Source, bench |
|---|---|---|---|---|---|
| \|DNL\| over all 1024 codes, worst of 20 seeds, monotonic on all | ≤ 0.8 LSB | 0.301 | 0.397 | 0.283 | model, model |
| \|INL\| over all 1024 codes, endpoint fit, worst of 20 seeds | ≤ 1.5 LSB | 0.649 | 0.737 | 0.611 | model, model |
| The same two with SEQ high, worst of the same 20 seeds (project rows) | ≤ 0.8, ≤ 1.5 LSB | 0.300, 0.631 | 0.396, 0.724 | 0.283, 0.595 | model, model |
| Gradient tolerated with SEQ high over that with SEQ low, linear at the worst angle and symmetric (project rows) | ≥ 4, ≥ 1 | 5.59, 5.35 | 5.64, 5.42 | 5.41, 4.85 | model, model |
| Model against the DAC's coarse ramp, largest INL difference over 64 codes | ≤ 0.2 LSB | 0.012 | 0.042 | 0.023 | model and extracted, ramp |
| Coarse ramp \|INL\| over 64 codes | ≤ 1.5 LSB | 0.136 | 0.147 | 0.222 | extracted, ramp |
| Coarse ramp \|INL\| with SEQ high, seeds 1 and 2 (project row) | ≤ 1.5 LSB | 0.508, 0.306 | | | extracted, ramp_sequence |
| Full ramp over 1024 codes: worst DNL, worst INL (earlier design, not rerun with the decoupling) | | -0.098, +0.128 LSB, monotonic | | | extracted, `make fullramp` |
| Full-scale output, V(1023) | | 0.497 V | 0.545 V | 0.446 V | extracted, ramp |
| Settling of 511 to 512, ±0.5 LSB, in the package, under the step bench's conditions above | ≤ 15 ns | 1.75 | 1.97 | 1.86 | extracted, step |
| Midscale glitch area, in the package, under the step bench's conditions above | ≤ 10 pV·s | 1.29 | 1.65 | 1.46 | extracted, step |
| Settling and glitch of 511 to 512 with SEQ high, under the step bench's conditions above (project rows) | ≤ 15 ns, ≤ 10 pV·s | 1.75, 1.11 | 1.97, 1.44 | 1.84, 1.24 | extracted, step |
| Clock feedthrough with 512 or 1023 held, in the package, under the step bench's conditions above (project row) | ≤ 0.5 LSB | 0.276 | 0.249 | 0.441 | extracted, step |
| Clock feedthrough with 512 held and SEQ high, in the package, under the step bench's conditions above (project row) | ≤ 0.5 LSB | 0.253 | 0.202 | 0.345 | extracted, step |
| Bond wires' ringing 5 to 10 ns after a clock edge, peak to peak on any die-side pin (project row) | ≤ 0.1 mV | 0.03 µV | 0.07 µV | 0.11 µV | extracted, step |
| Unary cell output impedance at 0.5 V | ≥ 8.5 MΩ | 50.0 | 73.9 | 20.5 | extracted, zout |
| Full-scale ratio, both ends of VDDA and temperature | 98 to 102 | 99.54 to 100.70 | 99.44 to 100.62 | 99.64 to 100.79 | extracted, fullscale |
| Power at 1.8 V, 50 MS/s | ≤ 6 mW | 2.51 (VDDA 2.09, VDDD 0.18, VDDDRV 0.08, routed decoder 0.14) | | | extracted, power |
| Output noise, 1 kHz to 250 MHz (stretch) | ≤ 0.3 LSB rms | 0.19 (93.4 µV) | | | extracted, noise |
| Bias wake-up, IREF on until full scale within 0.5 LSB | | 8.86 µs | 8.38 µs | 9.55 µs | extracted, `make datasheet` |
| Decoder bench mismatches, unknowns after reset | 0, 0 | 0, 0 | | | RTL, logic |
| Routed decoder, worst setup or hold slack at the slow and the fast library corner | ≥ 0 ns | 0.305, 0.180 | | | flow |
| Routed decoder, routing DRC violations, unrouted nets and antenna violations | 0 | 0 | | | flow |

The full ramp, the wake-up time and the model's nominal figures are records of make targets (below), not CI rows. The model without mismatch gives a DNL of 0.067, 0.066 and 0.073 LSB and an INL of 0.103, 0.099 and 0.154 LSB at tt, ss_1v62_m40 and ff_1v98_105 (doc/model.rst); at tt the full ramp on transistors gives -0.098 and +0.128 LSB (doc/fullramp.rst). The DNL and INL rows take no nominal run: they judge the model on seeds 1 to 20 at each corner. d_cosim draws no supply current, so the power bench runs the decoder a second time, beside the DAC, on a supply of its own, driven by the same clock, reset, SEQ and code, and adds its power. That second decoder is the routed block with its input buffers, clock tree and wiring (Decoder flow, below), which draws 0.145 mW in the CI run above. Yosys's mapping, which the power bench used before, drew 0.073 mW. Noise is an estimate from `.noise` on the analog path held at code 1023, since ngspice has no periodic noise analysis.

The project adds its own rows for findings of the design review; the datasheet lists each with its figure at each corner. The headroom rows hold the bias at 1.62 V and -40 C at every process corner with every CS node at its highest allowed level, without mismatch and on 20 seeds. The driver rows hold the time both switches of a unary cell conduct in each direction (83.6 to 217.2 ps from OUTN to OUTP and 86.5 to 216.9 ps back, against 50 to 300 ps, and 81.6 to 88.8 ps on seeds 1 and 2 at ff_1v98_105) and the CS node's movement (24.7 mV at worst against 30 mV). The feedthrough row holds the largest excursion of OUTP at the clock edges while 512 and while 1023 are held (Clock feedthrough and the drivers' supply pair, doc/clock_feedthrough.rst). The state rows check that every bench starts as it needs, with the switch gates at their rails, a VBP drift under 1 mV, a 511-to-512 step between 0.5 and 1.5 LSB, and the power bench's cell decoder at its rails after every edge that registers a code. With SEQ high they also check that the sequence's cell is on at 512 and cell 15 is off. The ramp bench runs the DAC's coarse ramp and the model's block deck at the same corner and seed and prints the model's agreement, model_diff_lsb, beside the ramp's INL. The specification's model_agreement row holds it to 0.2 LSB at tt, and three project rows hold it tighter or elsewhere:

| Project row | Limit | Corners and samples | Figures | Source, bench |
|---|---|---|---|---|
| model_conductance: the model against the DAC's coarse ramp, nominal | ≤ 0.04 LSB | tt | 0.0116 | model and extracted, ramp |
| model_agreement_seeded: the same with SEQ high, the model in the sequence's order and its block runs drawing the DAC's own mismatch | ≤ 0.2 LSB | tt, seeds 1 and 2 | 0.0335, 0.0170 (Sequence mode, below) | model and extracted, ramp_sequence |
| model_agreement_corners: the same at the extreme corners | ≤ 0.1 LSB | ss_1v62_m40, ff_1v98_105 | 0.0417, 0.0232 | model and extracted, ramp |
| dnl_nominal: the model's DNL without mismatch, which carries the DNL fault | ≤ 0.8 LSB | every corner | 0.067, 0.066, 0.073 | model, model |

The 0.2 LSB agreement of the specification cannot tell a wrong output-conductance term from the right one, because the whole conductance bow over the 64 codes is about 0.09 LSB. model_conductance holds the nominal difference to 0.04 LSB. With the cells' swept conductance dropped, doubled or of the wrong sign the model misses the ramp at tt by 0.059, 0.047 and 0.110 LSB (doc/model_agreement.rst), so the row catches all three. It held 0.05 LSB until the model's output settling went in, which let a doubled conductance pass at 0.047. model_agreement_seeded draws the same mismatch in the model's block run as in the DAC, because cs_array is the first instance in both decks. signoff takes two samples or more, so CI runs two seeds, on the ramp with SEQ high, and `make mismatch` gives every seed of the ramp with SEQ low. model_agreement_corners holds the VBP and CS recovery terms where they are largest (design review S7, doc/model_agreement.rst).

### Sequence mode

With SEQ high the decoder turns the unary cells on in the order of rtl/soard_sequence.txt, which `python -m soard.sequence` chooses from the array's placement against linear and symmetric gradients. The change from 511 to 512 then turns on cell 7 in place of cell 15. Two benches run the whole DAC in this mode on the extracted array. ramp_sequence is the ramp bench with SEQ high (`python3 -m soard.dacramp --sequence high`), and the model is run in the same cell order. Every one of its rows is sampled, so signoff runs only seeds 1 and 2 at tt and no run without mismatch. The step bench repeats the midscale step in this mode at every corner, in the same run and package as the step with SEQ low. After the step and its return to 511, SEQ goes high with the third 511, and the change from 511 to 512 follows, with 512 held two cycles and the 511 after it registered inside the feedthrough window. Code 1023 is the same switch state in both modes, so the feedthrough with SEQ high is read at 512 alone. One deck for both modes saves a second load of the whole DAC and a second 0 and 1023 segment at each corner.

| Figure | Limit | tt | ss_1v62_m40 | ff_1v98_105 | Bench |
|---|---|---|---|---|---|
| Settling of 511 to 512, ±0.5 LSB | ≤ 15 ns | 0.81 | 1.60 | 0.86 | step_sequence |
| Midscale glitch area | ≤ 10 pV·s | 0.69 | 1.20 | 0.87 | step_sequence |
| Clock feedthrough with 512 held | ≤ 0.5 LSB | 0.050 | 0.048 | 0.071 | step_sequence |
| Coarse ramp \|INL\| over 64 codes, seeds 1 and 2 | ≤ 1.5 LSB | 0.509, 0.304 | | | ramp_sequence |
| Model against the DAC's coarse ramp, seeds 1 and 2 | ≤ 0.2 LSB | 0.0247, 0.0230 | | | ramp_sequence |
| Linear gradient tolerated, SEQ low and high (% per 100 µm) | | 0.143, 0.808 | 0.146, 0.823 | 0.127, 0.705 | model |
| Symmetric gradient tolerated, SEQ low and high (% per (100 µm)²) | | 0.316, 1.679 | 0.308, 1.669 | 0.304, 1.451 | model |

These figures come from the CI run named under Results. On the same two seeds the model with the cells in the order 0 to 30 misses the DAC's ramp by 0.60 and 0.47 LSB (`signoff sim signoff/soard.toml ramp_sequence --corner tt --samples 2` on commit 4894539), so the DAC did run in the sequence's order. On seeds alone SEQ high is not better than SEQ low, because the order was chosen against gradients and only reshuffles random errors.

The tolerance of a mode is the largest gradient for which the model's worst INL over all 1024 codes stays within 0.5 LSB, at every angle for a linear gradient and at either sign for a symmetric one. The model bench prints both in both modes at every corner without mismatch, and the project rows gradient_ratio_linear and gradient_ratio_symmetric hold SEQ high at four times SEQ low for the linear gradient and at least once for the symmetric one. doc/sequence.rst records the choice of the order against the row-column order, an alternation of diagonally symmetric cells and the best of 20,000 seeded random orders. `make gradient` applies a threshold gradient of 0.5 mV per 100 µm at 60 degrees to every element of the whole DAC on the schematic array at tt and compares the coarse ramp with the model under the same gradient (doc/gradient.rst, run on commit 8e42b28). The DAC's INL over the 64 codes fell from 1.088 LSB with SEQ low to 0.226 LSB with SEQ high, 4.82 times, where the model gave 1.010 and 0.216 LSB, 4.67 times, and the model agreed with the DAC within 0.085 and 0.029 LSB.

### Model

soard/model.py reads like its equations. From the block run it takes each cell's current I_j at 0 V and its fall dI_j(V) over the whole output sweep, 0 to 0.6 V on a 20 mV grid, and the load R_L, and gives the output of code c as V(c) = R_L Σ(I_j − dI_j(V)) over the cells that c turns on, with DNL and INL over all 1024 codes by endpoint fit and monotonicity. For the coarse ramp at 50 MS/s it adds VBP's answer to the moving CS nodes, each on its own swept level for the output that its switch conducts to, and the recovery of the CS node of each cell that turns on. The output follows these with a time constant that counts the CS nodes that follow it, which grows from 1.82 ns at code 0 to 4.36 ns at code 1023 at ff, 1.62 V, 105 C (doc/failures/model-hot-low-supply.rst). VBP's answer is a first-order high-pass fitted to the 1 MHz point of an AC run, and the bench fails when the fit misses the 4 MHz point by more than 15 %. At nominal the model bench also runs a short transient of the clock tree from the CLK pin, one branch of nine latch_drivers and a unary change on its steer_pair into the load, with every supply and ground through 1 Ω. It takes from it the delay from the update edge to the switch crossing and the charge that a change puts into OUTP beyond its step, at two cell currents, so that every cell that changes at 511 to 512 gets its own. Settling and glitch come from these and the output time constant, and noise from `.noise` of a held full-scale state (soard/timing.py). `python3 -m soard.model --corner ss_1v62_m40 --codes 64` runs the block deck through `signoff sim` and prints INL and DNL at the 64 coarse codes and over all codes, and `make model` runs it at the three corners, nominal and on 20 seeds. A seeded sample is one ngspice load, about 3 to 5 CPU-s on this machine kind, and a nominal sample with its transient about 50 to 60 s. The equations, the block deck and the agreement are in doc/model_agreement.rst, with a failure note in doc/failures.

### Decoder benches

tb/run_logic.sh builds the RTL with Icarus Verilog and runs two testbenches. soard_decoder_tb compares d with a model of the register on every falling clock edge, where the cell latches take it. It walks all 1024 codes up and down and plays 20,000 random codes with resets at random points of the cycle, first with SEQ low and then with SEQ high. It then toggles SEQ twice on each of the 1024 codes with the code held. d must keep its mapping until the next rising edge and take the other one right after it, with the binary cells unchanged.

With SEQ low every output must equal the thermometer code exactly. With SEQ high the testbench does not use the RTL's table. The number of unary cells that are on must equal code[9:5], each thermometer step must turn exactly one more cell on and none off, the walk upwards must turn each of the 31 cells on at one step only, and the outputs must match rtl/soard_sequence.txt, the order file that soard/sequence.py writes beside the table. A missing or malformed order file counts as a failure. reset_tb holds SEQ low on one decoder and high on a second, starts both from unknown inputs, asserts reset with the clock and code still unknown, and then gives one clock. Every output must be known and at code 0 after each.

The script prints `failures`, the mismatches of soard_decoder_tb plus the output bits that reset_tb finds set, and `reset_unknowns`, the figures of the logic_bench and logic_reset rows. It exits non-zero when a testbench does not build or does not run to its end, and when it checked too little: under 2,048 checks in either mode, under 62 thermometer steps or under 2,048 SEQ toggles. To test a patched copy, point `RTL` at the copy's soard_decoder.sv. The table include is then read from that folder, and the order file from rtl/ of the tree that holds the script (`SEQUENCE` names another).

| Figure | Clean tree | sequence_cell_twice | decoder_thermometer_early |
|---|---|---|---|
| Checks (with SEQ low, with SEQ high) | 53,533 (26,297, 25,125) | 53,533 | 53,533 |
| Thermometer steps, SEQ toggles, resets | 1,286, 2,048, 73 | 1,286, 2,048, 73 | 1,286, 2,048, 73 |
| failures | 0 | 11,775 | 49,827 |
| reset_unknowns | 0 | 0 | 0 |

These come from tb/run_logic.sh on commit 06c98db, with `RTL` on a patched copy for each fault. The clean run took 3.8 s.

### Decoder flow

`make flow` runs flow/run_flow.sh, which places and routes the register and thermometer decoder with the stock OpenROAD-flow-scripts flow for sky130hd (`$FLOW_HOME`, default /opt/orfs/flow) and writes everything into build/flow. Yosys reads rtl/soard_decoder.sv through its slang front end, with rtl/ on the include path (VERILOG_INCLUDE_DIRS) for the SEQ table. The flow repairs timing at two library corners at once, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a hold margin of 0.1 ns. The script then opens the routed block in OpenSTA once for each corner, with the 5 % early and late derates, and prints the worst setup or hold slack of each and the sum of routing DRC violations, unrouted nets and antenna violations. It exits non-zero when the flow or a timing session fails, or when a count cannot be read. `make logic` runs the decoder's Icarus benches and then the flow. The signoff bench flow runs the same script.

flow/constraint.sdc clocks CLK at 50 MHz. CODE, SEQ and RST_N arrive 0.5 to 4.0 ns after the clock, and D[35:0] must settle within half a period, 10 ns, because the cell latches take it on the falling edge. The port delays count from the registers' mean clock arrival through /opt/signoff/sdc.tcl. The flow therefore skips its own repair after the clock tree and runs flow/post_cts.tcl, which reads the constraints again on the built tree before it repairs. Both timing sessions use the flow's single parasitic extraction, which the platform makes with its nominal rules, so the RC corners are not varied.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 6.365 ns (SEQ register to output D[5]) | 8.633 ns |
| Worst hold slack | 0.305 ns (RST_N removal) | 0.180 ns |
| Routing DRC violations, unrouted nets, antenna violations | 0, 0, 0 | |

The routed block holds 142 cells with 968 µm² of cell area in a 70 × 70 µm die, about 39 % of its 50 × 50 µm core. Of those cells, 30 are tap cells, 12 are the flow's input buffers (clkdlybuf4s15_1), 11 are the registers, 84 are gates and inverters, one is a buffer that the placer added, and 4 belong to the clock tree. The flow buffers the inputs only (BUFFER_PORTS_ARGS in flow/config.mk), because every decoder output already drives a buf_2 in soard's top level, and a second buffer per output took the power deck over its transistor budget (doc/failures/routed-decoder-size.rst). The repair after the tree found no hold violation, so the block has no hold buffers. These figures come from the flow bench of the CI run named under Results.

The power bench takes this block as transistors. `make rtl` runs flow/run_flow.sh a second time with its work folder in build/rtl/flow (`FLOW_WORK`), because the flow bench empties build/flow when it starts. rtl/routed_spice.tcl then proves the routed netlist, 6_final.v, equal to the RTL with Yosys's equivalence passes and writes it as the subcircuit decoder_routed in build/rtl/decoder_routed.spice, with the RTL's port order (clk, rst_n, seq, code, d, then VPWR, VGND, VPB and VNB). It checks the port list and every cell's ports and power pins against the kit's SPICE subcircuits, and gives each of the 124 routed nets its total capacitance from 6_final.spef as a capacitor to VGND, 382 fF in all. 6_final.v leaves out the tap and fill cells, which hold no transistors in the kit.

| Power bench at tt | Yosys's mapping (CI run of commit 44ef2c5) | Routed block (CI run of commit 2df18ad) | Routed block, four changing cycles (CI run of commit 823746c) |
|---|---|---|---|
| Decoder (mW) | 0.073 | 0.141 | 0.145 |
| Total (mW) | 2.416 | 2.484 | 2.503 |
| Transistors in the deck | 2,601 | 3,104 | 3,104 |
| Time points, iterations | 1,284, 5,761 | 1,415, 6,741 | 907, 4,244 |
| CPU (s) | 117 | 208 | 82 |

The first two columns averaged ten cycles from the first code's edge, which take in one cycle without a change of code, and read the digital supplies low. The power bench now plays 0 and 1023 in turn for six cycles and averages the four whole cycles from the edge that registers the second change, in each of which the code changes (soard/stimulus.py, power_window). In a 245 ns run at tt the decoder's average over four such cycles moved by up to 2.4 % between windows that start 40 ns apart, from where the simulator put its time points on the decoder's current spikes; VDDA's moved by 0.001 %.

### Records outside CI

Longer runs are make targets whose results are kept in doc/, failures included.

| Record | Target or run | Headline |
|---|---|---|
| Switching sequence (doc/sequence.rst) | `make sequence` and the model bench | The chosen order against row-column, diagonal alternation and 20,000 seeded random orders: first-order INL of 0.530 against 2.874 LSB at 1 % per 100 µm (worst angle) and 0.253 against 1.322 LSB at 1 % per (100 µm)²; the model's tolerances at tt |
| Threshold gradient on the whole DAC (doc/gradient.rst) | `make gradient` | 0.5 mV per 100 µm at 60 degrees on every element, schematic array at tt: INL 1.088 LSB with SEQ low and 0.226 LSB with SEQ high, the model within 0.085 and 0.029 LSB of the DAC |
| Model at the corners (doc/model.rst) | `make model` | Nominal and on 20 seeds at the three corners, run on commit 5be85ed: worst DNL 0.397 LSB and worst INL 0.737 LSB over the 60 seeded runs, at ss_1v62_m40; monotonic on every run. The model's settling and glitch come from its timing run on 1 Ω supplies, while the DAC's step beside them now runs in the package and reads the worse of two references, so the two no longer compare like for like (0.89 against 1.75 ns and 0.71 against 1.29 pV·s at tt) |
| Clock feedthrough and the drivers' supply pair (doc/clock_feedthrough.rst) | `signoff sim` of the step bench, and of copies with other driver supplies or decoupling | With every ground through 1 Ω and one digital ground the step settles in 30.8 ns at tt; the drivers' own pair brings it to 0.81 ns and the feedthrough from 2.34 to 0.05 LSB. In the package (1 nH on every pin) the undecoupled DAC gave 0.64 LSB against die-side VSSA and 1.09 LSB against the bench's ground at tt; the decap block brings the worse reading to 0.26 LSB (commit 9879eb7). The arrangements tried are in the failure note Clock feedthrough through the bond wires |
| Model and agreement (doc/model_agreement.rst) | `signoff sim` of the ramp bench | The equations and the block deck, the agreement with the DAC's coarse ramp at the three corners, and why the VBP term failed at ff_1v98_105 and how it was mended |
| Full ramp over 1024 codes (doc/fullramp.rst) | `make fullramp` | Every code at tt on the extracted array with every supply and ground through 1 Ω, in 16 settled segments of 64 codes: worst DNL -0.098 LSB (code 6) and worst INL +0.128 LSB (code 477), monotonic, full scale 0.4978 V, beside the model's 0.067 and 0.103 LSB. It ran before the decoupling and the swept model and is not rerun, so the datasheet lists its plot as missing |
| Datasheet (doc/datasheet.md) | `make datasheet` | Every sign-off row at each corner, the full-scale output at the corners and crossings, the bias wake-up time (8.4 to 9.6 µs) and the plots |
| Whole-DAC runs at the corners (doc/corners.rst) | `make corners` | The same ramp and step figures at ss_1v62_m40 and ff_1v98_105 as CI, from a run before the grounds went through 1 Ω (not rerun since) |
| Extracted array against schematic (doc/pex.rst) | `make pex` | At tt the extracted array adds 0.018 LSB to the ramp's INL (0.135 against 0.118) and 0.05 pV·s to the glitch, from a run before the grounds went through 1 Ω (not rerun since) |
| Whole-DAC runs with mismatch (doc/mismatch.rst) | `make mismatch SEEDS=20` | On 20 seeds at tt the ramp's INL is 0.315 LSB on average and 0.640 LSB at worst, settling 3.23 ns and glitch 2.01 pV·s at worst, from a run before the grounds went through 1 Ω and before the package (not rerun). The driver section was rerun on the final design with `python3 -m soard.sweeps driver --seeds 20` (commit 3c7f555): on 20 seeds at ff_1v98_105, ff, 1.98 V, -40 C, ss_1v62_m40 and sf_1v62_m40 the overlaps lie between 65.3 and 234.1 ps and the CS movement is 29.1 mV at worst (sf_1v62_m40), and the nominal overlap clears 50 ps + 3.7σ by 9.1 ps at worst and 300 ps − 3.7σ by 48.2 ps at worst. The agreement section was rerun before this work with `python3 -m soard.sweeps agreement --seeds 3` (0.022 to 0.024 LSB on seeds 1 to 3) and not since |
| Block rows under mismatch (doc/mismatch_blocks.rst) | `signoff sim` with `--samples 20` | Every headroom row holds on 20 seeds at tt, ss, ff, sf and fs at 1.62 V and -40 C |
| Crossing runs (doc/crossings.rst) | `make crossings` | Every block's shortest bench at eight crossings, the package step at ss, 1.62 V, 105 C and ff, 1.62 V, -40 C (feedthrough 0.243 and 0.388 LSB), the coarse ramp and the model's agreement at three crossings, on commit 99892d5. Misses listed in signoff/pending: the cascode VSD with the CS nodes forced to 0.95 V (0.160 V), a ramp INL of 0.875 LSB at ff, 1.62 V, 105 C over the plan's 0.5 LSB systematic share, and the model's agreement at the two hot crossings (0.111 and 0.152 LSB against 0.1) |
| Coarse-ramp INL (doc/inl_analysis.rst) | `signoff sim` of experiment copies of the ramp | The ramp's INL split into cell, conductance and VBP terms, and the stiffer VBP that took it from 0.356 to 0.149 LSB at tt before the cascodes were widened |
| Run cost of the whole-DAC benches (doc/run_cost.rst) | `signoff sim` of copies of the decks | The maximum steps, the step bench's time grid, and the power deck's transistors, memory and time with the cell decoder (2,601, 1.96 GB, 2.1 min at most) |

## Planted faults

Each planted fault is a patch in tests/faults that `signoff run` applies to a copy of the project, and each must turn a passing check into a failing one. Every one was caught in the faults checks of the CI run named under Results.

| Fault | Slip | Check that catches it |
|---|---|---|
| cascode_width_slip | the cascode of unary cell 0 drawn 2.8 µm wide in place of 28 µm, in the layout and the schematic alike | zout (5.79 to 8.45 MΩ over tt, ss_1v62_m40 and ff_1v98_105) |
| binary_cell_element_short | the 16 LSB cell drawn with three elements in place of four, its last slot left a dummy in the layout and the schematic alike, so LVS still matches | dnl_nominal (4.01 to 4.06 LSB at the three corners, three model runs without mismatch in place of the 60 seeded ones of dnl) |
| model_drops_conductance | the model takes V = R_L ΣI_j, without the cells' output conductance | model_conductance (0.061 LSB at tt, from the fault copy's own tt ramp) |
| decoder_thermometer_early | the thermometer compare written `>=` in place of `>` | logic_bench (49,827 failures) |
| sequence_cell_twice | the SEQ-high table gives thermometer step 16 to cell 4, which step 17 also drives, so cell 21 never turns on | logic_bench (11,775 failures), from the checks that do not read the table |
| strap_track_slip | the 4 LSB cell drawn on the 2 LSB cell's strap track, which joins their source nodes | LVS of cs_array |

The array faults patch layout/cs_array.py and spice/cs_array.spice together and rebuild the array with `make layout`, because every DAC bench and the model's block runs simulate the extracted array. A cascode gate tied to VBP, the slip the plan suggested, left zout at 47.0, 51.3 and 20.8 MΩ at tt, ss_1v62_m40 and ff_1v98_105 in `signoff sim` runs of the zout bench with the 16 µm cascodes, because VBP and VBC lie within 20 mV of each other. The zout row cannot catch it, so the width slip stands in its place.

## Design notes

The findings of the design reviews, with the run that covers each, are in doc/design_review.rst. Each design failure met so far has a short note in doc/failures, with its cause and fix.

bias_gen lowers VBP's resistance sixteenfold with fifteen copies of the array's reference stack, because the CS nodes push charge into VBP through the cascodes as the output moves. The copies add 150 µA on VDDA, so VDDA draws 2.09 mW at tt, over the plan's 2.0 mW share though far inside the 6 mW limit. All cascodes run at one current density (28 µm for a unary cell) so that VBC and the source VSD both hold at sf, 1.62 V and -40 C.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with its built-in slang front end, Python 3 with NumPy and matplotlib) and the sky130A kit under `$PDK_ROOT`. Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make typical` | Builds the decoder library and runs the whole DAC at tt, 1.8 V and 27 C: the 64-code coarse ramp and the 511-to-512 step |
| `make check` | Runs the pytest suite, draws the array and runs `signoff run` on each configuration in signoff/, with one worker a core and at most six |

Other targets are `make rtl` (the d_cosim library and the decoder's kit-cell netlists in build/rtl, one of them from a flow run of its own), `make logic` (the decoder benches in Icarus, then the decoder's flow), `make flow` (the flow alone) and `make stimulus` (rewrites the generated bench sources in benches/stimulus from soard/stimulus.py and soard/nodesets.py). `make sequence` rewrites the SEQ order table rtl/soard_sequence.svh and the order file rtl/soard_sequence.txt from the array's placement, and a unit test fails when either differs from the generator's output. `make gradient` runs the coarse ramp of the whole DAC at tt in both modes under a threshold gradient and writes doc/gradient.rst. `make layout` draws the current-source array into build/layout/cs_array.gds and rewrites doc/cs_array_layout.png. Three targets run the whole-DAC benches outside CI through `signoff sim` and write what they measured into doc/, failed runs included. `make corners` runs the coarse ramp and the step at ss_1v62_m40 and ff_1v98_105 on the extracted array and writes doc/corners.rst. `make pex` runs both benches at tt on the extracted array and on the array's schematic and writes doc/pex.rst with their difference. `make mismatch SEEDS=20` writes build/sweeps/soard_mismatch.toml, a copy of signoff/soard.toml with sampled rows on the ramp's INL and the step's settling and glitch, runs it at tt on seeds 1 to SEEDS, and writes doc/mismatch.rst with every seed's figures and their worst, mean and sigma, and the model's agreement with each seed's ramp. `python3 -m soard.sweeps agreement --seeds 3` runs the ramp bench alone on seeds 1 to 3 and rewrites only that agreement section. Each of the three is soard/sweeps.py, which prints its progress once a minute, runs at most `JOBS` ngspice runs at once (fewer where 80 % of the free memory does not hold 2 GB a run), and exits non-zero after writing its record when a run fails or a figure is missing. `make crossings` runs each block's shortest bench at the crossing corners outside sign-off (doc/crossings.rst). `make typical` stays the quick look at tt that records nothing. `make rtl` also runs rtl/synth_spice.tcl in Yosys, which maps the decoder onto sky130_fd_sc_hd cells with the tt 1.80 V liberty, proves the mapped netlist equal to the RTL with Yosys's equivalence passes, writes it with write_spice as build/rtl/decoder_cells.spice, and checks the port list and every cell's ports and power pins against the kit's SPICE subcircuits. No bench includes that netlist since the power bench takes the routed block (Decoder flow), but it checks the RTL against the kit in a second, without the flow. `make model` runs the model bench through `signoff sim` at the three corners, without mismatch and on seeds 1 to SEEDS, and writes doc/model.rst and the per-code curves in build/model. `make datasheet` writes the datasheet, doc/datasheet.md, from the tables of the last `signoff run` (build/signoff, or `TABLES=folder`) and runs the bias wake-up bench at the three corners. It exits non-zero after writing the datasheet when a figure or plot is missing, and the datasheet's Missing section names each one with its reason. `make fullramp` plays all 1024 codes through the whole DAC at tt on the extracted array, in 16 segments of 64 codes. soard/fullramp.py writes each segment's deck from benches/ramp.sp into build/fullramp, starts it settled at its first code and runs it through `signoff sim` on its own copy of signoff/soard.toml, at most `JOBS` at once and fewer where 80 % of the free memory does not hold a segment's measured peak of 1.58 GB. It joins the read points into build/fullramp/fullramp.csv, takes the LSB from the joined record, and writes doc/fullramp.rst with the DNL and INL by endpoint fit next to the model's at tt. It exits non-zero after writing its record when a segment fails, starts unsettled or lacks a figure, or when the model fails.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches under benches/ at the three corners of the specification and holds every figure to the locked limits in signoff/soard.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which CI prints.

While you work, run one bench at one corner, for example `signoff sim signoff/soard.toml step --corner tt`.

The drawn array has its own configuration, signoff/cs_array.toml, of kind analog. It holds the array to zero DRC errors in the KLayout deck and in Magic's full rules, to an LVS match, and to the array bench on its extraction, and it ended SIGNOFF PASS in `signoff run -j 2 signoff/cs_array.toml` (about 20 s). `signoff extract signoff/cs_array.toml cs_array` runs the match alone in a few seconds.

## Benches and run times

The counts below come from the `.ci/run` on a clean clone of commit db25db5 with six workers on 8 cores, except the driver's, which come from `signoff sim` at tt on the same commit. Time points and iterations do not depend on the machine, and CPU seconds are ngspice's own transient analysis time. Wall times are those of the run folders in the same CI run. Memory is the peak resident size of one run, from the full-ramp segments of `make fullramp` on commit 40daa4a for the ramp deck (1.58 GB), from the power runs with the routed decoder for the power deck (2.48 GB with the output buffers that the block has since dropped), and from the earlier runs in doc/run_cost.rst for the others.

| Bench | Circuit | Points, iterations, CPU at tt | Wall time of the slowest run | Memory |
|---|---|---|---|---|
| ramp | command (soard/dacramp.py): the model's block deck, then the whole DAC playing 64 codes, 1.34 µs at a 1 ns maximum step | 12,479 points, 48,731 iterations, 662 CPU-s (ss_1v62_m40 13,359 points, 718 CPU-s) | 10.3 min | 1.6 GB |
| ramp_sequence | command (soard/dacramp.py --sequence high): the ramp with SEQ high, on seeds 1 and 2 only | 12,277 and 12,133 points, 48,463 and 48,294 iterations, 631 and 612 CPU-s | 10.8 min | 1.6 GB |
| step | whole DAC in the package, 13 codes with SEQ high from the eleventh, 315 ns at an 800 ps maximum step, with time points every 100 ps over the 5 ns after each measured change and the 2 ns after each clock edge of a held code | 6,798 points, 21,240 iterations, 272 CPU-s (ss_1v62_m40 7,090 points, 332 CPU-s) | 5.8 min | 1.6 GB |
| power | whole DAC, 6 codes, 175 ns at a 1 ns maximum step, and the routed decoder as 112 kit cells (3,104 transistors) | 936 points, 4,324 iterations, 107 CPU-s | 2.5 min | 2.5 GB |
| model | command (soard/model.py bench): the block deck of bias_gen, the extracted array, 36 steering pairs and the load, with a static transient sweep of the output, two AC runs and `.noise`, at nominal the timing run of one clock branch and the gradient tolerances | timing run 1,850 points, 6,108 iterations, 29 CPU-s; a seeded sample runs only the block deck, in about 3 s | 0.7 min nominal, under 0.1 min a seeded sample | 0.6 GB |
| fullscale | analog path at code 1023, operating point, with KLU | 15 runs | 0.1 min | 1.4 GB |
| noise | analog path at code 1023, .noise | | 0.3 min | 1.4 GB |
| zout | bias, array and one cell, .ac at 1 Hz | | under 0.1 min | 0.4 GB |
| headroom | bias and array, operating point, 3 corners and 60 seeded runs | | under 0.1 min a run | under 0.4 GB |
| driver | bias, array and one cell, 40 ns at a 50 ps maximum step with time points every 5 ps over both changes | 25 CPU-s at tt | 0.5 min | 0.4 GB |
| logic | Icarus benches of the decoder in both modes | | a few seconds | |
| flow | ORFS flow of the decoder, then OpenSTA at two corners | | 1.2 min | 0.6 GB |

CI's CPU is counted in tt coarse ramps of the same run, so that the count does not move with the machine. `.ci/run` divides the user and system time of everything it ran by the transient analysis time of the tt ramp and fails above 10 (soard/cpuratio.py). In the run above the total was 6,412 CPU-s and the tt ramp 662 CPU-s, a ratio of 9.68. The six coarse ramps (the ramp at three corners, ramp_sequence on two seeds and the model fault's own tt ramp) came to 6.09 tt ramps of analysis time, and the rest to 3.59. The ratio moves by up to about 6 % between runs of the same code with the share of the machine that the tt ramp gets (9.79 and 9.18 on commits 823746c and c333a54), so 9.68 leaves about 3 % of margin. The package step holds the step with SEQ high in the same deck, which takes about what the step and step_sequence decks on 1 Ω took together, and the driver bench forces its 5 ps time points over its two changes only, which halved its CPU (40.5 to 25.2 CPU-s at tt). A first `.ci/run` of this work, with the step in the package and a driver at a 5 ps maximum step throughout, printed 10.56 while two crossing runs shared the machine. The history of the earlier cuts is in doc/failures/ci-cpu-budget.rst.

Every whole-DAC bench has a time limit (`minutes`) of at least six times its slowest run and never under 30 minutes, and every other bench has 30. The slowest ramp took 12.8 min in an earlier CI run and 14.0 min in another, so the ramp bench has 90, as have ramp_sequence and the full-ramp segments. The package step took 5.8 min in the CI run above and 7.4 min in `signoff sim` runs while other runs loaded the machine, so it has 50.

The ramp bench is a command so that the model's agreement comes from the same run as the ramp. No bench reads a result that another bench or an earlier run wrote, and a planted fault's copy simulates its own ramp. The ramp and step decks run at reltol 1e-4. Run once at half that (5e-5) with `signoff sim` at tt, on the design before the VBC stack was widened to 0.85 µm, the ramp's INL moved from 0.26263 to 0.26261 LSB, the settling time from 0.798 to 0.797 ns and the glitch area from 0.54 to 0.51 pV·s.

The sweep targets ran while other runs shared the machine's 8 cores. Their wall and CPU times, with every ngspice run counted, are in their records.

CI (`.ci/run`) installs what it needs, builds everything from source, runs `make check` and prints signoff/pending.
