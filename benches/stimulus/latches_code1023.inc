* latches_code1023 latch states, written by python -m soard.nodesets; do not edit
.nodeset v(vbp)={vdd-1.3} v(vbc)={vdd-1.35}
.nodeset v(xld0.m)={1*vddd}
.nodeset v(xld0.mb)={0*vddd}
.nodeset v(xld0.s)={1*vddd}
.nodeset v(xld0.sb)={0*vddd}
.nodeset v(sw0)={0*vddd}
.nodeset v(swb0)={1*vddd}
.nodeset v(xld1.m)={1*vddd}
.nodeset v(xld1.mb)={0*vddd}
.nodeset v(xld1.s)={1*vddd}
.nodeset v(xld1.sb)={0*vddd}
.nodeset v(sw1)={0*vddd}
.nodeset v(swb1)={1*vddd}
.nodeset v(xld2.m)={1*vddd}
.nodeset v(xld2.mb)={0*vddd}
.nodeset v(xld2.s)={1*vddd}
.nodeset v(xld2.sb)={0*vddd}
.nodeset v(sw2)={0*vddd}
.nodeset v(swb2)={1*vddd}
.nodeset v(xld3.m)={1*vddd}
.nodeset v(xld3.mb)={0*vddd}
.nodeset v(xld3.s)={1*vddd}
.nodeset v(xld3.sb)={0*vddd}
.nodeset v(sw3)={0*vddd}
.nodeset v(swb3)={1*vddd}
.nodeset v(xld4.m)={1*vddd}
.nodeset v(xld4.mb)={0*vddd}
.nodeset v(xld4.s)={1*vddd}
.nodeset v(xld4.sb)={0*vddd}
.nodeset v(sw4)={0*vddd}
.nodeset v(swb4)={1*vddd}
.nodeset v(xld5.m)={1*vddd}
.nodeset v(xld5.mb)={0*vddd}
.nodeset v(xld5.s)={1*vddd}
.nodeset v(xld5.sb)={0*vddd}
.nodeset v(sw5)={0*vddd}
.nodeset v(swb5)={1*vddd}
.nodeset v(xld6.m)={1*vddd}
.nodeset v(xld6.mb)={0*vddd}
.nodeset v(xld6.s)={1*vddd}
.nodeset v(xld6.sb)={0*vddd}
.nodeset v(sw6)={0*vddd}
.nodeset v(swb6)={1*vddd}
.nodeset v(xld7.m)={1*vddd}
.nodeset v(xld7.mb)={0*vddd}
.nodeset v(xld7.s)={1*vddd}
.nodeset v(xld7.sb)={0*vddd}
.nodeset v(sw7)={0*vddd}
.nodeset v(swb7)={1*vddd}
.nodeset v(xld8.m)={1*vddd}
.nodeset v(xld8.mb)={0*vddd}
.nodeset v(xld8.s)={1*vddd}
.nodeset v(xld8.sb)={0*vddd}
.nodeset v(sw8)={0*vddd}
.nodeset v(swb8)={1*vddd}
.nodeset v(xld9.m)={1*vddd}
.nodeset v(xld9.mb)={0*vddd}
.nodeset v(xld9.s)={1*vddd}
.nodeset v(xld9.sb)={0*vddd}
.nodeset v(sw9)={0*vddd}
.nodeset v(swb9)={1*vddd}
.nodeset v(xld10.m)={1*vddd}
.nodeset v(xld10.mb)={0*vddd}
.nodeset v(xld10.s)={1*vddd}
.nodeset v(xld10.sb)={0*vddd}
.nodeset v(sw10)={0*vddd}
.nodeset v(swb10)={1*vddd}
.nodeset v(xld11.m)={1*vddd}
.nodeset v(xld11.mb)={0*vddd}
.nodeset v(xld11.s)={1*vddd}
.nodeset v(xld11.sb)={0*vddd}
.nodeset v(sw11)={0*vddd}
.nodeset v(swb11)={1*vddd}
.nodeset v(xld12.m)={1*vddd}
.nodeset v(xld12.mb)={0*vddd}
.nodeset v(xld12.s)={1*vddd}
.nodeset v(xld12.sb)={0*vddd}
.nodeset v(sw12)={0*vddd}
.nodeset v(swb12)={1*vddd}
.nodeset v(xld13.m)={1*vddd}
.nodeset v(xld13.mb)={0*vddd}
.nodeset v(xld13.s)={1*vddd}
.nodeset v(xld13.sb)={0*vddd}
.nodeset v(sw13)={0*vddd}
.nodeset v(swb13)={1*vddd}
.nodeset v(xld14.m)={1*vddd}
.nodeset v(xld14.mb)={0*vddd}
.nodeset v(xld14.s)={1*vddd}
.nodeset v(xld14.sb)={0*vddd}
.nodeset v(sw14)={0*vddd}
.nodeset v(swb14)={1*vddd}
.nodeset v(xld15.m)={1*vddd}
.nodeset v(xld15.mb)={0*vddd}
.nodeset v(xld15.s)={1*vddd}
.nodeset v(xld15.sb)={0*vddd}
.nodeset v(sw15)={0*vddd}
.nodeset v(swb15)={1*vddd}
.nodeset v(xld16.m)={1*vddd}
.nodeset v(xld16.mb)={0*vddd}
.nodeset v(xld16.s)={1*vddd}
.nodeset v(xld16.sb)={0*vddd}
.nodeset v(sw16)={0*vddd}
.nodeset v(swb16)={1*vddd}
.nodeset v(xld17.m)={1*vddd}
.nodeset v(xld17.mb)={0*vddd}
.nodeset v(xld17.s)={1*vddd}
.nodeset v(xld17.sb)={0*vddd}
.nodeset v(sw17)={0*vddd}
.nodeset v(swb17)={1*vddd}
.nodeset v(xld18.m)={1*vddd}
.nodeset v(xld18.mb)={0*vddd}
.nodeset v(xld18.s)={1*vddd}
.nodeset v(xld18.sb)={0*vddd}
.nodeset v(sw18)={0*vddd}
.nodeset v(swb18)={1*vddd}
.nodeset v(xld19.m)={1*vddd}
.nodeset v(xld19.mb)={0*vddd}
.nodeset v(xld19.s)={1*vddd}
.nodeset v(xld19.sb)={0*vddd}
.nodeset v(sw19)={0*vddd}
.nodeset v(swb19)={1*vddd}
.nodeset v(xld20.m)={1*vddd}
.nodeset v(xld20.mb)={0*vddd}
.nodeset v(xld20.s)={1*vddd}
.nodeset v(xld20.sb)={0*vddd}
.nodeset v(sw20)={0*vddd}
.nodeset v(swb20)={1*vddd}
.nodeset v(xld21.m)={1*vddd}
.nodeset v(xld21.mb)={0*vddd}
.nodeset v(xld21.s)={1*vddd}
.nodeset v(xld21.sb)={0*vddd}
.nodeset v(sw21)={0*vddd}
.nodeset v(swb21)={1*vddd}
.nodeset v(xld22.m)={1*vddd}
.nodeset v(xld22.mb)={0*vddd}
.nodeset v(xld22.s)={1*vddd}
.nodeset v(xld22.sb)={0*vddd}
.nodeset v(sw22)={0*vddd}
.nodeset v(swb22)={1*vddd}
.nodeset v(xld23.m)={1*vddd}
.nodeset v(xld23.mb)={0*vddd}
.nodeset v(xld23.s)={1*vddd}
.nodeset v(xld23.sb)={0*vddd}
.nodeset v(sw23)={0*vddd}
.nodeset v(swb23)={1*vddd}
.nodeset v(xld24.m)={1*vddd}
.nodeset v(xld24.mb)={0*vddd}
.nodeset v(xld24.s)={1*vddd}
.nodeset v(xld24.sb)={0*vddd}
.nodeset v(sw24)={0*vddd}
.nodeset v(swb24)={1*vddd}
.nodeset v(xld25.m)={1*vddd}
.nodeset v(xld25.mb)={0*vddd}
.nodeset v(xld25.s)={1*vddd}
.nodeset v(xld25.sb)={0*vddd}
.nodeset v(sw25)={0*vddd}
.nodeset v(swb25)={1*vddd}
.nodeset v(xld26.m)={1*vddd}
.nodeset v(xld26.mb)={0*vddd}
.nodeset v(xld26.s)={1*vddd}
.nodeset v(xld26.sb)={0*vddd}
.nodeset v(sw26)={0*vddd}
.nodeset v(swb26)={1*vddd}
.nodeset v(xld27.m)={1*vddd}
.nodeset v(xld27.mb)={0*vddd}
.nodeset v(xld27.s)={1*vddd}
.nodeset v(xld27.sb)={0*vddd}
.nodeset v(sw27)={0*vddd}
.nodeset v(swb27)={1*vddd}
.nodeset v(xld28.m)={1*vddd}
.nodeset v(xld28.mb)={0*vddd}
.nodeset v(xld28.s)={1*vddd}
.nodeset v(xld28.sb)={0*vddd}
.nodeset v(sw28)={0*vddd}
.nodeset v(swb28)={1*vddd}
.nodeset v(xld29.m)={1*vddd}
.nodeset v(xld29.mb)={0*vddd}
.nodeset v(xld29.s)={1*vddd}
.nodeset v(xld29.sb)={0*vddd}
.nodeset v(sw29)={0*vddd}
.nodeset v(swb29)={1*vddd}
.nodeset v(xld30.m)={1*vddd}
.nodeset v(xld30.mb)={0*vddd}
.nodeset v(xld30.s)={1*vddd}
.nodeset v(xld30.sb)={0*vddd}
.nodeset v(sw30)={0*vddd}
.nodeset v(swb30)={1*vddd}
.nodeset v(xld31.m)={1*vddd}
.nodeset v(xld31.mb)={0*vddd}
.nodeset v(xld31.s)={1*vddd}
.nodeset v(xld31.sb)={0*vddd}
.nodeset v(sw31)={0*vddd}
.nodeset v(swb31)={1*vddd}
.nodeset v(xld32.m)={1*vddd}
.nodeset v(xld32.mb)={0*vddd}
.nodeset v(xld32.s)={1*vddd}
.nodeset v(xld32.sb)={0*vddd}
.nodeset v(sw32)={0*vddd}
.nodeset v(swb32)={1*vddd}
.nodeset v(xld33.m)={1*vddd}
.nodeset v(xld33.mb)={0*vddd}
.nodeset v(xld33.s)={1*vddd}
.nodeset v(xld33.sb)={0*vddd}
.nodeset v(sw33)={0*vddd}
.nodeset v(swb33)={1*vddd}
.nodeset v(xld34.m)={1*vddd}
.nodeset v(xld34.mb)={0*vddd}
.nodeset v(xld34.s)={1*vddd}
.nodeset v(xld34.sb)={0*vddd}
.nodeset v(sw34)={0*vddd}
.nodeset v(swb34)={1*vddd}
.nodeset v(xld35.m)={1*vddd}
.nodeset v(xld35.mb)={0*vddd}
.nodeset v(xld35.s)={1*vddd}
.nodeset v(xld35.sb)={0*vddd}
.nodeset v(sw35)={0*vddd}
.nodeset v(swb35)={1*vddd}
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
.nodeset v(outp)=0.5
.nodeset v(outn)=0
