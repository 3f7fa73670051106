driver bench
* feed every supply and ground through 1 ohm
VA vdda_in 0 {vdd}
RA vdda_in VDDA 1
RSA VSSA 0 1
VD vddd_in 0 {vddd}
RD vddd_in VDDD 1
RSD VSSD 0 1
VDR vdddrv_in 0 {vddd}
RDR vdddrv_in VDDDRV 1
RSDR VSSDRV 0 1
VB vddb_in 0 {vddd}
RB vddb_in VDDB 1
RSB VSSB 0 1

* source IREF through 10 Mohm and 1 pF
IREF 0 IREF 10u
RREF IREF 0 10Meg
CREF IREF 0 1p

* bias the array
XBIAS VDDA VSSA IREF VBP VBC bias_gen
XARR VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11
+ CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23
+ CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array

* meter the unary cell under test
XDRV D CLKL SW SWB VDDD VSSD VDDDRV VSSDRV latch_driver
XPAIR CS0 SW SWB OUTPD OUTND VDDA steer_pair
VMP OUTPD OUTP 0
VMN OUTND OUTN 0

* estimated wire loads of the level above, as in soard
CWCS CS0 VSSA 25f
CWD D VSSD 10f

* hold the other cells at midscale, 15 unary cells on OUTP and the rest on OUTN, their
* gates at the drivers' rails
* With the cell under test on OUTP the outputs sit at 512 and 511 LSB, as after the
* midscale step, and on OUTN at 480 and 543 LSB, so VCS settles within 2 mV in
* either state.
XP1 CS1 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP2 CS2 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP3 CS3 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP4 CS4 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP5 CS5 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP6 CS6 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP7 CS7 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP8 CS8 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP9 CS9 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP10 CS10 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP11 CS11 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP12 CS12 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP13 CS13 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP14 CS14 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP15 CS15 VSSDRV VDDDRV OUTP OUTN VDDA steer_pair
XP16 CS16 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP17 CS17 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP18 CS18 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP19 CS19 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP20 CS20 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP21 CS21 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP22 CS22 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP23 CS23 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP24 CS24 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP25 CS25 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP26 CS26 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP27 CS27 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP28 CS28 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP29 CS29 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP30 CS30 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP31 CS31 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP32 CS32 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP33 CS33 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP34 CS34 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XP35 CS35 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair

* load both outputs with 500 ohm and 2 pF on die-side VSSA
XLOAD OUTP OUTN VSSA load
XCP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* drive CLK and D through kit buffers on their own supply, grounded through 1 ohm
VCLK clk_src 0 PULSE(0 {vddd} 2n 100p 100p 9.9n 20n)
RCLK clk_src clk_in 50
XCB clk_in VSSB VSSB VDDB VDDB CLKL sky130_fd_sc_hd__clkbuf_4
VDAT d_src 0 PULSE(0 {vddd} 5n 100p 100p 19.9n 40n)
RDAT d_src d_in 50
XDB d_in VSSB VSSB VDDB VDDB D sky130_fd_sc_hd__buf_2

* start with D = 0 held
* Hold the latches with .ic rather than .nodeset, because gmin stepping drops every
* nodeset and left one seed at sf, 1.62 V, -40 C with both latches the wrong way round.
* Without uic the operating point keeps these levels and the transient releases them.
.ic v(xdrv.m)=0 v(xdrv.mb)={vddd} v(xdrv.s)=0 v(xdrv.sb)={vddd} v(sw)={vddd} v(swb)=0

* time points every 5 ps over both changes, 50 ps apart elsewhere
.include benches/stimulus/driver_grid.inc

.options reltol=1e-4
.control
set num_threads=1
save v(sw) v(swb) v(cs0) v(clkl) v(vdddrv) i(vmp) i(vmn) i(vd) i(vdr)
tran 1p 40n 0 50p

