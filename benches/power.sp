power
* whole DAC alternating codes 0 and 1023 every cycle at 50 MS/s, and the decoder as kit cells

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/supplies.inc
.include benches/dac_fixture.inc
.include benches/stimulus/power.inc
.include benches/stimulus/latches_code0_dut.inc

* the routed register and decoder as kit cells, beside the DAC
* build/rtl/decoder_routed.spice is written by make rtl (rtl/routed_spice.tcl) from the
* routed block of the flow, 6_final.v with every buffer that the flow added, and each net's
* wire capacitance from 6_final.spef. The flow leaves out the tap and fill cells, which hold no
* transistors. It takes the same CLK, RST_N, SEQ and CODE nodes as the DAC, whose own decoder
* stays in d_cosim, and runs on a supply of its own so that its current is measured apart.
.include build/rtl/decoder_routed.spice
VDEC_SOURCE vdec_source 0 {vddd}
RVDEC vdec_source VDEC 1
RVSSDEC VSSDEC 0 1
XDECCELLS CLK RST_N SEQ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DEC_D0 DEC_D1 DEC_D2 DEC_D3 DEC_D4 DEC_D5 DEC_D6 DEC_D7 DEC_D8 DEC_D9 DEC_D10 DEC_D11 DEC_D12 DEC_D13 DEC_D14 DEC_D15 DEC_D16 DEC_D17 DEC_D18 DEC_D19 DEC_D20 DEC_D21 DEC_D22 DEC_D23 DEC_D24 DEC_D25 DEC_D26 DEC_D27 DEC_D28 DEC_D29 DEC_D30 DEC_D31 DEC_D32 DEC_D33 DEC_D34 DEC_D35 VDEC VSSDEC VDEC VSSDEC decoder_routed

* load on each decoder output, as in soard: a buf_2 input and the wire to it
* A capacitor stands for the buf_2 input. The supply pays only the charge of a rising
* output, so it takes the rise capacitance of pin A in the tt liberty, 1.807 fF. Kit
* buf_2 cells in its place would add 216 transistors to a deck already over the 3,200 that
* the plan allows it, and their own switching would need a supply apart, since XDUT's
* buffers already draw theirs from VDDD.
* spice/soard.spice holds no wire estimate on D0 to D35 (its 10 fF sit on DB0 to DB35,
* from each buffer to its latch), so each output takes that 10 fF as its wire too. This
* errs high: with Yosys's mapping in place of the routed block, the pin alone gave
* 0.043 mW in place of 0.073 mW.
.param cdec_load=11.807f
CDEC0 DEC_D0 0 {cdec_load}
CDEC1 DEC_D1 0 {cdec_load}
CDEC2 DEC_D2 0 {cdec_load}
CDEC3 DEC_D3 0 {cdec_load}
CDEC4 DEC_D4 0 {cdec_load}
CDEC5 DEC_D5 0 {cdec_load}
CDEC6 DEC_D6 0 {cdec_load}
CDEC7 DEC_D7 0 {cdec_load}
CDEC8 DEC_D8 0 {cdec_load}
CDEC9 DEC_D9 0 {cdec_load}
CDEC10 DEC_D10 0 {cdec_load}
CDEC11 DEC_D11 0 {cdec_load}
CDEC12 DEC_D12 0 {cdec_load}
CDEC13 DEC_D13 0 {cdec_load}
CDEC14 DEC_D14 0 {cdec_load}
CDEC15 DEC_D15 0 {cdec_load}
CDEC16 DEC_D16 0 {cdec_load}
CDEC17 DEC_D17 0 {cdec_load}
CDEC18 DEC_D18 0 {cdec_load}
CDEC19 DEC_D19 0 {cdec_load}
CDEC20 DEC_D20 0 {cdec_load}
CDEC21 DEC_D21 0 {cdec_load}
CDEC22 DEC_D22 0 {cdec_load}
CDEC23 DEC_D23 0 {cdec_load}
CDEC24 DEC_D24 0 {cdec_load}
CDEC25 DEC_D25 0 {cdec_load}
CDEC26 DEC_D26 0 {cdec_load}
CDEC27 DEC_D27 0 {cdec_load}
CDEC28 DEC_D28 0 {cdec_load}
CDEC29 DEC_D29 0 {cdec_load}
CDEC30 DEC_D30 0 {cdec_load}
CDEC31 DEC_D31 0 {cdec_load}
CDEC32 DEC_D32 0 {cdec_load}
CDEC33 DEC_D33 0 {cdec_load}
CDEC34 DEC_D34 0 {cdec_load}
CDEC35 DEC_D35 0 {cdec_load}
.save i(vdec_source) v(vdec_source) v(dec_d0) v(dec_d1) v(dec_d2) v(dec_d3) v(dec_d4) v(dec_d5) v(dec_d6) v(dec_d7) v(dec_d8)
+ v(dec_d9) v(dec_d10) v(dec_d11) v(dec_d12) v(dec_d13) v(dec_d14) v(dec_d15) v(dec_d16) v(dec_d17)
+ v(dec_d18) v(dec_d19) v(dec_d20) v(dec_d21) v(dec_d22) v(dec_d23) v(dec_d24) v(dec_d25) v(dec_d26)
+ v(dec_d27) v(dec_d28) v(dec_d29) v(dec_d30) v(dec_d31) v(dec_d32) v(dec_d33) v(dec_d34) v(dec_d35)

