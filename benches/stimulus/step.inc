* step stimulus, written by python -m soard.stimulus; do not edit
.param tstop=3.15e-07

* clock and reset through 50 ohm
VCLKSRC clk_source 0 PULSE(0 {vddd} 5e-09 1e-10 1e-10 9.9e-09 2e-08)
RCLK clk_source CLK 50
VRSTSRC rst_source 0 PWL(0 0 3.5e-08 0 3.51e-08 {vddd})
RRST rst_source RST_N 50

* sequence mode high from code 10 on, through 50 ohm
VSEQSRC seq_source 0 PWL(0 {0*vddd} 2.4e-07 {0*vddd} 2.401e-07 {1*vddd})
RSEQ seq_source SEQ 50

* code bits through 50 ohm
VCODE9 code_source9 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.2e-07 {1*vddd} 1.201e-07 {0*vddd} 1.6e-07 {0*vddd} 1.601e-07 {1*vddd} 2e-07 {1*vddd} 2.001e-07 {0*vddd} 2.6e-07 {0*vddd} 2.601e-07 {1*vddd} 3e-07 {1*vddd} 3.001e-07 {0*vddd})
RCODE9 code_source9 CODE9 50
VCODE8 code_source8 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE8 code_source8 CODE8 50
VCODE7 code_source7 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE7 code_source7 CODE7 50
VCODE6 code_source6 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE6 code_source6 CODE6 50
VCODE5 code_source5 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE5 code_source5 CODE5 50
VCODE4 code_source4 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE4 code_source4 CODE4 50
VCODE3 code_source3 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE3 code_source3 CODE3 50
VCODE2 code_source2 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE2 code_source2 CODE2 50
VCODE1 code_source1 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE1 code_source1 CODE1 50
VCODE0 code_source0 0 PWL(0 {0*vddd} 6e-08 {0*vddd} 6.01e-08 {1*vddd} 1.6e-07 {1*vddd} 1.601e-07 {0*vddd} 2e-07 {0*vddd} 2.001e-07 {1*vddd} 2.6e-07 {1*vddd} 2.601e-07 {0*vddd} 3e-07 {0*vddd} 3.001e-07 {1*vddd})
RCODE0 code_source0 CODE0 50

