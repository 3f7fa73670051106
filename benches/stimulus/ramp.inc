* ramp stimulus, written by python -m soard.stimulus; do not edit
.param tstop=1.335e-06

* clock and reset through 50 ohm
VCLKSRC clk_source 0 PULSE(0 {vddd} 5e-09 1e-10 1e-10 9.9e-09 2e-08)
RCLK clk_source CLK 50
VRSTSRC rst_source 0 PWL(0 0 3.5e-08 0 3.51e-08 {vddd})
RRST rst_source RST_N 50

* sequence mode low for the whole run, through 50 ohm
VSEQSRC seq_source 0 {0*vddd}
RSEQ seq_source SEQ 50

* code bits through 50 ohm
VCODE9 code_source9 0 PWL(0 {0*vddd} 6.8e-07 {0*vddd} 6.801e-07 {1*vddd})
RCODE9 code_source9 CODE9 50
VCODE8 code_source8 0 PWL(0 {0*vddd} 3.6e-07 {0*vddd} 3.601e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 1e-06 {0*vddd} 1.0001e-06 {1*vddd})
RCODE8 code_source8 CODE8 50
VCODE7 code_source7 0 PWL(0 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 3.6e-07 {1*vddd} 3.601e-07 {0*vddd} 5.2e-07 {0*vddd} 5.201e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 8.4e-07 {0*vddd} 8.401e-07 {1*vddd} 1e-06 {1*vddd} 1.0001e-06 {0*vddd} 1.16e-06 {0*vddd} 1.1601e-06 {1*vddd})
RCODE7 code_source7 CODE7 50
VCODE6 code_source6 0 PWL(0 {0*vddd} 1.2e-07 {0*vddd} 1.201e-07 {1*vddd} 2e-07 {1*vddd} 2.001e-07 {0*vddd} 2.8e-07 {0*vddd} 2.801e-07 {1*vddd} 3.6e-07 {1*vddd} 3.601e-07 {0*vddd} 4.4e-07 {0*vddd} 4.401e-07 {1*vddd} 5.2e-07 {1*vddd} 5.201e-07 {0*vddd} 6e-07 {0*vddd} 6.001e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 7.6e-07 {0*vddd} 7.601e-07 {1*vddd} 8.4e-07 {1*vddd} 8.401e-07 {0*vddd} 9.2e-07 {0*vddd} 9.201e-07 {1*vddd} 1e-06 {1*vddd} 1.0001e-06 {0*vddd} 1.08e-06 {0*vddd} 1.0801e-06 {1*vddd} 1.16e-06 {1*vddd} 1.1601e-06 {0*vddd} 1.24e-06 {0*vddd} 1.2401e-06 {1*vddd})
RCODE6 code_source6 CODE6 50
VCODE5 code_source5 0 PWL(0 {0*vddd} 8e-08 {0*vddd} 8.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd} 2e-07 {1*vddd} 2.001e-07 {0*vddd} 2.4e-07 {0*vddd} 2.401e-07 {1*vddd} 2.8e-07 {1*vddd} 2.801e-07 {0*vddd} 3.2e-07 {0*vddd} 3.201e-07 {1*vddd} 3.6e-07 {1*vddd} 3.601e-07 {0*vddd} 4e-07 {0*vddd} 4.001e-07 {1*vddd} 4.4e-07 {1*vddd} 4.401e-07 {0*vddd} 4.8e-07 {0*vddd} 4.801e-07 {1*vddd} 5.2e-07 {1*vddd} 5.201e-07 {0*vddd} 5.6e-07 {0*vddd} 5.601e-07 {1*vddd} 6e-07 {1*vddd} 6.001e-07 {0*vddd} 6.4e-07 {0*vddd} 6.401e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 7.2e-07 {0*vddd} 7.201e-07 {1*vddd} 7.6e-07 {1*vddd} 7.601e-07 {0*vddd} 8e-07 {0*vddd} 8.001e-07 {1*vddd} 8.4e-07 {1*vddd} 8.401e-07 {0*vddd} 8.8e-07 {0*vddd} 8.801e-07 {1*vddd} 9.2e-07 {1*vddd} 9.201e-07 {0*vddd} 9.6e-07 {0*vddd} 9.601e-07 {1*vddd} 1e-06 {1*vddd} 1.0001e-06 {0*vddd} 1.04e-06 {0*vddd} 1.0401e-06 {1*vddd} 1.08e-06 {1*vddd} 1.0801e-06 {0*vddd} 1.12e-06 {0*vddd} 1.1201e-06 {1*vddd} 1.16e-06 {1*vddd} 1.1601e-06 {0*vddd} 1.2e-06 {0*vddd} 1.2001e-06 {1*vddd} 1.24e-06 {1*vddd} 1.2401e-06 {0*vddd} 1.28e-06 {0*vddd} 1.2801e-06 {1*vddd})
RCODE5 code_source5 CODE5 50
VCODE4 code_source4 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 1.8e-07 {0*vddd} 1.801e-07 {1*vddd} 2e-07 {1*vddd} 2.001e-07 {0*vddd} 2.2e-07 {0*vddd} 2.201e-07 {1*vddd} 2.4e-07 {1*vddd} 2.401e-07 {0*vddd} 2.6e-07 {0*vddd} 2.601e-07 {1*vddd} 2.8e-07 {1*vddd} 2.801e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd} 3.2e-07 {1*vddd} 3.201e-07 {0*vddd} 3.4e-07 {0*vddd} 3.401e-07 {1*vddd} 3.6e-07 {1*vddd} 3.601e-07 {0*vddd} 3.8e-07 {0*vddd} 3.801e-07 {1*vddd} 4e-07 {1*vddd} 4.001e-07 {0*vddd} 4.2e-07 {0*vddd} 4.201e-07 {1*vddd} 4.4e-07 {1*vddd} 4.401e-07 {0*vddd} 4.6e-07 {0*vddd} 4.601e-07 {1*vddd} 4.8e-07 {1*vddd} 4.801e-07 {0*vddd} 5e-07 {0*vddd} 5.001e-07 {1*vddd} 5.2e-07 {1*vddd} 5.201e-07 {0*vddd} 5.4e-07 {0*vddd} 5.401e-07 {1*vddd} 5.6e-07 {1*vddd} 5.601e-07 {0*vddd} 5.8e-07 {0*vddd} 5.801e-07 {1*vddd} 6e-07 {1*vddd} 6.001e-07 {0*vddd} 6.2e-07 {0*vddd} 6.201e-07 {1*vddd} 6.4e-07 {1*vddd} 6.401e-07 {0*vddd} 6.6e-07 {0*vddd} 6.601e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 7e-07 {0*vddd} 7.001e-07 {1*vddd} 7.2e-07 {1*vddd} 7.201e-07 {0*vddd} 7.4e-07 {0*vddd} 7.401e-07 {1*vddd} 7.6e-07 {1*vddd} 7.601e-07 {0*vddd} 7.8e-07 {0*vddd} 7.801e-07 {1*vddd} 8e-07 {1*vddd} 8.001e-07 {0*vddd} 8.2e-07 {0*vddd} 8.201e-07 {1*vddd} 8.4e-07 {1*vddd} 8.401e-07 {0*vddd} 8.6e-07 {0*vddd} 8.601e-07 {1*vddd} 8.8e-07 {1*vddd} 8.801e-07 {0*vddd} 9e-07 {0*vddd} 9.001e-07 {1*vddd} 9.2e-07 {1*vddd} 9.201e-07 {0*vddd} 9.4e-07 {0*vddd} 9.401e-07 {1*vddd} 9.6e-07 {1*vddd} 9.601e-07 {0*vddd} 9.8e-07 {0*vddd} 9.801e-07 {1*vddd} 1e-06 {1*vddd} 1.0001e-06 {0*vddd} 1.02e-06 {0*vddd} 1.0201e-06 {1*vddd} 1.04e-06 {1*vddd} 1.0401e-06 {0*vddd} 1.06e-06 {0*vddd} 1.0601e-06 {1*vddd} 1.08e-06 {1*vddd} 1.0801e-06 {0*vddd} 1.1e-06 {0*vddd} 1.1001e-06 {1*vddd} 1.12e-06 {1*vddd} 1.1201e-06 {0*vddd} 1.14e-06 {0*vddd} 1.1401e-06 {1*vddd} 1.16e-06 {1*vddd} 1.1601e-06 {0*vddd} 1.18e-06 {0*vddd} 1.1801e-06 {1*vddd} 1.2e-06 {1*vddd} 1.2001e-06 {0*vddd} 1.22e-06 {0*vddd} 1.2201e-06 {1*vddd} 1.24e-06 {1*vddd} 1.2401e-06 {0*vddd} 1.26e-06 {0*vddd} 1.2601e-06 {1*vddd} 1.28e-06 {1*vddd} 1.2801e-06 {0*vddd} 1.3e-06 {0*vddd} 1.3001e-06 {1*vddd})
RCODE4 code_source4 CODE4 50
VCODE3 code_source3 0 PWL(0 {0*vddd} 6.8e-07 {0*vddd} 6.801e-07 {1*vddd})
RCODE3 code_source3 CODE3 50
VCODE2 code_source2 0 PWL(0 {0*vddd} 3.4e-07 {0*vddd} 3.401e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 1.02e-06 {0*vddd} 1.0201e-06 {1*vddd})
RCODE2 code_source2 CODE2 50
VCODE1 code_source1 0 PWL(0 {0*vddd} 1.8e-07 {0*vddd} 1.801e-07 {1*vddd} 3.4e-07 {1*vddd} 3.401e-07 {0*vddd} 5.2e-07 {0*vddd} 5.201e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 8.4e-07 {0*vddd} 8.401e-07 {1*vddd} 1.02e-06 {1*vddd} 1.0201e-06 {0*vddd} 1.18e-06 {0*vddd} 1.1801e-06 {1*vddd})
RCODE1 code_source1 CODE1 50
VCODE0 code_source0 0 PWL(0 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.8e-07 {1*vddd} 1.801e-07 {0*vddd} 2.6e-07 {0*vddd} 2.601e-07 {1*vddd} 3.4e-07 {1*vddd} 3.401e-07 {0*vddd} 4.2e-07 {0*vddd} 4.201e-07 {1*vddd} 5.2e-07 {1*vddd} 5.201e-07 {0*vddd} 6e-07 {0*vddd} 6.001e-07 {1*vddd} 6.8e-07 {1*vddd} 6.801e-07 {0*vddd} 7.6e-07 {0*vddd} 7.601e-07 {1*vddd} 8.4e-07 {1*vddd} 8.401e-07 {0*vddd} 9.4e-07 {0*vddd} 9.401e-07 {1*vddd} 1.02e-06 {1*vddd} 1.0201e-06 {0*vddd} 1.1e-06 {0*vddd} 1.1001e-06 {1*vddd} 1.18e-06 {1*vddd} 1.1801e-06 {0*vddd} 1.26e-06 {0*vddd} 1.2601e-06 {1*vddd})
RCODE0 code_source0 CODE0 50
