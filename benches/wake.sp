wake
* bias start-up: IREF switched on, full-scale current settled to 0.5 LSB

* every supply and ground through 1 ohm, the drivers' pair for the held switch gates
VDDA_SOURCE vdda_source 0 {vdd}
RVDDA vdda_source VDDA 1
RVSSA VSSA 0 1
VDDDRV_SOURCE vdddrv_source 0 {vddd}
RVDDDRV vdddrv_source VDDDRV 1
RVSSDRV VSSDRV 0 1

* reference current with a 10 ns edge at iref_on, with its source impedance, sensed at the pin
.param iref_on = 0.5u
.csparam iref_on = {iref_on}
IREF_SOURCE 0 iref_source PULSE(0 10u {iref_on} 10n 10n 1 2)
RIREF iref_source 0 10meg
CIREF iref_source 0 1p
VIREF_SENSE iref_source IREF 0

XARRAY VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23 CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array
XBIAS VDDA VSSA IREF VBP VBC bias_gen

* every cell steered to OUTP as at code 1023
* The switch gates sit at the rails where the latches hold them, so that the CS
* nodes rise with the current to their full-scale level and kick VBP through the
* cascodes as in the DAC, without 1,224 latch transistors in the run.
XSP0 CS0 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP1 CS1 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP2 CS2 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP3 CS3 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP4 CS4 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP5 CS5 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP6 CS6 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP7 CS7 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP8 CS8 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP9 CS9 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP10 CS10 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP11 CS11 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP12 CS12 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP13 CS13 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP14 CS14 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP15 CS15 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP16 CS16 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP17 CS17 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP18 CS18 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP19 CS19 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP20 CS20 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP21 CS21 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP22 CS22 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP23 CS23 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP24 CS24 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP25 CS25 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP26 CS26 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP27 CS27 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP28 CS28 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP29 CS29 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP30 CS30 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP31 CS31 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP32 CS32 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP33 CS33 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP34 CS34 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP35 CS35 VSSDRV VDDDRV OUTP_CELLS OUTN_CELLS VDDA steer_pair
VOUTP_SENSE OUTP_CELLS OUTP 0
VOUTN_SENSE OUTN_CELLS OUTN 0

* load and 2 pF column load, on chip to die-side VSSA
XLOAD OUTP OUTN VSSA load
XCOLUMN OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.save v(vbp) v(vbc) v(iref) v(outp) i(voutp_sense) i(voutn_sense) i(viref_sense)

* A 40 us run leaves a settled tail of about 30 us after the 8 to 10 us wake-up,
* which tail_lsb checks. A 2.5 ns step at reltol 5e-5 moved the wake-up by 9 ns at tt.
.options reltol=1e-4
.tran 10n 40u 0 10n

.control
set num_threads=1

* find the settled state and the full-scale transconductance, IREF 1 % either side
dc iref_source 9.9u 10.1u 0.1u
let full_a = i(voutp_sense) + i(voutn_sense)
let settled_a = full_a[1]
let gm_fs = abs((full_a[2] - full_a[0]) / (v(vbp)[2] - v(vbp)[0]))

* switch IREF on
run
rusage traniter tranpoints rejected totiter trantime > counts.txt
let full_a = i(voutp_sense) + i(voutn_sense)
let points = length(time)
let final_a = full_a[points - 1]
let lsb_a = final_a / 1023
let band_a = 0.5 * lsb_a
let vbp_band_v = band_a / dc1.gm_fs
let vbp_final = v(vbp)[points - 1]

* time the band exits of the full-scale current and of VBP
let full_error = abs(full_a - final_a)
let vbp_error = abs(v(vbp) - vbp_final)
meas tran full_exit_s when full_error=band_a cross=last
meas tran vbp_exit_s when vbp_error=vbp_band_v cross=last
let tail_at = time[points - 1] - 10u
meas tran tail_a find full_a at=$&tail_at
let wake_us = 1e6 * (full_exit_s - iref_on)
let wake_vbp_us = 1e6 * (vbp_exit_s - iref_on)
let iref_on_us = 1e6 * iref_on

* compare the run's end with the settled state and with the current 10 us earlier
let settled_lsb = (final_a - dc1.settled_a) / lsb_a
let tail_lsb = (final_a - tail_a) / lsb_a
let full_ma = 1000 * final_a
let lsb_na = 1e9 * lsb_a
let gm_ms = 1000 * dc1.gm_fs
let vbp_band_uv = 1e6 * vbp_band_v
let vbp_v = vbp_final
let stop_us = 1e6 * time[points - 1]

* report
echo "wake_us = $&wake_us"
echo "wake_vbp_us = $&wake_vbp_us"
echo "full_ma = $&full_ma"
echo "lsb_na = $&lsb_na"
echo "gm_ms = $&gm_ms"
echo "vbp_band_uv = $&vbp_band_uv"
echo "vbp_v = $&vbp_v"
echo "settled_lsb = $&settled_lsb"
echo "tail_lsb = $&tail_lsb"
echo "stop_us = $&stop_us"
echo "iref_on_us = $&iref_on_us"

* keep the waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata wake.txt full_a v(vbp) v(iref)
.endc

.end
