* soard top level
.subckt soard VDDA VSSA VDDD VSSD VDDDRV VSSDRV IREF CLK RST_N SEQ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUTP OUTN

* current-source array first, so an array-only run with the same seed draws the same mismatch
XARRAY VDDA VBP VBC CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CS16 CS17 CS18 CS19 CS20 CS21 CS22 CS23 CS24 CS25 CS26 CS27 CS28 CS29 CS30 CS31 CS32 CS33 CS34 CS35 cs_array
XBIAS VDDA VSSA IREF VBP VBC bias_gen
XLOAD OUTP OUTN VSSA load
XDECAP VDDA VDDD VSSD VDDDRV VSSDRV decap

* decoder and register, co-simulated
XDEC CLK RST_N SEQ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 VDDD VSSD decoder

* kit buffers from decoder to cell latches
XBUF0 D0 VSSD VSSD VDDD VDDD DB0 sky130_fd_sc_hd__buf_2
XBUF1 D1 VSSD VSSD VDDD VDDD DB1 sky130_fd_sc_hd__buf_2
XBUF2 D2 VSSD VSSD VDDD VDDD DB2 sky130_fd_sc_hd__buf_2
XBUF3 D3 VSSD VSSD VDDD VDDD DB3 sky130_fd_sc_hd__buf_2
XBUF4 D4 VSSD VSSD VDDD VDDD DB4 sky130_fd_sc_hd__buf_2
XBUF5 D5 VSSD VSSD VDDD VDDD DB5 sky130_fd_sc_hd__buf_2
XBUF6 D6 VSSD VSSD VDDD VDDD DB6 sky130_fd_sc_hd__buf_2
XBUF7 D7 VSSD VSSD VDDD VDDD DB7 sky130_fd_sc_hd__buf_2
XBUF8 D8 VSSD VSSD VDDD VDDD DB8 sky130_fd_sc_hd__buf_2
XBUF9 D9 VSSD VSSD VDDD VDDD DB9 sky130_fd_sc_hd__buf_2
XBUF10 D10 VSSD VSSD VDDD VDDD DB10 sky130_fd_sc_hd__buf_2
XBUF11 D11 VSSD VSSD VDDD VDDD DB11 sky130_fd_sc_hd__buf_2
XBUF12 D12 VSSD VSSD VDDD VDDD DB12 sky130_fd_sc_hd__buf_2
XBUF13 D13 VSSD VSSD VDDD VDDD DB13 sky130_fd_sc_hd__buf_2
XBUF14 D14 VSSD VSSD VDDD VDDD DB14 sky130_fd_sc_hd__buf_2
XBUF15 D15 VSSD VSSD VDDD VDDD DB15 sky130_fd_sc_hd__buf_2
XBUF16 D16 VSSD VSSD VDDD VDDD DB16 sky130_fd_sc_hd__buf_2
XBUF17 D17 VSSD VSSD VDDD VDDD DB17 sky130_fd_sc_hd__buf_2
XBUF18 D18 VSSD VSSD VDDD VDDD DB18 sky130_fd_sc_hd__buf_2
XBUF19 D19 VSSD VSSD VDDD VDDD DB19 sky130_fd_sc_hd__buf_2
XBUF20 D20 VSSD VSSD VDDD VDDD DB20 sky130_fd_sc_hd__buf_2
XBUF21 D21 VSSD VSSD VDDD VDDD DB21 sky130_fd_sc_hd__buf_2
XBUF22 D22 VSSD VSSD VDDD VDDD DB22 sky130_fd_sc_hd__buf_2
XBUF23 D23 VSSD VSSD VDDD VDDD DB23 sky130_fd_sc_hd__buf_2
XBUF24 D24 VSSD VSSD VDDD VDDD DB24 sky130_fd_sc_hd__buf_2
XBUF25 D25 VSSD VSSD VDDD VDDD DB25 sky130_fd_sc_hd__buf_2
XBUF26 D26 VSSD VSSD VDDD VDDD DB26 sky130_fd_sc_hd__buf_2
XBUF27 D27 VSSD VSSD VDDD VDDD DB27 sky130_fd_sc_hd__buf_2
XBUF28 D28 VSSD VSSD VDDD VDDD DB28 sky130_fd_sc_hd__buf_2
XBUF29 D29 VSSD VSSD VDDD VDDD DB29 sky130_fd_sc_hd__buf_2
XBUF30 D30 VSSD VSSD VDDD VDDD DB30 sky130_fd_sc_hd__buf_2
XBUF31 D31 VSSD VSSD VDDD VDDD DB31 sky130_fd_sc_hd__buf_2
XBUF32 D32 VSSD VSSD VDDD VDDD DB32 sky130_fd_sc_hd__buf_2
XBUF33 D33 VSSD VSSD VDDD VDDD DB33 sky130_fd_sc_hd__buf_2
XBUF34 D34 VSSD VSSD VDDD VDDD DB34 sky130_fd_sc_hd__buf_2
XBUF35 D35 VSSD VSSD VDDD VDDD DB35 sky130_fd_sc_hd__buf_2

