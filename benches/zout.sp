zout
* DC output impedance of one unary cell, latched on, with OUTP held at 0.5 V

* every supply and ground through 1 ohm
VDDA_SOURCE vdda_source 0 {vdd}
RVDDA vdda_source VDDA 1
RVSSA VSSA 0 1
VDDD_SOURCE vddd_source 0 {vddd}
RVDDD vddd_source VDDD 1
RVSSD VSSD 0 1
VDDDRV_SOURCE vdddrv_source 0 {vddd}
RVDDDRV vdddrv_source VDDDRV 1
RVSSDRV VSSDRV 0 1

* reference current with its source impedance
IREF_SOURCE 0 IREF 10u
RIREF IREF 0 10meg
CIREF IREF 0 1p

XARRAY VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23 CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array
XBIAS VDDA VSSA IREF VBP VBC bias_gen

* cell 0 latched on by its own latch_driver
VCLK CLK 0 0
RDATA VDDD DATA 50
XLD0 DATA CLK SW0 SWB0 VDDD VSSD VDDDRV VSSDRV latch_driver
XSP0 CS0 SW0 SWB0 OUTP OUTN VDDA steer_pair

* every other cell steered to OUTN, its gates at the drivers' rails
XSP1 CS1 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP2 CS2 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP3 CS3 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP4 CS4 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP5 CS5 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP6 CS6 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP7 CS7 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP8 CS8 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP9 CS9 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP10 CS10 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP11 CS11 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP12 CS12 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP13 CS13 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP14 CS14 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP15 CS15 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP16 CS16 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP17 CS17 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP18 CS18 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP19 CS19 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP20 CS20 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP21 CS21 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP22 CS22 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP23 CS23 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP24 CS24 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP25 CS25 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP26 CS26 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP27 CS27 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP28 CS28 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP29 CS29 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP30 CS30 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP31 CS31 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP32 CS32 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP33 CS33 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP34 CS34 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair
XSP35 CS35 VDDDRV VSSDRV OUTP OUTN VDDA steer_pair

* OUTP forced to 0.5 V with a 1 V AC test signal; only the OUTN half of the load is used
VOUT OUTP 0 DC 0.5 AC 1
XLOAD LOAD_SPARE OUTN VSSA load

.include benches/stimulus/latches_cell0_on.inc

* let the operating point converge on the latch nodesets before any gmin stepping
.options itl1=1000

.control
set num_threads=1
op
echo "gate_on_v = $&v(sw0)"
echo "gate_off_v = $&v(swb0)"
echo "vcs_v = $&v(cs0)"
echo "vbp_v = $&v(vbp)"
let cell_ua = -1e6 * i(vout)
echo "cell_ua = $&cell_ua"

* impedance at 1 Hz
ac lin 1 1 1
let zout_mohm = 1e-6 / mag(i(vout))
echo "zout_mohm = $&zout_mohm"
.endc
.end
