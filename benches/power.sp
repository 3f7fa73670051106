power
* whole DAC alternating codes 0 and 1023 every cycle at 50 MS/s

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/dac_fixture.inc
.include benches/stimulus/power.inc
.include benches/stimulus/latches_code0_dut.inc

* 1 ns moves the power by 0.06 % against 100 ps
.tran 20p {tstop} 0 1n

.control
set num_threads=1

* undo the event-driven trtol of 1, which only adds steps to the analog part
set xtrtol=7
run

* keep the run's cost in counts that do not depend on the machine
rusage traniter tranpoints rejected totiter trantime > counts.txt

* average over ten whole cycles, from the first code's rising edge
meas tran vdda_current avg i(vdda_source) from=45n to=245n
meas tran vddd_current avg i(vddd_source) from=45n to=245n
meas tran iref_volts avg v(iref) from=45n to=245n
meas tran vdda_volts avg v(vdda_source) from=45n to=245n
meas tran vddd_volts avg v(vddd_source) from=45n to=245n
let vdda_mw = -1000 * vdda_current * vdda_volts
let vddd_mw = -1000 * vddd_current * vddd_volts
let iref_mw = 1000 * 10e-6 * iref_volts
let power_mw = vdda_mw + vddd_mw + iref_mw
echo "vdda_mw = $&vdda_mw"
echo "vddd_mw = $&vddd_mw"
echo "power_mw = $&power_mw"
.endc

.include benches/dac_checks.inc
.end