* clock tree, one root and four branches of nine latches
XCKROOT CLK VSSD VSSD VDDD VDDD CKR sky130_fd_sc_hd__clkbuf_4
XCKB0 CKR VSSD VSSD VDDD VDDD CK0 sky130_fd_sc_hd__clkbuf_8
XCKB1 CKR VSSD VSSD VDDD VDDD CK1 sky130_fd_sc_hd__clkbuf_8
XCKB2 CKR VSSD VSSD VDDD VDDD CK2 sky130_fd_sc_hd__clkbuf_8
XCKB3 CKR VSSD VSSD VDDD VDDD CK3 sky130_fd_sc_hd__clkbuf_8

* cell latches and drivers
XLD0 DB0 CK0 SW0 SWB0 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD1 DB1 CK0 SW1 SWB1 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD2 DB2 CK0 SW2 SWB2 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD3 DB3 CK0 SW3 SWB3 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD4 DB4 CK0 SW4 SWB4 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD5 DB5 CK0 SW5 SWB5 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD6 DB6 CK0 SW6 SWB6 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD7 DB7 CK0 SW7 SWB7 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD8 DB8 CK0 SW8 SWB8 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD9 DB9 CK1 SW9 SWB9 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD10 DB10 CK1 SW10 SWB10 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD11 DB11 CK1 SW11 SWB11 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD12 DB12 CK1 SW12 SWB12 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD13 DB13 CK1 SW13 SWB13 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD14 DB14 CK1 SW14 SWB14 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD15 DB15 CK1 SW15 SWB15 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD16 DB16 CK1 SW16 SWB16 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD17 DB17 CK1 SW17 SWB17 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD18 DB18 CK2 SW18 SWB18 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD19 DB19 CK2 SW19 SWB19 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD20 DB20 CK2 SW20 SWB20 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD21 DB21 CK2 SW21 SWB21 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD22 DB22 CK2 SW22 SWB22 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD23 DB23 CK2 SW23 SWB23 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD24 DB24 CK2 SW24 SWB24 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD25 DB25 CK2 SW25 SWB25 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD26 DB26 CK2 SW26 SWB26 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD27 DB27 CK3 SW27 SWB27 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD28 DB28 CK3 SW28 SWB28 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD29 DB29 CK3 SW29 SWB29 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD30 DB30 CK3 SW30 SWB30 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD31 DB31 CK3 SW31 SWB31 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD32 DB32 CK3 SW32 SWB32 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD33 DB33 CK3 SW33 SWB33 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD34 DB34 CK3 SW34 SWB34 VDDD VSSD VDDDRV VSSDRV latch_driver
XLD35 DB35 CK3 SW35 SWB35 VDDD VSSD VDDDRV VSSDRV latch_driver

* steering pairs
XSP0 CS0 SW0 SWB0 OUTP OUTN VDDA steer_pair
XSP1 CS1 SW1 SWB1 OUTP OUTN VDDA steer_pair
XSP2 CS2 SW2 SWB2 OUTP OUTN VDDA steer_pair
XSP3 CS3 SW3 SWB3 OUTP OUTN VDDA steer_pair
XSP4 CS4 SW4 SWB4 OUTP OUTN VDDA steer_pair
XSP5 CS5 SW5 SWB5 OUTP OUTN VDDA steer_pair
XSP6 CS6 SW6 SWB6 OUTP OUTN VDDA steer_pair
XSP7 CS7 SW7 SWB7 OUTP OUTN VDDA steer_pair
XSP8 CS8 SW8 SWB8 OUTP OUTN VDDA steer_pair
XSP9 CS9 SW9 SWB9 OUTP OUTN VDDA steer_pair
XSP10 CS10 SW10 SWB10 OUTP OUTN VDDA steer_pair
XSP11 CS11 SW11 SWB11 OUTP OUTN VDDA steer_pair
XSP12 CS12 SW12 SWB12 OUTP OUTN VDDA steer_pair
XSP13 CS13 SW13 SWB13 OUTP OUTN VDDA steer_pair
XSP14 CS14 SW14 SWB14 OUTP OUTN VDDA steer_pair
XSP15 CS15 SW15 SWB15 OUTP OUTN VDDA steer_pair
XSP16 CS16 SW16 SWB16 OUTP OUTN VDDA steer_pair
XSP17 CS17 SW17 SWB17 OUTP OUTN VDDA steer_pair
XSP18 CS18 SW18 SWB18 OUTP OUTN VDDA steer_pair
XSP19 CS19 SW19 SWB19 OUTP OUTN VDDA steer_pair
XSP20 CS20 SW20 SWB20 OUTP OUTN VDDA steer_pair
XSP21 CS21 SW21 SWB21 OUTP OUTN VDDA steer_pair
XSP22 CS22 SW22 SWB22 OUTP OUTN VDDA steer_pair
XSP23 CS23 SW23 SWB23 OUTP OUTN VDDA steer_pair
XSP24 CS24 SW24 SWB24 OUTP OUTN VDDA steer_pair
XSP25 CS25 SW25 SWB25 OUTP OUTN VDDA steer_pair
XSP26 CS26 SW26 SWB26 OUTP OUTN VDDA steer_pair
XSP27 CS27 SW27 SWB27 OUTP OUTN VDDA steer_pair
XSP28 CS28 SW28 SWB28 OUTP OUTN VDDA steer_pair
XSP29 CS29 SW29 SWB29 OUTP OUTN VDDA steer_pair
XSP30 CS30 SW30 SWB30 OUTP OUTN VDDA steer_pair
XSP31 CS31 SW31 SWB31 OUTP OUTN VDDA steer_pair
XSP32 CS32 SW32 SWB32 OUTP OUTN VDDA steer_pair
XSP33 CS33 SW33 SWB33 OUTP OUTN VDDA steer_pair
XSP34 CS34 SW34 SWB34 OUTP OUTN VDDA steer_pair
XSP35 CS35 SW35 SWB35 OUTP OUTN VDDA steer_pair

