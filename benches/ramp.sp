ramp
* whole DAC with its decoder plays the 64-code coarse ramp at 50 MS/s

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/dac_fixture.inc
.include benches/stimulus/ramp.inc

.options reltol=1e-4
.tran 20p {tstop} 0 100p

.control
set num_threads=1

* undo the event-driven trtol of 1, which only adds steps to the analog part
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(outp) v(outn)
.endc

.include benches/dac_checks.inc
.end
