* latch_driver
.subckt latch_driver D CLK SW SWB VDDD VSSD VDDDRV VSSDRV

* invert the clock locally
* The wider pfet roughly balances the CKB edges.
XCKN CKB CLK VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCKP CKB CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1

* take D into the master while CLK is high
* minimum devices throughout keep the D and CLK load and the clock power low
XM1N M CLK D VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM1P M CKB D VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM2N MB M VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM2P MB M VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM3P mp MB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM4P M CLK mp VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM4N M CKB mn VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XM3N mn MB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* pass the master to the slave while CLK is low (S high holds D = 1)
XS1N SB CKB MB VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS1P SB CLK MB VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS2N S SB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS2P S SB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS3P sp S VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS4P SB CKB sp VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS4N SB CLK sn VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XS3N sn S VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* output stages on the drivers' own supply pair
* The on switch's gate sits at this ground, so it must carry none of the clock
* inverter's or the latches' edge currents; those stay on VDDD and VSSD.

* drive SW, NOR of S and delayed SWB
* A gate output may rise only after the other output has fallen and the sense delay has
* passed, so both switches conduct through the change. The 0.3 um pull-down gives the
* falling gate a slow tail below 0.3 V and the long pull-ups a slow start, so the
* current is handed over gradually instead of both switches sitting fully on. The
* delayed input drives the rail-side pull-up so that its falling edge does not couple
* into the switch gate. The SW pull-up is longer than the SWB one because with equal
* lengths the change from OUTP to OUTN overlapped 14 ps less at ff, 1.98 V, -40 C.
XA1N SW S VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow tail
XA2N SW SWBD VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds SW low until SWB is down
XA1P ap SWBD VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ fast enable
XA2P SW S ap VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow start, 0.65 um for the OUTP to OUTN overlap under mismatch

* drive SWB, NOR of SB and delayed SW
XB1N SWB SB VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow tail
XB2N SWB SWD VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds SWB low until SW is down
XB1P bp SWD VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ fast enable
XB2P SWB SB bp VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow start, 0.55 um for the OUTN to OUTP overlap under mismatch

* sense SW going low
* The 1 um pfet raises the first threshold, so the other gate starts rising sooner and
* the crossing sits near 0.02 to 0.04 V at tt.
XC1N swi SW VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1P swi SW VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC2N SWD swi VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2P SWD swi VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* sense SWB going low
XD1N swbi SWB VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XD1P swbi SWB VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XD2N SWBD swbi VSSDRV VSSDRV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XD2P SWBD swbi VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends latch_driver
