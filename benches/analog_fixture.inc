* analog-path fixture: every cell latched to code 1023, no decoder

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

* reference current with its source impedance, sensed at the pin
IREF_SOURCE 0 iref_source DC 10u AC 1
RIREF iref_source 0 10meg
CIREF iref_source 0 1p
VIREF_SENSE iref_source IREF 0

* array first, as in soard
XARRAY VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23 CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array
XBIAS VDDA VSSA IREF VBP VBC bias_gen

* latches hold their nodeset state with the clock low and D high
VCLK CLK 0 0
RDATA VDDD DATA 50
XLD0 DATA CLK SW0 SWB0 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD1 DATA CLK SW1 SWB1 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD2 DATA CLK SW2 SWB2 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD3 DATA CLK SW3 SWB3 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD4 DATA CLK SW4 SWB4 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD5 DATA CLK SW5 SWB5 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD6 DATA CLK SW6 SWB6 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD7 DATA CLK SW7 SWB7 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD8 DATA CLK SW8 SWB8 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD9 DATA CLK SW9 SWB9 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD10 DATA CLK SW10 SWB10 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD11 DATA CLK SW11 SWB11 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD12 DATA CLK SW12 SWB12 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD13 DATA CLK SW13 SWB13 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD14 DATA CLK SW14 SWB14 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD15 DATA CLK SW15 SWB15 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD16 DATA CLK SW16 SWB16 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD17 DATA CLK SW17 SWB17 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD18 DATA CLK SW18 SWB18 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD19 DATA CLK SW19 SWB19 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD20 DATA CLK SW20 SWB20 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD21 DATA CLK SW21 SWB21 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD22 DATA CLK SW22 SWB22 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD23 DATA CLK SW23 SWB23 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD24 DATA CLK SW24 SWB24 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD25 DATA CLK SW25 SWB25 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD26 DATA CLK SW26 SWB26 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD27 DATA CLK SW27 SWB27 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD28 DATA CLK SW28 SWB28 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD29 DATA CLK SW29 SWB29 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD30 DATA CLK SW30 SWB30 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD31 DATA CLK SW31 SWB31 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD32 DATA CLK SW32 SWB32 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD33 DATA CLK SW33 SWB33 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD34 DATA CLK SW34 SWB34 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD35 DATA CLK SW35 SWB35 VDDD VSSD VDDDRV VSSDRV latch_driver

* steering pairs into sensed outputs
XSP0 CS0 SW0 SWB0 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP1 CS1 SW1 SWB1 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP2 CS2 SW2 SWB2 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP3 CS3 SW3 SWB3 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP4 CS4 SW4 SWB4 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP5 CS5 SW5 SWB5 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP6 CS6 SW6 SWB6 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP7 CS7 SW7 SWB7 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP8 CS8 SW8 SWB8 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP9 CS9 SW9 SWB9 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP10 CS10 SW10 SWB10 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP11 CS11 SW11 SWB11 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP12 CS12 SW12 SWB12 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP13 CS13 SW13 SWB13 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP14 CS14 SW14 SWB14 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP15 CS15 SW15 SWB15 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP16 CS16 SW16 SWB16 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP17 CS17 SW17 SWB17 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP18 CS18 SW18 SWB18 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP19 CS19 SW19 SWB19 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP20 CS20 SW20 SWB20 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP21 CS21 SW21 SWB21 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP22 CS22 SW22 SWB22 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP23 CS23 SW23 SWB23 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP24 CS24 SW24 SWB24 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP25 CS25 SW25 SWB25 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP26 CS26 SW26 SWB26 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP27 CS27 SW27 SWB27 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP28 CS28 SW28 SWB28 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP29 CS29 SW29 SWB29 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP30 CS30 SW30 SWB30 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP31 CS31 SW31 SWB31 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP32 CS32 SW32 SWB32 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP33 CS33 SW33 SWB33 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP34 CS34 SW34 SWB34 OUTP_CELLS OUTN_CELLS VDDA steer_pair
XSP35 CS35 SW35 SWB35 OUTP_CELLS OUTN_CELLS VDDA steer_pair
VOUTP_SENSE OUTP_CELLS OUTP 0
VOUTN_SENSE OUTN_CELLS OUTN 0

* load and 2 pF column load, on chip to die-side VSSA
XLOAD OUTP OUTN VSSA load
XCOLUMN OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.include benches/stimulus/latches_code1023.inc

* let the operating point converge on the latch nodesets before any gmin stepping
.options itl1=1000
