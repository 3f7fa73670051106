* cs_array
.subckt cs_array VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11
+ CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23
+ CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35

* Floor plan: 16 columns by 17 rows of element slots inside a ring of 70
* dummies. The 255 full elements take one slot each, the 1 and 2 LSB sources
* two each, the reference stack four, and 9 spare slots hold dummies.
* Element: 12/6 pfet at 4 LSB (3.91 uA) sits at Vov 0.2 V with W*L = 72 um2,
* so sigma(I)/I is 0.63 % at -40 C. Cascodes carry 3.5 um per element
* (1.117 uA/um). At 2 um the unary cascode's VSG left VBC and the source VSD
* no room together at sf, 1.62 V and -40 C.

* unary cells, 8 elements each
XS0_0 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_1 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_2 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_3 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_4 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_5 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_6 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS0_7 n0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC0 CS0 VBC n0 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS1_0 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_1 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_2 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_3 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_4 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_5 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_6 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS1_7 n1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC1 CS1 VBC n1 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS2_0 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_1 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_2 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_3 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_4 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_5 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_6 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS2_7 n2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC2 CS2 VBC n2 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS3_0 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_1 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_2 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_3 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_4 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_5 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_6 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS3_7 n3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC3 CS3 VBC n3 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS4_0 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_1 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_2 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_3 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_4 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_5 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_6 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS4_7 n4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC4 CS4 VBC n4 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS5_0 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_1 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_2 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_3 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_4 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_5 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_6 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS5_7 n5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC5 CS5 VBC n5 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS6_0 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_1 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_2 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_3 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_4 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_5 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_6 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS6_7 n6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC6 CS6 VBC n6 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS7_0 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_1 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_2 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_3 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_4 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_5 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_6 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS7_7 n7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC7 CS7 VBC n7 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS8_0 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_1 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_2 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_3 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_4 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_5 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_6 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS8_7 n8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC8 CS8 VBC n8 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS9_0 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_1 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_2 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_3 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_4 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_5 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_6 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS9_7 n9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC9 CS9 VBC n9 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS10_0 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_1 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_2 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_3 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_4 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_5 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_6 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS10_7 n10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC10 CS10 VBC n10 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS11_0 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_1 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_2 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_3 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_4 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_5 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_6 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS11_7 n11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC11 CS11 VBC n11 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS12_0 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_1 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_2 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_3 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_4 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_5 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_6 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS12_7 n12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC12 CS12 VBC n12 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS13_0 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_1 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_2 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_3 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_4 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_5 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_6 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS13_7 n13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC13 CS13 VBC n13 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS14_0 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_1 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_2 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_3 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_4 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_5 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_6 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS14_7 n14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC14 CS14 VBC n14 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS15_0 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_1 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_2 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_3 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_4 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_5 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_6 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS15_7 n15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC15 CS15 VBC n15 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS16_0 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_1 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_2 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_3 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_4 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_5 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_6 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS16_7 n16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC16 CS16 VBC n16 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS17_0 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_1 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_2 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_3 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_4 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_5 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_6 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS17_7 n17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC17 CS17 VBC n17 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS18_0 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_1 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_2 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_3 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_4 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_5 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_6 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS18_7 n18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC18 CS18 VBC n18 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS19_0 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_1 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_2 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_3 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_4 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_5 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_6 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS19_7 n19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC19 CS19 VBC n19 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS20_0 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_1 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_2 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_3 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_4 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_5 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_6 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS20_7 n20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC20 CS20 VBC n20 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS21_0 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_1 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_2 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_3 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_4 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_5 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_6 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS21_7 n21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC21 CS21 VBC n21 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS22_0 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_1 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_2 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_3 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_4 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_5 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_6 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS22_7 n22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC22 CS22 VBC n22 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS23_0 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_1 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_2 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_3 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_4 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_5 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_6 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS23_7 n23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC23 CS23 VBC n23 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS24_0 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_1 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_2 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_3 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_4 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_5 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_6 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS24_7 n24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC24 CS24 VBC n24 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS25_0 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_1 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_2 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_3 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_4 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_5 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_6 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS25_7 n25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC25 CS25 VBC n25 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS26_0 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_1 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_2 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_3 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_4 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_5 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_6 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS26_7 n26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC26 CS26 VBC n26 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS27_0 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_1 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_2 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_3 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_4 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_5 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_6 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS27_7 n27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC27 CS27 VBC n27 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS28_0 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_1 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_2 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_3 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_4 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_5 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_6 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS28_7 n28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC28 CS28 VBC n28 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS29_0 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_1 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_2 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_3 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_4 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_5 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_6 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS29_7 n29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC29 CS29 VBC n29 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

XS30_0 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_1 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_2 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_3 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_4 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_5 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_6 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS30_7 n30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC30 CS30 VBC n30 VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

* binary cells
* Scale the 1 and 2 LSB sources in length, because width-scaled sources of
* 3 and 6 um run 7 to 22 % and 2 to 6 % above their weight at L = 6 um.
XS31_0 n31 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XC31 CS31 VBC n31 VDDA sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.25375 as=0.25375 pd=2.33 ps=2.33 nf=1
XS32_0 n32 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC32 CS32 VBC n32 VDDA sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nf=1
XS33_0 n33 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC33 CS33 VBC n33 VDDA sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1
XS34_0 n34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS34_1 n34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC34 CS34 VBC n34 VDDA sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
XS35_0 n35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS35_1 n35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS35_2 n35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XS35_3 n35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XC35 CS35 VBC n35 VDDA sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1

* reference stack, diode for the whole array
* 10 uA is 2.5575 elements: two elements plus a 12 um source lengthened to
* 10.76 um for the 0.5575. A single 30.69 um source runs 1 to 3 % below
* the element density.
XSR0 nref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSR1 nref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSR2 nref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XCR VBP VBC nref VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

* dummy elements
XD0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD5 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD6 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD7 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD8 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD10 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD11 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD12 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD13 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD14 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD15 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD16 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD17 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD18 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD19 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD20 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD21 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD22 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD23 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD24 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD25 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD26 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD27 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD28 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD29 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD30 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD31 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD32 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD33 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD34 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD35 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD36 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD37 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD38 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD39 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD40 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD41 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD42 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD43 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD44 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD45 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD46 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD47 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD48 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD49 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD50 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD51 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD52 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD53 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD54 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD55 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD56 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD57 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD58 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD59 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD60 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD61 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD62 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD63 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD64 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD65 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD66 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD67 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD68 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD69 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD70 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD71 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD72 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD73 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD74 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD75 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD76 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD77 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XD78 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

.ends cs_array
