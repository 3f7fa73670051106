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

* VBP stiffening stacks
* Fifteen copies of the array's reference stack, each fed by a copy of the VBP sink,
* bring VBP's resistance from 12.8 kOhm to 0.80 kOhm for 150 uA more from VDDA.
* The CS nodes follow the output by a tenth through the switches and push charge into
* VBP through the cascodes; at 12.8 kOhm on 103 pF of gate that bent the coarse ramp
* by 0.27 LSB, at 0.80 kOhm by 0.06 LSB. Keep the copies exact: they carry 15/16 of
* the diode current, so any density difference from the array moves the full scale.
XSINK1B sink1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK1T VBP IREF sink1 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK1S0 stack1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK1S1 stack1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK1S2 stack1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK1C VBP VBC stack1 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK2B sink2 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK2T VBP IREF sink2 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK2S0 stack2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK2S1 stack2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK2S2 stack2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK2C VBP VBC stack2 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK3B sink3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK3T VBP IREF sink3 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK3S0 stack3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK3S1 stack3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK3S2 stack3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK3C VBP VBC stack3 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK4B sink4 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK4T VBP IREF sink4 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK4S0 stack4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK4S1 stack4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK4S2 stack4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK4C VBP VBC stack4 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK5B sink5 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK5T VBP IREF sink5 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK5S0 stack5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK5S1 stack5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK5S2 stack5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK5C VBP VBC stack5 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK6B sink6 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK6T VBP IREF sink6 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK6S0 stack6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK6S1 stack6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK6S2 stack6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK6C VBP VBC stack6 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK7B sink7 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK7T VBP IREF sink7 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK7S0 stack7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK7S1 stack7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK7S2 stack7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK7C VBP VBC stack7 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK8B sink8 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK8T VBP IREF sink8 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK8S0 stack8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK8S1 stack8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK8S2 stack8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK8C VBP VBC stack8 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK9B sink9 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK9T VBP IREF sink9 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK9S0 stack9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK9S1 stack9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK9S2 stack9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK9C VBP VBC stack9 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK10B sink10 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK10T VBP IREF sink10 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK10S0 stack10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK10S1 stack10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK10S2 stack10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK10C VBP VBC stack10 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK11B sink11 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK11T VBP IREF sink11 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK11S0 stack11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK11S1 stack11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK11S2 stack11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK11C VBP VBC stack11 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK12B sink12 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK12T VBP IREF sink12 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK12S0 stack12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK12S1 stack12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK12S2 stack12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK12C VBP VBC stack12 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK13B sink13 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK13T VBP IREF sink13 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK13S0 stack13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK13S1 stack13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK13S2 stack13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK13C VBP VBC stack13 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK14B sink14 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK14T VBP IREF sink14 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK14S0 stack14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK14S1 stack14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK14S2 stack14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK14C VBP VBC stack14 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1

XSINK15B sink15 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XSINK15T VBP IREF sink15 VSSA sky130_fd_pr__nfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nf=1
XSTACK15S0 stack15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK15S1 stack15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK15S2 stack15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=10.76 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XSTACK15C VBP VBC stack15 VDDA sky130_fd_pr__pfet_01v8 w=8.95 l=0.15 ad=2.5955 as=2.5955 pd=18.48 ps=18.48 nf=1
* decoupling to VDDA
XKP0 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKP1 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC0 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC1 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC2 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XKC3 VDDA VBC VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

.ends bias_gen