* check the start state
let supply = v(vdddrv)[0]
let sw_v = v(sw)[0]
let swb_v = v(swb)[0]
echo "sw_v = $&sw_v"
echo "swb_v = $&swb_v"
if (sw_v < 0.9*supply) or (swb_v > 0.1*supply)
  echo "ERROR: the latch did not start with D = 0 held"
  quit 1
end

* Preset every result to 1e30 because a failed measure keeps the old value.
foreach name icell1 icell2 vbefore1 vbefore2 vafter1 vafter2 high1 high2 low1 low2 ton1 toff1 ton2 toff2 last_on1 last_off1 last_on2 last_off2 tcross1 tcross2 cross1 cross2 tclock1 tclock2 charge charge_drv swhigh0 swblow0 swlow1 swbhigh1
  let $name = 1e30
end

* check that the gates hold through the rising CLK edges (2, 22 ns) and the D edges (5, 25 ns)
meas tran swhigh0 min v(sw) from=0.1n to=11.5n
meas tran swblow0 max v(swb) from=0.1n to=11.5n
meas tran swlow1 max v(sw) from=19.5n to=31.5n
meas tran swbhigh1 min v(swb) from=19.5n to=31.5n

* measure change 1 at 12 ns, OUTN to OUTP
meas tran icell1 find i(vmn) at=11.5n
meas tran vbefore1 find v(cs0) at=11.5n
meas tran vafter1 find v(cs0) at=19.5n
meas tran high1 max v(cs0) from=11.5n to=19.5n
meas tran low1 min v(cs0) from=11.5n to=19.5n
let quarter1 = 0.25*icell1
meas tran ton1 when i(vmp)=$&quarter1 rise=1 td=11.5n
meas tran toff1 when i(vmn)=$&quarter1 fall=1 td=11.5n
let gates = v(sw) - v(swb)
meas tran tcross1 when gates=0 td=11.5n
meas tran cross1 find v(sw) when gates=0 td=11.5n
let half = supply/2
meas tran tclock1 when v(clkl)=$&half fall=1 td=11.5n

* measure change 2 at 32 ns, OUTP to OUTN
meas tran icell2 find i(vmp) at=31.5n
meas tran vbefore2 find v(cs0) at=31.5n
meas tran vafter2 find v(cs0) at=39.5n
meas tran high2 max v(cs0) from=31.5n to=39.5n
meas tran low2 min v(cs0) from=31.5n to=39.5n
let quarter2 = 0.25*icell2
meas tran ton2 when i(vmn)=$&quarter2 rise=1 td=31.5n
meas tran toff2 when i(vmp)=$&quarter2 fall=1 td=31.5n
meas tran tcross2 when gates=0 td=31.5n
meas tran cross2 find v(sw) when gates=0 td=31.5n
meas tran tclock2 when v(clkl)=$&half fall=1 td=31.5n

* find the last crossing of each quarter-current level, which must be the first
* Each current crosses its level once in the whole run, so a later crossing means
* that it crossed again. A measure that finds nothing would void the run.
meas tran last_on1 when i(vmp)=$&quarter1 rise=last
meas tran last_off1 when i(vmn)=$&quarter1 fall=last
meas tran last_on2 when i(vmn)=$&quarter2 rise=last
meas tran last_off2 when i(vmp)=$&quarter2 fall=last

* integrate both driver supplies over one period with one change
meas tran charge integ i(vd) from=10n to=30n
meas tran charge_drv integ i(vdr) from=10n to=30n

* stop on any failed measure or a crossing outside its window
foreach name icell1 icell2 vbefore1 vbefore2 vafter1 vafter2 high1 high2 low1 low2 ton1 toff1 ton2 toff2 last_on1 last_off1 last_on2 last_off2 tcross1 tcross2 cross1 cross2 tclock1 tclock2 charge charge_drv swhigh0 swblow0 swlow1 swbhigh1
  let value = $name
  if value > 1e29
    echo "ERROR: measure $name failed"
    quit 1
  end