* estimated wire loads, removed once the level is drawn
* Plain capacitors stand for wiring, as an extraction would give it. The CS wires run
* from the array to the switches, which sit apart from the sources.
CWCKR CKR VSSD 30f
CWCK0 CK0 VSSD 40f
CWCK1 CK1 VSSD 40f
CWCK2 CK2 VSSD 40f
CWCK3 CK3 VSSD 40f
CWD0 DB0 VSSD 10f
CWD1 DB1 VSSD 10f
CWD2 DB2 VSSD 10f
CWD3 DB3 VSSD 10f
CWD4 DB4 VSSD 10f
CWD5 DB5 VSSD 10f
CWD6 DB6 VSSD 10f
CWD7 DB7 VSSD 10f
CWD8 DB8 VSSD 10f
CWD9 DB9 VSSD 10f
CWD10 DB10 VSSD 10f
CWD11 DB11 VSSD 10f
CWD12 DB12 VSSD 10f
CWD13 DB13 VSSD 10f
CWD14 DB14 VSSD 10f
CWD15 DB15 VSSD 10f
CWD16 DB16 VSSD 10f
CWD17 DB17 VSSD 10f
CWD18 DB18 VSSD 10f
CWD19 DB19 VSSD 10f
CWD20 DB20 VSSD 10f
CWD21 DB21 VSSD 10f
CWD22 DB22 VSSD 10f
CWD23 DB23 VSSD 10f
CWD24 DB24 VSSD 10f
CWD25 DB25 VSSD 10f
CWD26 DB26 VSSD 10f
CWD27 DB27 VSSD 10f
CWD28 DB28 VSSD 10f
CWD29 DB29 VSSD 10f
CWD30 DB30 VSSD 10f
CWD31 DB31 VSSD 10f
CWD32 DB32 VSSD 10f
CWD33 DB33 VSSD 10f
CWD34 DB34 VSSD 10f
CWD35 DB35 VSSD 10f
CWCS0 CS0 VSSA 25f
CWCS1 CS1 VSSA 25f
CWCS2 CS2 VSSA 25f
CWCS3 CS3 VSSA 25f
CWCS4 CS4 VSSA 25f
CWCS5 CS5 VSSA 25f
CWCS6 CS6 VSSA 25f
CWCS7 CS7 VSSA 25f
CWCS8 CS8 VSSA 25f
CWCS9 CS9 VSSA 25f
CWCS10 CS10 VSSA 25f
CWCS11 CS11 VSSA 25f
CWCS12 CS12 VSSA 25f
CWCS13 CS13 VSSA 25f
CWCS14 CS14 VSSA 25f
CWCS15 CS15 VSSA 25f
CWCS16 CS16 VSSA 25f
CWCS17 CS17 VSSA 25f
CWCS18 CS18 VSSA 25f
CWCS19 CS19 VSSA 25f
CWCS20 CS20 VSSA 25f
CWCS21 CS21 VSSA 25f
CWCS22 CS22 VSSA 25f
CWCS23 CS23 VSSA 25f
CWCS24 CS24 VSSA 25f
CWCS25 CS25 VSSA 25f
CWCS26 CS26 VSSA 25f
CWCS27 CS27 VSSA 25f
CWCS28 CS28 VSSA 25f
CWCS29 CS29 VSSA 25f
CWCS30 CS30 VSSA 25f
CWCS31 CS31 VSSA 25f
CWCS32 CS32 VSSA 25f
CWCS33 CS33 VSSA 25f
CWCS34 CS34 VSSA 25f
CWCS35 CS35 VSSA 25f
CWOUTP OUTP VSSA 200f
CWOUTN OUTN VSSA 200f

.ends soard
