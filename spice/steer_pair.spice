* steer_pair
.subckt steer_pair CS SW SWB OUTP OUTN VDDA

* switches
* W = 8 um holds VCS at 0.87 V (0.91 V at sf) for 31.28 uA with OUTP at 0.55 V, 1.62 V
* and -40 C. Wider pairs lower VCS further but take more gate charge, and in the both-on
* part of a change the switch on the higher output then gets a smaller share.
XP OUTP SW CS VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XN OUTN SWB CS VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* CS reservoir
* About 77 fF of MIM holds the CS node while both switches conduct through a change;
* without it the node sagged 42 mV at ss, 1.62 V and -40 C, where the overlap is longest.
XCS CS VDDA sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends steer_pair
