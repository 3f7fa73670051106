ramp_sequence
* whole DAC with its decoder and SEQ high plays the 64-code coarse ramp at 50 MS/s

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/supplies.inc
.include benches/dac_fixture.inc
.include benches/stimulus/ramp_sequence.inc
.include benches/stimulus/latches_code0_dut.inc

.options reltol=1e-4
* A longer maximum step than 1 ns saves few points, since most sit at the edges.
* The INL moves 0.0003 LSB against 100 ps.
.tran 20p {tstop} 0 1n

.control
set num_threads=1

* undo the event-driven trtol of 1, which only adds steps to the analog part
set xtrtol=7
run

* keep the run's cost in counts that do not depend on the machine
rusage traniter tranpoints rejected totiter trantime > counts.txt
set wr_singlescale
set wr_vecnames
* read OUTP against die-side VSSA, where the column load returns
let outp_die = v(outp) - v(vssa)
wrdata ramp.txt outp_die v(xdut.vbp)
.endc

.include benches/dac_checks.inc
.end
