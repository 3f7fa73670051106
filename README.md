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
| bias_gen | spice/bias_gen.spice | Self-cascoded NMOS mirror from IREF that sinks 10 µA from the array's reference stack (VBP) and from the VBC stack; MOS decoupling |
| cs_array | spice/cs_array.spice | 255 pfet_01v8 elements of 4 LSB (12/6), length-scaled 1 and 2 LSB sources, one 0.15 µm cascode per cell, the reference stack and 79 dummies |
| steer_pair | spice/steer_pair.spice | Two pfet_01v8_lvt switches (8/0.35) |
| latch_driver | spice/latch_driver.spice | Master-slave latch that takes D on the falling clock edge, then cross-coupled NOR gates with delayed sensing that make the low crossing |
| load | spice/load.spice | Two 500 Ω res_high_po resistors (5.73/7.53) to VSSA |
| decoder | rtl/soard_decoder.sv, spice/decoder.spice | Register and 5-to-31 thermometer decoder, run in ngspice through d_cosim and Verilator |
| soard | spice/soard.spice | Top level: blocks, the kit clock-buffer tree (one clkbuf_4, four clkbuf_8), a kit buf_2 between each decoder output and its latch, and estimated wire loads |

The whole DAC holds 1,992 transistors: 376 in cs_array, 14 in bias_gen, 72 in the steering pairs, 1,224 in the latch_drivers, 216 in the decoder buffers and 90 in the clock tree. The decoder itself runs as RTL.

## Results

Every figure below comes from a simulation of the hand-written schematic (no layout exists yet). The runs are those of `signoff run signoff/soard.toml` unless a single `signoff sim` command is named.

RESULTS_TABLE

The power figure leaves out the decoder, because d_cosim draws no supply current. Noise is an estimate from `.noise` on the analog path held at code 1023, since ngspice has no periodic noise analysis.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy) and the sky130A kit under `$PDK_ROOT`. Two commands do all the set-up from a fresh clone:

| Command | What it does |
|---|---|
| `make typical` | Builds the decoder library and runs the whole DAC at tt, 1.8 V and 27 C: the 64-code coarse ramp and the 511-to-512 step |
| `make check` | Runs the pytest suite and `signoff run -j 6` on each configuration in signoff/ |

Other targets are `make rtl` (the d_cosim library in build/rtl), `make logic` (the decoder benches in Icarus) and `make stimulus` (rewrites the generated bench sources in benches/stimulus from soard/stimulus.py and soard/nodesets.py). The targets corners, mismatch, layout, pex, model, datasheet and fullramp are not built yet and stand in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches under benches/ at the three corners of the specification and holds every figure to the locked limits in signoff/soard.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which CI prints.

While you work, run one bench at one corner, for example `signoff sim signoff/soard.toml step --corner tt`.

## Benches and run times

RUNTIME_TABLE

CI (`.ci/run`) builds everything from source and runs `make check`. CI_WALL
