* step stimulus, written by python -m soard.stimulus; do not edit
.param tstop=2.15e-07

* clock and reset through 50 ohm
VCLKSRC clk_source 0 PULSE(0 {vddd} 5e-09 1e-10 1e-10 9.9e-09 2e-08)
RCLK clk_source CLK 50
VRSTSRC rst_source 0 PWL(0 0 3.5e-08 0 3.51e-08 {vddd})
RRST rst_source RST_N 50

* code bits through 50 ohm
VCODE9 code_source9 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 8e-08 {1*vddd} 8.01e-08 {0*vddd} 1.2e-07 {0*vddd} 1.201e-07 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd})
RCODE9 code_source9 CODE9 50
VCODE8 code_source8 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE8 code_source8 CODE8 50
VCODE7 code_source7 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE7 code_source7 CODE7 50
VCODE6 code_source6 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE6 code_source6 CODE6 50
VCODE5 code_source5 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE5 code_source5 CODE5 50
VCODE4 code_source4 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE4 code_source4 CODE4 50
VCODE3 code_source3 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE3 code_source3 CODE3 50
VCODE2 code_source2 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE2 code_source2 CODE2 50
VCODE1 code_source1 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE1 code_source1 CODE1 50
VCODE0 code_source0 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd})
RCODE0 code_source0 CODE0 50

* time points over the measured changes, on a node of its own
VGRID grid 0 PWL(0 0 1.35e-07 0 1.351e-07 0 1.352e-07 0 1.353e-07 0 1.354e-07 0 1.355e-07 0 1.356e-07 0 1.357e-07 0 1.358e-07 0 1.359e-07 0 1.36e-07 0 1.361e-07 0 1.362e-07 0 1.363e-07 0 1.364e-07 0 1.365e-07 0 1.366e-07 0 1.367e-07 0 1.368e-07 0 1.369e-07 0 1.37e-07 0 1.371e-07 0 1.372e-07 0 1.373e-07 0 1.374e-07 0 1.375e-07 0 1.376e-07 0 1.377e-07 0 1.378e-07 0 1.379e-07 0 1.38e-07 0 1.381e-07 0 1.382e-07 0 1.383e-07 0 1.384e-07 0 1.385e-07 0 1.386e-07 0 1.387e-07 0 1.388e-07 0 1.389e-07 0 1.39e-07 0 1.391e-07 0 1.392e-07 0 1.393e-07 0 1.394e-07 0 1.395e-07 0 1.396e-07 0 1.397e-07 0 1.398e-07 0 1.399e-07 0 1.4e-07 0 1.75e-07 0 1.751e-07 0 1.752e-07 0 1.753e-07 0 1.754e-07 0 1.755e-07 0 1.756e-07 0 1.757e-07 0 1.758e-07 0 1.759e-07 0 1.76e-07 0 1.761e-07 0 1.762e-07 0 1.763e-07 0 1.764e-07 0 1.765e-07 0 1.766e-07 0 1.767e-07 0 1.768e-07 0 1.769e-07 0 1.77e-07 0 1.771e-07 0 1.772e-07 0 1.773e-07 0 1.774e-07 0 1.775e-07 0 1.776e-07 0 1.777e-07 0 1.778e-07 0 1.779e-07 0 1.78e-07 0 1.781e-07 0 1.782e-07 0 1.783e-07 0 1.784e-07 0 1.785e-07 0 1.786e-07 0 1.787e-07 0 1.788e-07 0 1.789e-07 0 1.79e-07 0 1.791e-07 0 1.792e-07 0 1.793e-07 0 1.794e-07 0 1.795e-07 0 1.796e-07 0 1.797e-07 0 1.798e-07 0 1.799e-07 0 1.8e-07 0)
RGRID grid 0 1k
