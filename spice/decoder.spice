* decoder
.subckt decoder CLK RST_N SEQ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17
+ D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ VDDD VSSD

* Sense the inputs
* Both thresholds sit at half of vddd. A band between them would give an unknown
* on a slow edge, which the two-state model drops.
Ainput [ %vd(CLK VSSD) %vd(RST_N VSSD) %vd(SEQ VSSD) %vd(CODE9 VSSD) %vd(CODE8 VSSD)
+ %vd(CODE7 VSSD) %vd(CODE6 VSSD) %vd(CODE5 VSSD) %vd(CODE4 VSSD)
+ %vd(CODE3 VSSD) %vd(CODE2 VSSD) %vd(CODE1 VSSD) %vd(CODE0 VSSD) ]
+ [ clk_d rst_n_d seq_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d ] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* Run the register and decoder
* Vectors are most significant bit first. The input is {clk, rst_n, seq, code[9:0]}
* and the output is d[35:0], which the library gives as out_binary then out_unary.
Adecoder [ clk_d rst_n_d seq_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d ]
+ [ d35_d d34_d d33_d d32_d d31_d d30_d d29_d d28_d d27_d d26_d d25_d d24_d
+ d23_d d22_d d21_d d20_d d19_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d
+ d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ] soard_decoder_cosim

* Drive the outputs
* The high level is the vddd parameter of the deck, referred to VSSD, because a
* bridge level can't follow a node. The kit buffers above restore VDDD.
Aoutput [ d35_d d34_d d33_d d32_d d31_d d30_d d29_d d28_d d27_d d26_d d25_d d24_d
+ d23_d d22_d d21_d d20_d d19_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d
+ d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ]
+ [ %vd(D35 VSSD) %vd(D34 VSSD) %vd(D33 VSSD) %vd(D32 VSSD)
+ %vd(D31 VSSD) %vd(D30 VSSD) %vd(D29 VSSD) %vd(D28 VSSD)
+ %vd(D27 VSSD) %vd(D26 VSSD) %vd(D25 VSSD) %vd(D24 VSSD)
+ %vd(D23 VSSD) %vd(D22 VSSD) %vd(D21 VSSD) %vd(D20 VSSD)
+ %vd(D19 VSSD) %vd(D18 VSSD) %vd(D17 VSSD) %vd(D16 VSSD)
+ %vd(D15 VSSD) %vd(D14 VSSD) %vd(D13 VSSD) %vd(D12 VSSD)
+ %vd(D11 VSSD) %vd(D10 VSSD) %vd(D9 VSSD) %vd(D8 VSSD)
+ %vd(D7 VSSD) %vd(D6 VSSD) %vd(D5 VSSD) %vd(D4 VSSD)
+ %vd(D3 VSSD) %vd(D2 VSSD) %vd(D1 VSSD) %vd(D0 VSSD) ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends decoder
