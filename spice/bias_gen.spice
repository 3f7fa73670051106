* bias_gen
.subckt bias_gen VDDA VSSA IREF VBP VBC

* IREF diode, self-cascoded
* The wide top device holds the drain of the long bottom device at 0.15 to
* 0.23 V in the diode and in both sinks. A plain mirror of any length here
* loses 2 % at VBP = 0.25 V (1.62 V, -40 C), the self-cascode 0.45 %.
XDB ydiode IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XDT IREF IREF ydiode VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1

* VBP sink, 10 uA from the reference stack
XPB ybp IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XPT VBP IREF ybp VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1

* VBC sink, 10 uA
XCB ybc IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XCT VBC IREF ybc VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1

* VBC stack
* The top device is a 3 by 3 array of 0.985/0.35 units in triode, three
* strings of three in series. It splits 1.62 V at -40 C between VBC and the
* array source VSD, with the same margin left to each at sf and ss. A single
* 0.85/0.35 device moved VBC by 9.4 mV rms and left the source VSD below 0.30 V
* on 9 of 20 seeds at ss. The array moves it by 3.4 mV.
* Keep the units short so that they track the 0.15 um cascode, because one
* longer device of the same area drops the cascode VSD at ff and fs.
* The diode is a cascode replica at the array density (1.117 uA/um). Resize
* it with the array's cascodes.
XVT1 xstack1 VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT2 xstack2 VBC xstack1 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT3 xstack VBC xstack2 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT4 xstack4 VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT5 xstack5 VBC xstack4 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT6 xstack VBC xstack5 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT7 xstack7 VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT8 xstack8 VBC xstack7 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVT9 xstack VBC xstack8 VDDA sky130_fd_pr__pfet_01v8 w=0.985 l=0.35 ad=0.28565 as=0.28565 pd=2.55 ps=2.55 nf=1
XVD VBC VBC xstack VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

* decoupling to VDDA
XKP0 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKP1 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC0 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC1 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC2 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC3 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

.ends bias_gen
