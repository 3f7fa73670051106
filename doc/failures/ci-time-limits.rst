Whole-DAC time limits on a slower machine
=========================================

The first working DAC gave its whole-DAC benches time limits of about three times their runs on the machine that built them (step 10 minutes, ramp 25 minutes). A clean clone's CI on another 8-core machine of the same kind ran the step bench about 12 minutes at every corner and the ramp over 25 minutes, so settling, glitch, ramp_typical and ramp_corners had no value and the verdict was SIGNOFF FAIL after 35 minutes. Alone on that machine the step deck took 10.7 minutes. Wall time on machines of one kind varies about three times, and six whole-DAC runs at once slow each one further.

The cost is now counted in what does not change with the machine. Each whole-DAC deck writes ngspice's time points and iterations, and the maximum steps were set by the study in Run cost of the whole-DAC benches (step 50 ps to 800 ps with a time grid over the measured changes, ramp and power 100 ps to 1 ns). The limits are 90 minutes for the ramp and 30 for the step and the power, at least six times the slowest run measured here (the ramp took up to 14 minutes with eight runs sharing 8 cores), and `signoff run -j` follows the machine's cores, at most six, so a 2-core machine never runs six whole-DAC decks at once.
