* whole-DAC fixture shared by the transient benches
* A deck includes its supplies first, benches/supplies.inc or benches/package.inc.
.include spice/soard.spice
.include spice/decoder.spice

* reference current with its source impedance
IREF_SOURCE 0 IREF 10u
RIREF IREF 0 10meg
CIREF IREF 0 1p

XDUT VDDA VSSA VDDD VSSD VDDDRV VSSDRV IREF CLK RST_N SEQ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUTP OUTN soard

* 2 pF column load on chip, kit MIM capacitor to die-side VSSA
XCOLUMN OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* saved vectors: output, bias, switch gates, supplies and grounds
.save v(outp) v(outn) v(xdut.vbp) i(vdda_source) i(vddd_source) i(vdddrv_source) v(iref)
+ v(vdda_source) v(vddd_source) v(vdddrv_source) v(vssa) v(vssd) v(vssdrv)
+ v(xdut.sw0) v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4) v(xdut.sw5) v(xdut.sw6) v(xdut.sw7) v(xdut.sw8)
+ v(xdut.sw9) v(xdut.sw10) v(xdut.sw11) v(xdut.sw12) v(xdut.sw13) v(xdut.sw14) v(xdut.sw15) v(xdut.sw16)
+ v(xdut.sw17) v(xdut.sw18) v(xdut.sw19) v(xdut.sw20) v(xdut.sw21) v(xdut.sw22) v(xdut.sw23) v(xdut.sw24)
+ v(xdut.sw25) v(xdut.sw26) v(xdut.sw27) v(xdut.sw28) v(xdut.sw29) v(xdut.sw30) v(xdut.sw31) v(xdut.sw32)
+ v(xdut.sw33) v(xdut.sw34) v(xdut.sw35) v(xdut.swb0) v(xdut.swb1) v(xdut.swb2) v(xdut.swb3) v(xdut.swb4)
+ v(xdut.swb5) v(xdut.swb6) v(xdut.swb7) v(xdut.swb8) v(xdut.swb9) v(xdut.swb10) v(xdut.swb11) v(xdut.swb12)
+ v(xdut.swb13) v(xdut.swb14) v(xdut.swb15) v(xdut.swb16) v(xdut.swb17) v(xdut.swb18) v(xdut.swb19)
+ v(xdut.swb20) v(xdut.swb21) v(xdut.swb22) v(xdut.swb23) v(xdut.swb24) v(xdut.swb25) v(xdut.swb26)
+ v(xdut.swb27) v(xdut.swb28) v(xdut.swb29) v(xdut.swb30) v(xdut.swb31) v(xdut.swb32) v(xdut.swb33)
+ v(xdut.swb34) v(xdut.swb35)

* let the operating point converge on the latch nodesets before any gmin stepping
.options itl1=1000
