* latches_code0_dut latch states, written by python -m soard.nodesets; do not edit
.nodeset v(xdut.vbp)={vdd-1.3} v(xdut.vbc)={vdd-1.35}
.nodeset v(xdut.xld0.m)={0*vddd}
.nodeset v(xdut.xld0.mb)={1*vddd}
.nodeset v(xdut.xld0.s)={0*vddd}
.nodeset v(xdut.xld0.sb)={1*vddd}
.nodeset v(xdut.sw0)={1*vddd}
.nodeset v(xdut.swb0)={0*vddd}
.nodeset v(xdut.xld1.m)={0*vddd}
.nodeset v(xdut.xld1.mb)={1*vddd}
.nodeset v(xdut.xld1.s)={0*vddd}
.nodeset v(xdut.xld1.sb)={1*vddd}
.nodeset v(xdut.sw1)={1*vddd}
.nodeset v(xdut.swb1)={0*vddd}
.nodeset v(xdut.xld2.m)={0*vddd}
.nodeset v(xdut.xld2.mb)={1*vddd}
.nodeset v(xdut.xld2.s)={0*vddd}
.nodeset v(xdut.xld2.sb)={1*vddd}
.nodeset v(xdut.sw2)={1*vddd}
.nodeset v(xdut.swb2)={0*vddd}
.nodeset v(xdut.xld3.m)={0*vddd}
.nodeset v(xdut.xld3.mb)={1*vddd}
.nodeset v(xdut.xld3.s)={0*vddd}
.nodeset v(xdut.xld3.sb)={1*vddd}
.nodeset v(xdut.sw3)={1*vddd}
.nodeset v(xdut.swb3)={0*vddd}
.nodeset v(xdut.xld4.m)={0*vddd}
.nodeset v(xdut.xld4.mb)={1*vddd}
.nodeset v(xdut.xld4.s)={0*vddd}
.nodeset v(xdut.xld4.sb)={1*vddd}
.nodeset v(xdut.sw4)={1*vddd}
.nodeset v(xdut.swb4)={0*vddd}
.nodeset v(xdut.xld5.m)={0*vddd}
.nodeset v(xdut.xld5.mb)={1*vddd}
.nodeset v(xdut.xld5.s)={0*vddd}
.nodeset v(xdut.xld5.sb)={1*vddd}
.nodeset v(xdut.sw5)={1*vddd}
.nodeset v(xdut.swb5)={0*vddd}
.nodeset v(xdut.xld6.m)={0*vddd}
.nodeset v(xdut.xld6.mb)={1*vddd}
.nodeset v(xdut.xld6.s)={0*vddd}
.nodeset v(xdut.xld6.sb)={1*vddd}
.nodeset v(xdut.sw6)={1*vddd}
.nodeset v(xdut.swb6)={0*vddd}
.nodeset v(xdut.xld7.m)={0*vddd}
.nodeset v(xdut.xld7.mb)={1*vddd}
.nodeset v(xdut.xld7.s)={0*vddd}
.nodeset v(xdut.xld7.sb)={1*vddd}
.nodeset v(xdut.sw7)={1*vddd}
.nodeset v(xdut.swb7)={0*vddd}
.nodeset v(xdut.xld8.m)={0*vddd}
.nodeset v(xdut.xld8.mb)={1*vddd}
.nodeset v(xdut.xld8.s)={0*vddd}
.nodeset v(xdut.xld8.sb)={1*vddd}
.nodeset v(xdut.sw8)={1*vddd}
.nodeset v(xdut.swb8)={0*vddd}
.nodeset v(xdut.xld9.m)={0*vddd}
.nodeset v(xdut.xld9.mb)={1*vddd}
.nodeset v(xdut.xld9.s)={0*vddd}
.nodeset v(xdut.xld9.sb)={1*vddd}
.nodeset v(xdut.sw9)={1*vddd}
.nodeset v(xdut.swb9)={0*vddd}
.nodeset v(xdut.xld10.m)={0*vddd}
.nodeset v(xdut.xld10.mb)={1*vddd}
.nodeset v(xdut.xld10.s)={0*vddd}
.nodeset v(xdut.xld10.sb)={1*vddd}
.nodeset v(xdut.sw10)={1*vddd}
.nodeset v(xdut.swb10)={0*vddd}
.nodeset v(xdut.xld11.m)={0*vddd}
.nodeset v(xdut.xld11.mb)={1*vddd}
.nodeset v(xdut.xld11.s)={0*vddd}
.nodeset v(xdut.xld11.sb)={1*vddd}
.nodeset v(xdut.sw11)={1*vddd}
.nodeset v(xdut.swb11)={0*vddd}
.nodeset v(xdut.xld12.m)={0*vddd}
.nodeset v(xdut.xld12.mb)={1*vddd}
.nodeset v(xdut.xld12.s)={0*vddd}
.nodeset v(xdut.xld12.sb)={1*vddd}
.nodeset v(xdut.sw12)={1*vddd}
.nodeset v(xdut.swb12)={0*vddd}
.nodeset v(xdut.xld13.m)={0*vddd}
.nodeset v(xdut.xld13.mb)={1*vddd}
.nodeset v(xdut.xld13.s)={0*vddd}
.nodeset v(xdut.xld13.sb)={1*vddd}
.nodeset v(xdut.sw13)={1*vddd}
.nodeset v(xdut.swb13)={0*vddd}
.nodeset v(xdut.xld14.m)={0*vddd}
.nodeset v(xdut.xld14.mb)={1*vddd}
.nodeset v(xdut.xld14.s)={0*vddd}
.nodeset v(xdut.xld14.sb)={1*vddd}
.nodeset v(xdut.sw14)={1*vddd}
.nodeset v(xdut.swb14)={0*vddd}
.nodeset v(xdut.xld15.m)={0*vddd}
.nodeset v(xdut.xld15.mb)={1*vddd}
.nodeset v(xdut.xld15.s)={0*vddd}
.nodeset v(xdut.xld15.sb)={1*vddd}
.nodeset v(xdut.sw15)={1*vddd}
.nodeset v(xdut.swb15)={0*vddd}
.nodeset v(xdut.xld16.m)={0*vddd}
.nodeset v(xdut.xld16.mb)={1*vddd}
.nodeset v(xdut.xld16.s)={0*vddd}
.nodeset v(xdut.xld16.sb)={1*vddd}
.nodeset v(xdut.sw16)={1*vddd}
.nodeset v(xdut.swb16)={0*vddd}
.nodeset v(xdut.xld17.m)={0*vddd}
.nodeset v(xdut.xld17.mb)={1*vddd}
.nodeset v(xdut.xld17.s)={0*vddd}
.nodeset v(xdut.xld17.sb)={1*vddd}
.nodeset v(xdut.sw17)={1*vddd}
.nodeset v(xdut.swb17)={0*vddd}
.nodeset v(xdut.xld18.m)={0*vddd}
.nodeset v(xdut.xld18.mb)={1*vddd}
.nodeset v(xdut.xld18.s)={0*vddd}
.nodeset v(xdut.xld18.sb)={1*vddd}
.nodeset v(xdut.sw18)={1*vddd}
.nodeset v(xdut.swb18)={0*vddd}
.nodeset v(xdut.xld19.m)={0*vddd}
.nodeset v(xdut.xld19.mb)={1*vddd}
.nodeset v(xdut.xld19.s)={0*vddd}
.nodeset v(xdut.xld19.sb)={1*vddd}
.nodeset v(xdut.sw19)={1*vddd}
.nodeset v(xdut.swb19)={0*vddd}
.nodeset v(xdut.xld20.m)={0*vddd}
.nodeset v(xdut.xld20.mb)={1*vddd}
.nodeset v(xdut.xld20.s)={0*vddd}
.nodeset v(xdut.xld20.sb)={1*vddd}
.nodeset v(xdut.sw20)={1*vddd}
.nodeset v(xdut.swb20)={0*vddd}
.nodeset v(xdut.xld21.m)={0*vddd}
.nodeset v(xdut.xld21.mb)={1*vddd}
.nodeset v(xdut.xld21.s)={0*vddd}
.nodeset v(xdut.xld21.sb)={1*vddd}
.nodeset v(xdut.sw21)={1*vddd}
.nodeset v(xdut.swb21)={0*vddd}
.nodeset v(xdut.xld22.m)={0*vddd}
.nodeset v(xdut.xld22.mb)={1*vddd}
.nodeset v(xdut.xld22.s)={0*vddd}
.nodeset v(xdut.xld22.sb)={1*vddd}
.nodeset v(xdut.sw22)={1*vddd}
.nodeset v(xdut.swb22)={0*vddd}
.nodeset v(xdut.xld23.m)={0*vddd}
.nodeset v(xdut.xld23.mb)={1*vddd}
.nodeset v(xdut.xld23.s)={0*vddd}
.nodeset v(xdut.xld23.sb)={1*vddd}
.nodeset v(xdut.sw23)={1*vddd}
.nodeset v(xdut.swb23)={0*vddd}
.nodeset v(xdut.xld24.m)={0*vddd}
.nodeset v(xdut.xld24.mb)={1*vddd}
.nodeset v(xdut.xld24.s)={0*vddd}
.nodeset v(xdut.xld24.sb)={1*vddd}
.nodeset v(xdut.sw24)={1*vddd}
.nodeset v(xdut.swb24)={0*vddd}
.nodeset v(xdut.xld25.m)={0*vddd}
.nodeset v(xdut.xld25.mb)={1*vddd}
.nodeset v(xdut.xld25.s)={0*vddd}
.nodeset v(xdut.xld25.sb)={1*vddd}
.nodeset v(xdut.sw25)={1*vddd}
.nodeset v(xdut.swb25)={0*vddd}
.nodeset v(xdut.xld26.m)={0*vddd}
.nodeset v(xdut.xld26.mb)={1*vddd}
.nodeset v(xdut.xld26.s)={0*vddd}
.nodeset v(xdut.xld26.sb)={1*vddd}
.nodeset v(xdut.sw26)={1*vddd}
.nodeset v(xdut.swb26)={0*vddd}
.nodeset v(xdut.xld27.m)={0*vddd}
.nodeset v(xdut.xld27.mb)={1*vddd}
.nodeset v(xdut.xld27.s)={0*vddd}
.nodeset v(xdut.xld27.sb)={1*vddd}
.nodeset v(xdut.sw27)={1*vddd}
.nodeset v(xdut.swb27)={0*vddd}
.nodeset v(xdut.xld28.m)={0*vddd}
.nodeset v(xdut.xld28.mb)={1*vddd}
.nodeset v(xdut.xld28.s)={0*vddd}
.nodeset v(xdut.xld28.sb)={1*vddd}
.nodeset v(xdut.sw28)={1*vddd}
.nodeset v(xdut.swb28)={0*vddd}
.nodeset v(xdut.xld29.m)={0*vddd}
.nodeset v(xdut.xld29.mb)={1*vddd}
.nodeset v(xdut.xld29.s)={0*vddd}
.nodeset v(xdut.xld29.sb)={1*vddd}
.nodeset v(xdut.sw29)={1*vddd}
.nodeset v(xdut.swb29)={0*vddd}
.nodeset v(xdut.xld30.m)={0*vddd}
.nodeset v(xdut.xld30.mb)={1*vddd}
.nodeset v(xdut.xld30.s)={0*vddd}
.nodeset v(xdut.xld30.sb)={1*vddd}
.nodeset v(xdut.sw30)={1*vddd}
.nodeset v(xdut.swb30)={0*vddd}
.nodeset v(xdut.xld31.m)={0*vddd}
.nodeset v(xdut.xld31.mb)={1*vddd}
.nodeset v(xdut.xld31.s)={0*vddd}
.nodeset v(xdut.xld31.sb)={1*vddd}
.nodeset v(xdut.sw31)={1*vddd}
.nodeset v(xdut.swb31)={0*vddd}
.nodeset v(xdut.xld32.m)={0*vddd}
.nodeset v(xdut.xld32.mb)={1*vddd}
.nodeset v(xdut.xld32.s)={0*vddd}
.nodeset v(xdut.xld32.sb)={1*vddd}
.nodeset v(xdut.sw32)={1*vddd}
.nodeset v(xdut.swb32)={0*vddd}
.nodeset v(xdut.xld33.m)={0*vddd}
.nodeset v(xdut.xld33.mb)={1*vddd}
.nodeset v(xdut.xld33.s)={0*vddd}
.nodeset v(xdut.xld33.sb)={1*vddd}
.nodeset v(xdut.sw33)={1*vddd}
.nodeset v(xdut.swb33)={0*vddd}
.nodeset v(xdut.xld34.m)={0*vddd}
.nodeset v(xdut.xld34.mb)={1*vddd}
.nodeset v(xdut.xld34.s)={0*vddd}
.nodeset v(xdut.xld34.sb)={1*vddd}
.nodeset v(xdut.sw34)={1*vddd}
.nodeset v(xdut.swb34)={0*vddd}
.nodeset v(xdut.xld35.m)={0*vddd}
.nodeset v(xdut.xld35.mb)={1*vddd}
.nodeset v(xdut.xld35.s)={0*vddd}
.nodeset v(xdut.xld35.sb)={1*vddd}
.nodeset v(xdut.sw35)={1*vddd}
.nodeset v(xdut.swb35)={0*vddd}
.nodeset v(xdut.cs0)=0.8
.nodeset v(xdut.cs1)=0.8
.nodeset v(xdut.cs2)=0.8
.nodeset v(xdut.cs3)=0.8
.nodeset v(xdut.cs4)=0.8
.nodeset v(xdut.cs5)=0.8
.nodeset v(xdut.cs6)=0.8
.nodeset v(xdut.cs7)=0.8
.nodeset v(xdut.cs8)=0.8
.nodeset v(xdut.cs9)=0.8
.nodeset v(xdut.cs10)=0.8
.nodeset v(xdut.cs11)=0.8
.nodeset v(xdut.cs12)=0.8
.nodeset v(xdut.cs13)=0.8
.nodeset v(xdut.cs14)=0.8
.nodeset v(xdut.cs15)=0.8
.nodeset v(xdut.cs16)=0.8
.nodeset v(xdut.cs17)=0.8
.nodeset v(xdut.cs18)=0.8
.nodeset v(xdut.cs19)=0.8
.nodeset v(xdut.cs20)=0.8
.nodeset v(xdut.cs21)=0.8
.nodeset v(xdut.cs22)=0.8
.nodeset v(xdut.cs23)=0.8
.nodeset v(xdut.cs24)=0.8
.nodeset v(xdut.cs25)=0.8
.nodeset v(xdut.cs26)=0.8
.nodeset v(xdut.cs27)=0.8
.nodeset v(xdut.cs28)=0.8
.nodeset v(xdut.cs29)=0.8
.nodeset v(xdut.cs30)=0.8
.nodeset v(xdut.cs31)=0.8
.nodeset v(xdut.cs32)=0.8
.nodeset v(xdut.cs33)=0.8
.nodeset v(xdut.cs34)=0.8
.nodeset v(xdut.cs35)=0.8
.nodeset v(xdut.outp)=0
.nodeset v(xdut.outn)=0.5
