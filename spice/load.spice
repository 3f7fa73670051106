* load
.subckt load OUTP OUTN VSSA
XRP OUTP VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=7.53
XRN OUTN VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=7.53
.ends load
