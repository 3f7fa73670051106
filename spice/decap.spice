* decap
.subckt decap VDDA VDDD VSSD VDDDRV VSSDRV

* Each bank is a MIM capacitor with a poly resistor in series. The kit's MIM model has
* no loss of its own, so the resistor is the only damping of the bank against the bond
* wires of its two pins, a 2 nH loop. It is 2 sqrt(L/C), which damps that loop
* critically, so each wire's ringing is gone within a few nanoseconds of a clock edge.
* Half that left the die's common mode ringing against the bench's ground, 0.34 LSB at
* OUTP at tt against 0.25.
* MIM is 2.0 fF/um2 and 0.19 fF/um of edge at typical, res_generic_po 48.2 ohm/sq.
* The five banks hold 39,700 um2 of MIM.

* digital pair
* The clock tree and the 36 latch clock inverters take their edge charge from here.
XCD cd VSSD sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 29.9 pF
XRD VDDD cd sky130_fd_pr__res_generic_po w=3 l=1 $ 16.4 ohm

* digital pair's midpoint to the analog supply
* The latch outputs follow VDDD and VSSD through each clock edge and couple into the
* drivers' inputs. Two equal banks return that charge on chip, while the pair's own
* bounce, equal and opposite on VDDD and VSSD, cancels at VDDA. A bank on VSSD alone
* passed that bounce to the drivers' pair.
XCDA cda VDDA sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10.0 pF
XRDA VDDD cda sky130_fd_pr__res_generic_po w=1.75 l=1 $ 28.5 ohm
XCSA csa VDDA sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10.0 pF
XRSA VSSD csa sky130_fd_pr__res_generic_po w=1.75 l=1 $ 28.5 ohm

* drivers' ground to the analog supply
* The on switches' gates sit at VSSDRV and their CS nodes hang on VDDA through the CS
* capacitors, so VSSDRV must follow VDDA rather than its own wire. A bank to VSSA
* instead sent the drivers' charge through VSSA's wire, against which the output is read.
XCGA cga VDDA sky130_fd_pr__cap_mim_m3_1 w=99.5 l=99.5 $ 19.9 pF
XRGA VSSDRV cga sky130_fd_pr__res_generic_po w=2.45 l=1 $ 20.1 ohm

* drivers' pair
XCG cg VSSDRV sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10.0 pF
XRG VDDDRV cg sky130_fd_pr__res_generic_po w=1.75 l=1 $ 28.5 ohm

.ends decap
