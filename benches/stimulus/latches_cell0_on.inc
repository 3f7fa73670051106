* latches_cell0_on latch states, written by python -m soard.nodesets; do not edit
.nodeset v(vbp)={vdd-1.3} v(vbc)={vdd-1.35}
.nodeset v(xld0.m)={1*vddd}
.nodeset v(xld0.mb)={0*vddd}
.nodeset v(xld0.s)={1*vddd}
.nodeset v(xld0.sb)={0*vddd}
.nodeset v(sw0)={0*vddd}
.nodeset v(swb0)={1*vddd}
.nodeset v(cs0)=0.8
.nodeset v(cs1)=0.8
.nodeset v(cs2)=0.8
.nodeset v(cs3)=0.8
.nodeset v(cs4)=0.8
.nodeset v(cs5)=0.8
.nodeset v(cs6)=0.8
.nodeset v(cs7)=0.8
.nodeset v(cs8)=0.8
.nodeset v(cs9)=0.8
.nodeset v(cs10)=0.8
.nodeset v(cs11)=0.8
.nodeset v(cs12)=0.8
.nodeset v(cs13)=0.8
.nodeset v(cs14)=0.8
.nodeset v(cs15)=0.8
.nodeset v(cs16)=0.8
.nodeset v(cs17)=0.8
.nodeset v(cs18)=0.8
.nodeset v(cs19)=0.8
.nodeset v(cs20)=0.8
.nodeset v(cs21)=0.8
.nodeset v(cs22)=0.8
.nodeset v(cs23)=0.8
.nodeset v(cs24)=0.8
.nodeset v(cs25)=0.8
.nodeset v(cs26)=0.8
.nodeset v(cs27)=0.8
.nodeset v(cs28)=0.8
.nodeset v(cs29)=0.8
.nodeset v(cs30)=0.8
.nodeset v(cs31)=0.8
.nodeset v(cs32)=0.8
.nodeset v(cs33)=0.8
.nodeset v(cs34)=0.8
.nodeset v(cs35)=0.8
.nodeset v(outn)=0.5
