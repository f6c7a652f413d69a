* SCPA die

.include scpa_core.spice
.include top_feed.spice
.include top_pin.spice
.include pad_ring_decap.spice

* Every analog block on the die, with its pads. The sequencer, a logic block, drives MSB0 to MSB14, LSB0 to
* LSB5, TEST, RST, SEL_P and SEL_N. The testbenches whole and sort run it in Icarus with its output cells,
* and the others hold those pins at its logic levels through 1 kohm.
.subckt scpa_die VDD VSS VDDIO CKIN_P CKIN_N
+ MSB0 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14
+ LSB0 LSB1 LSB2 LSB3 LSB4 LSB5
+ TEST RST SEL_P SEL_N IBIAS TESTOUT TOP_P TOP_N

* core
XCORE VDD VSS CKIN_P CKIN_N
+ MSB0 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14
+ LSB0 LSB1 LSB2 LSB3 LSB4 LSB5
+ TEST RST SEL_P SEL_N IBIAS TESTOUT TOP_P TOP_N scpa_core

* DC feed of the top plates, open at sort
XFEED TOP_P TOP_N TEST VDD VSS top_feed

* top-plate pads and their protection
CPADP TOP_P VSS 0.2p
CPADN TOP_N VSS 0.2p
XPINP TOP_P VDDIO VSS top_pin
XPINN TOP_N VDDIO VSS top_pin

* supply pads, 0.2 pF each, and the pad ring's decoupling
CPADVDD1 VDD VSS 0.2p
CPADVDD2 VDD VSS 0.2p
CPADVDD3 VDD VSS 0.2p
CPADVDD4 VDD VSS 0.2p
CPADIO VDDIO VSS 0.2p
XIODECAP VDDIO VSS pad_ring_decap
.ends scpa_die
