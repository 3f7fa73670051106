step_sequence
* whole DAC with its decoder and SEQ high steps 0, 1023, then 511 to 512

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/dac_fixture.inc
.include benches/stimulus/step_sequence.inc
.include benches/stimulus/latches_code0_dut.inc

.options reltol=1e-4
* The maximum step and the 100 ps time grid are those of benches/step.sp, whose
* settling, glitch and feedthrough they hold close to a 25 ps run.
.tran 10p {tstop} 0 800p

.control
set num_threads=1

* undo the event-driven trtol of 1, which only adds steps to the analog part
set xtrtol=7
run

* keep the run's cost in counts that do not depend on the machine
rusage traniter tranpoints rejected totiter trantime > counts.txt
set wr_singlescale
set wr_vecnames
wrdata step_sequence.txt v(outp) v(outn)
.endc

.include benches/dac_checks.inc
.include benches/stimulus/step_sequence_checks.inc
.end
