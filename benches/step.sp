step
* whole DAC in its package, with its decoder, steps 0, 1023, then 511 to 512 and back,
* then 511 to 512 again with SEQ high

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/package.inc
.include benches/dac_fixture.inc
.include benches/stimulus/step.inc
.include benches/stimulus/latches_code0_dut.inc

* die-side rails, for the bond wires' ringing
.save v(vdda) v(vddd) v(vdddrv)

.options reltol=1e-4
* An 800 ps maximum step, with the 100 ps time grid of the stimulus over the
* measured changes and the clock edges of the held codes, gives every settling,
* glitch and feedthrough figure in the package within 0.0002 ns, 0.001 pV*s and
* 0.003 LSB of a 200 ps step at tt.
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
* read OUTP against die-side VSSA, where the column load returns, and against the bench's ground
let outp_die = v(outp) - v(vssa)
let outp_board = v(outp)
wrdata step.txt outp_die outp_board v(vdda) v(vssa) v(vddd) v(vssd) v(vdddrv) v(vssdrv)
.endc

.include benches/dac_checks.inc
.include benches/stimulus/step_sequence_checks.inc
.end
