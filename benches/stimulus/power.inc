* power stimulus, written by python -m soard.stimulus; do not edit
.param tstop=1.75e-07

* clock and reset through 50 ohm
VCLKSRC clk_source 0 PULSE(0 {vddd} 5e-09 1e-10 1e-10 9.9e-09 2e-08)
RCLK clk_source CLK 50
VRSTSRC rst_source 0 PWL(0 0 3.5e-08 0 3.51e-08 {vddd})
RRST rst_source RST_N 50

* sequence mode low for the whole run, through 50 ohm
VSEQSRC seq_source 0 {0*vddd}
RSEQ seq_source SEQ 50

* code bits through 50 ohm
VCODE9 code_source9 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE9 code_source9 CODE9 50
VCODE8 code_source8 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE8 code_source8 CODE8 50
VCODE7 code_source7 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE7 code_source7 CODE7 50
VCODE6 code_source6 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE6 code_source6 CODE6 50
VCODE5 code_source5 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE5 code_source5 CODE5 50
VCODE4 code_source4 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE4 code_source4 CODE4 50
VCODE3 code_source3 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE3 code_source3 CODE3 50
VCODE2 code_source2 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE2 code_source2 CODE2 50
VCODE1 code_source1 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE1 code_source1 CODE1 50
VCODE0 code_source0 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1e-07 {0*vddd} 1.001e-07 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.4e-07 {0*vddd} 1.401e-07 {1*vddd})
RCODE0 code_source0 CODE0 50