end
if (tcross1 > 19.5n) or (tcross2 > 39.5n) or (icell1 < 1u) or (icell2 < 1u)
  echo "ERROR: no change seen in its window"
  quit 1
end
if (ton1 > 19.5n) or (toff1 > 19.5n) or (ton2 > 39.5n) or (toff2 > 39.5n)
  echo "ERROR: a switch current crossed its quarter level outside the change's window"
  quit 1
end
if (abs(last_on1 - ton1) > 1f) or (abs(last_off1 - toff1) > 1f) or (abs(last_on2 - ton2) > 1f) or (abs(last_off2 - toff2) > 1f)
  echo "ERROR: a switch current crossed its quarter level more than once"
  quit 1
end
if (swhigh0 < 0.8*supply) or (swblow0 > 0.2*supply) or (swlow1 > 0.2*supply) or (swbhigh1 < 0.8*supply)
  echo "ERROR: a switch gate moved between the falling clock edges"
  quit 1
end

* print the figures
* Each overlap runs from the turning-on switch's rise through a quarter of the cell
* current to the turning-off switch's fall through it, both interpolated between time
* points, and reads 0 if the two never conduct together.
* overlap_ps is the shorter of the two changes, kept for the mismatch records.
* cs_step_mv counts from the level before the change, so it includes the small settled
* shift of VCS between the two outputs (cs_shift_mv). cs_jump_mv is the part of the
* excursion that lies outside the two settled levels.
let overlap1 = ((toff1 - ton1) + abs(toff1 - ton1))/2
let overlap2 = ((toff2 - ton2) + abs(toff2 - ton2))/2
let overlap_up_ps = 1e12*overlap1
let overlap_down_ps = 1e12*overlap2
let overlap_ps = 1e12*(overlap1 + overlap2 - abs(overlap1 - overlap2))/2
let rise1 = high1 - (vbefore1 + vafter1 + abs(vbefore1 - vafter1))/2
let fall1 = (vbefore1 + vafter1 - abs(vbefore1 - vafter1))/2 - low1
let rise2 = high2 - (vbefore2 + vafter2 + abs(vbefore2 - vafter2))/2
let fall2 = (vbefore2 + vafter2 - abs(vbefore2 - vafter2))/2 - low2
let jump1 = (rise1 + fall1 + abs(rise1 - fall1))/2
let jump2 = (rise2 + fall2 + abs(rise2 - fall2))/2
let cs_jump_mv = 1e3*(jump1 + jump2 + abs(jump1 - jump2))/2
let step1 = (high1 - vbefore1 + vbefore1 - low1 + abs(high1 + low1 - 2*vbefore1))/2
let step2 = (high2 - vbefore2 + vbefore2 - low2 + abs(high2 + low2 - 2*vbefore2))/2
let cs_step_mv = 1e3*(step1 + step2 + abs(step1 - step2))/2
let cs_shift_mv = 1e3*abs(vafter1 - vbefore1)
let cross_v = (cross1 + cross2 + abs(cross1 - cross2))/2
let delay1 = tcross1 - tclock1
let delay2 = tcross2 - tclock2
let delay_ps = 1e12*(delay1 + delay2 + abs(delay1 - delay2))/2
let driver_uw = -1e6*(charge + charge_drv)*supply/20n
let icell_ua = 1e6*icell1
echo "icell_ua = $&icell_ua"
echo "overlap_up_ps = $&overlap_up_ps"
echo "overlap_down_ps = $&overlap_down_ps"
echo "overlap_ps = $&overlap_ps"
echo "cs_step_mv = $&cs_step_mv"
echo "cs_jump_mv = $&cs_jump_mv"
echo "cs_shift_mv = $&cs_shift_mv"
echo "cross_v = $&cross_v"
echo "delay_ps = $&delay_ps"
echo "driver_uw = $&driver_uw"
.endc
.end
