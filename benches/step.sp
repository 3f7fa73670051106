step
* whole DAC with its decoder steps 0, 1023, then 511 to 512 and back

.model soard_decoder_cosim d_cosim simulation="$ROOT/build/rtl/soard_cosim.so" delay=1n
.include benches/dac_fixture.inc
.include benches/stimulus/step.inc

.options reltol=1e-4
* The largest maximum step that leaves settling and glitch unmoved against 50 ps
* (0.003 ns, 0.008 pV*s) with less than a third of the time points.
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
wrdata step.txt v(outp) v(outn)
.endc

.include benches/dac_checks.inc
.end