* time points over the measured changes, on a node of its own
VGRID grid 0 PWL(0 0 1.05e-07 0 1.051e-07 0 1.052e-07 0 1.053e-07 0 1.054e-07 0 1.055e-07 0 1.056e-07 0 1.057e-07 0 1.058e-07 0 1.059e-07 0 1.06e-07 0 1.061e-07 0 1.062e-07 0 1.063e-07 0 1.064e-07 0 1.065e-07 0 1.066e-07 0 1.067e-07 0 1.068e-07 0 1.069e-07 0 1.07e-07 0 1.15e-07 0 1.151e-07 0 1.152e-07 0 1.153e-07 0 1.154e-07 0 1.155e-07 0 1.156e-07 0 1.157e-07 0 1.158e-07 0 1.159e-07 0 1.16e-07 0 1.161e-07 0 1.162e-07 0 1.163e-07 0 1.164e-07 0 1.165e-07 0 1.166e-07 0 1.167e-07 0 1.168e-07 0 1.169e-07 0 1.17e-07 0 1.25e-07 0 1.251e-07 0 1.252e-07 0 1.253e-07 0 1.254e-07 0 1.255e-07 0 1.256e-07 0 1.257e-07 0 1.258e-07 0 1.259e-07 0 1.26e-07 0 1.261e-07 0 1.262e-07 0 1.263e-07 0 1.264e-07 0 1.265e-07 0 1.266e-07 0 1.267e-07 0 1.268e-07 0 1.269e-07 0 1.27e-07 0 1.75e-07 0 1.751e-07 0 1.752e-07 0 1.753e-07 0 1.754e-07 0 1.755e-07 0 1.756e-07 0 1.757e-07 0 1.758e-07 0 1.759e-07 0 1.76e-07 0 1.761e-07 0 1.762e-07 0 1.763e-07 0 1.764e-07 0 1.765e-07 0 1.766e-07 0 1.767e-07 0 1.768e-07 0 1.769e-07 0 1.77e-07 0 1.771e-07 0 1.772e-07 0 1.773e-07 0 1.774e-07 0 1.775e-07 0 1.776e-07 0 1.777e-07 0 1.778e-07 0 1.779e-07 0 1.78e-07 0 1.781e-07 0 1.782e-07 0 1.783e-07 0 1.784e-07 0 1.785e-07 0 1.786e-07 0 1.787e-07 0 1.788e-07 0 1.789e-07 0 1.79e-07 0 1.791e-07 0 1.792e-07 0 1.793e-07 0 1.794e-07 0 1.795e-07 0 1.796e-07 0 1.797e-07 0 1.798e-07 0 1.799e-07 0 1.8e-07 0 1.85e-07 0 1.851e-07 0 1.852e-07 0 1.853e-07 0 1.854e-07 0 1.855e-07 0 1.856e-07 0 1.857e-07 0 1.858e-07 0 1.859e-07 0 1.86e-07 0 1.861e-07 0 1.862e-07 0 1.863e-07 0 1.864e-07 0 1.865e-07 0 1.866e-07 0 1.867e-07 0 1.868e-07 0 1.869e-07 0 1.87e-07 0 1.95e-07 0 1.951e-07 0 1.952e-07 0 1.953e-07 0 1.954e-07 0 1.955e-07 0 1.956e-07 0 1.957e-07 0 1.958e-07 0 1.959e-07 0 1.96e-07 0 1.961e-07 0 1.962e-07 0 1.963e-07 0 1.964e-07 0 1.965e-07 0 1.966e-07 0 1.967e-07 0 1.968e-07 0 1.969e-07 0 1.97e-07 0 2.05e-07 0 2.051e-07 0 2.052e-07 0 2.053e-07 0 2.054e-07 0 2.055e-07 0 2.056e-07 0 2.057e-07 0 2.058e-07 0 2.059e-07 0 2.06e-07 0 2.061e-07 0 2.062e-07 0 2.063e-07 0 2.064e-07 0 2.065e-07 0 2.066e-07 0 2.067e-07 0 2.068e-07 0 2.069e-07 0 2.07e-07 0 2.15e-07 0 2.151e-07 0 2.152e-07 0 2.153e-07 0 2.154e-07 0 2.155e-07 0 2.156e-07 0 2.157e-07 0 2.158e-07 0 2.159e-07 0 2.16e-07 0 2.161e-07 0 2.162e-07 0 2.163e-07 0 2.164e-07 0 2.165e-07 0 2.166e-07 0 2.167e-07 0 2.168e-07 0 2.169e-07 0 2.17e-07 0 2.171e-07 0 2.172e-07 0 2.173e-07 0 2.174e-07 0 2.175e-07 0 2.176e-07 0 2.177e-07 0 2.178e-07 0 2.179e-07 0 2.18e-07 0 2.181e-07 0 2.182e-07 0 2.183e-07 0 2.184e-07 0 2.185e-07 0 2.186e-07 0 2.187e-07 0 2.188e-07 0 2.189e-07 0 2.19e-07 0 2.191e-07 0 2.192e-07 0 2.193e-07 0 2.194e-07 0 2.195e-07 0 2.196e-07 0 2.197e-07 0 2.198e-07 0 2.199e-07 0 2.2e-07 0 2.75e-07 0 2.751e-07 0 2.752e-07 0 2.753e-07 0 2.754e-07 0 2.755e-07 0 2.756e-07 0 2.757e-07 0 2.758e-07 0 2.759e-07 0 2.76e-07 0 2.761e-07 0 2.762e-07 0 2.763e-07 0 2.764e-07 0 2.765e-07 0 2.766e-07 0 2.767e-07 0 2.768e-07 0 2.769e-07 0 2.77e-07 0 2.771e-07 0 2.772e-07 0 2.773e-07 0 2.774e-07 0 2.775e-07 0 2.776e-07 0 2.777e-07 0 2.778e-07 0 2.779e-07 0 2.78e-07 0 2.781e-07 0 2.782e-07 0 2.783e-07 0 2.784e-07 0 2.785e-07 0 2.786e-07 0 2.787e-07 0 2.788e-07 0 2.789e-07 0 2.79e-07 0 2.791e-07 0 2.792e-07 0 2.793e-07 0 2.794e-07 0 2.795e-07 0 2.796e-07 0 2.797e-07 0 2.798e-07 0 2.799e-07 0 2.8e-07 0 2.85e-07 0 2.851e-07 0 2.852e-07 0 2.853e-07 0 2.854e-07 0 2.855e-07 0 2.856e-07 0 2.857e-07 0 2.858e-07 0 2.859e-07 0 2.86e-07 0 2.861e-07 0 2.862e-07 0 2.863e-07 0 2.864e-07 0 2.865e-07 0 2.866e-07 0 2.867e-07 0 2.868e-07 0 2.869e-07 0 2.87e-07 0 2.95e-07 0 2.951e-07 0 2.952e-07 0 2.953e-07 0 2.954e-07 0 2.955e-07 0 2.956e-07 0 2.957e-07 0 2.958e-07 0 2.959e-07 0 2.96e-07 0 2.961e-07 0 2.962e-07 0 2.963e-07 0 2.964e-07 0 2.965e-07 0 2.966e-07 0 2.967e-07 0 2.968e-07 0 2.969e-07 0 2.97e-07 0 3.05e-07 0 3.051e-07 0 3.052e-07 0 3.053e-07 0 3.054e-07 0 3.055e-07 0 3.056e-07 0 3.057e-07 0 3.058e-07 0 3.059e-07 0 3.06e-07 0 3.061e-07 0 3.062e-07 0 3.063e-07 0 3.064e-07 0 3.065e-07 0 3.066e-07 0 3.067e-07 0 3.068e-07 0 3.069e-07 0 3.07e-07 0)
RGRID grid 0 1k