* 1 ns moves the power by 0.06 % against 100 ps
.tran 20p {tstop} 0 1n

.control
set num_threads=1

* undo the event-driven trtol of 1, which only adds steps to the analog part
set xtrtol=7
run

* keep the run's cost in counts that do not depend on the machine
rusage traniter tranpoints rejected totiter trantime > counts.txt

* average over the four whole cycles from the rising edge that registers the second change
* (soard.stimulus.power_window; tests/test_stimulus.py checks the two agree)
meas tran vdda_current avg i(vdda_source) from=85n to=165n
meas tran vddd_current avg i(vddd_source) from=85n to=165n
meas tran iref_volts avg v(iref) from=85n to=165n
meas tran vdda_volts avg v(vdda_source) from=85n to=165n
meas tran vddd_volts avg v(vddd_source) from=85n to=165n
meas tran vdddrv_current avg i(vdddrv_source) from=85n to=165n
meas tran vdddrv_volts avg v(vdddrv_source) from=85n to=165n
meas tran decoder_current avg i(vdec_source) from=85n to=165n
meas tran decoder_volts avg v(vdec_source) from=85n to=165n
let vdda_mw = -1000 * vdda_current * vdda_volts
let vddd_mw = -1000 * vddd_current * vddd_volts
let vdddrv_mw = -1000 * vdddrv_current * vdddrv_volts
let decoder_mw = -1000 * decoder_current * decoder_volts
let iref_mw = 1000 * 10e-6 * iref_volts
let power_mw = vdda_mw + vddd_mw + vdddrv_mw + decoder_mw + iref_mw
echo "vdda_mw = $&vdda_mw"
echo "vddd_mw = $&vddd_mw"
echo "vdddrv_mw = $&vdddrv_mw"
echo "decoder_mw = $&decoder_mw"
echo "power_mw = $&power_mw"

* the cell decoder's outputs, which soard.benchpost reads against the codes
set wr_singlescale
set wr_vecnames
wrdata power.txt v(dec_d0) v(dec_d1) v(dec_d2) v(dec_d3) v(dec_d4) v(dec_d5) v(dec_d6) v(dec_d7) v(dec_d8) v(dec_d9) v(dec_d10) v(dec_d11) v(dec_d12) v(dec_d13) v(dec_d14) v(dec_d15) v(dec_d16) v(dec_d17) v(dec_d18) v(dec_d19) v(dec_d20) v(dec_d21) v(dec_d22) v(dec_d23) v(dec_d24) v(dec_d25) v(dec_d26) v(dec_d27) v(dec_d28) v(dec_d29) v(dec_d30) v(dec_d31) v(dec_d32) v(dec_d33) v(dec_d34) v(dec_d35)
.endc

.include benches/dac_checks.inc
.end
