zout
* DC output impedance of one unary cell, latched on, with OUTP held at 0.5 V

* supplies through 1 ohm
VDDA_SOURCE vdda_source 0 {vdd}
RVDDA vdda_source VDDA 1
VDDD_SOURCE vddd_source 0 {vddd}
RVDDD vddd_source VDDD 1

* reference current with its source impedance
IREF_SOURCE 0 IREF 10u
RIREF IREF 0 10meg
CIREF IREF 0 1p

XARRAY VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23 CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array
XBIAS VDDA 0 IREF VBP VBC bias_gen

* cell 0 latched on by its own latch_driver
VCLK CLK 0 0
RDATA VDDD DATA 50
XLD0 DATA CLK SW0 SWB0 VDDD 0 latch_driver
XSP0 CS0 SW0 SWB0 OUTP OUTN VDDA steer_pair

* every other cell steered to OUTN
XSP1 CS1 VDDD 0 OUTP OUTN VDDA steer_pair
XSP2 CS2 VDDD 0 OUTP OUTN VDDA steer_pair
XSP3 CS3 VDDD 0 OUTP OUTN VDDA steer_pair
XSP4 CS4 VDDD 0 OUTP OUTN VDDA steer_pair
XSP5 CS5 VDDD 0 OUTP OUTN VDDA steer_pair
XSP6 CS6 VDDD 0 OUTP OUTN VDDA steer_pair
XSP7 CS7 VDDD 0 OUTP OUTN VDDA steer_pair
XSP8 CS8 VDDD 0 OUTP OUTN VDDA steer_pair
XSP9 CS9 VDDD 0 OUTP OUTN VDDA steer_pair
XSP10 CS10 VDDD 0 OUTP OUTN VDDA steer_pair
XSP11 CS11 VDDD 0 OUTP OUTN VDDA steer_pair
XSP12 CS12 VDDD 0 OUTP OUTN VDDA steer_pair
XSP13 CS13 VDDD 0 OUTP OUTN VDDA steer_pair
XSP14 CS14 VDDD 0 OUTP OUTN VDDA steer_pair
XSP15 CS15 VDDD 0 OUTP OUTN VDDA steer_pair
XSP16 CS16 VDDD 0 OUTP OUTN VDDA steer_pair
XSP17 CS17 VDDD 0 OUTP OUTN VDDA steer_pair
XSP18 CS18 VDDD 0 OUTP OUTN VDDA steer_pair
XSP19 CS19 VDDD 0 OUTP OUTN VDDA steer_pair
XSP20 CS20 VDDD 0 OUTP OUTN VDDA steer_pair
XSP21 CS21 VDDD 0 OUTP OUTN VDDA steer_pair
XSP22 CS22 VDDD 0 OUTP OUTN VDDA steer_pair
XSP23 CS23 VDDD 0 OUTP OUTN VDDA steer_pair
XSP24 CS24 VDDD 0 OUTP OUTN VDDA steer_pair
XSP25 CS25 VDDD 0 OUTP OUTN VDDA steer_pair
XSP26 CS26 VDDD 0 OUTP OUTN VDDA steer_pair
XSP27 CS27 VDDD 0 OUTP OUTN VDDA steer_pair
XSP28 CS28 VDDD 0 OUTP OUTN VDDA steer_pair
XSP29 CS29 VDDD 0 OUTP OUTN VDDA steer_pair
XSP30 CS30 VDDD 0 OUTP OUTN VDDA steer_pair
XSP31 CS31 VDDD 0 OUTP OUTN VDDA steer_pair
XSP32 CS32 VDDD 0 OUTP OUTN VDDA steer_pair
XSP33 CS33 VDDD 0 OUTP OUTN VDDA steer_pair
XSP34 CS34 VDDD 0 OUTP OUTN VDDA steer_pair
XSP35 CS35 VDDD 0 OUTP OUTN VDDA steer_pair

* OUTP forced to 0.5 V with a 1 V AC test signal; only the OUTN half of the load is used
VOUT OUTP 0 DC 0.5 AC 1
XLOAD LOAD_SPARE OUTN 0 load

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
