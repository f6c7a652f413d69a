* SCPA die

.include scpa_core.spice
.include top_feed.spice
.include top_pin.spice
.include pad_ring_decap.spice

* Every block on the die, in the state that its pins set. EN_* are the outputs of scpa_ctrl's registers,
* which drive the core through the sequencer's output cells, so a testbench that includes this file also
* includes the standard-cell netlist of sky130_fd_sc_hd. The pads are the nodes VDD, VSS, VDDIO, CKIN_P,
* CKIN_N, IBIAS, TESTOUT, TOP_P and TOP_N.
.subckt scpa_die VDD VSS VDDIO CKIN_P CKIN_N
+ EN_MSB0 EN_MSB1 EN_MSB2 EN_MSB3 EN_MSB4 EN_MSB5 EN_MSB6 EN_MSB7 EN_MSB8 EN_MSB9 EN_MSB10 EN_MSB11 EN_MSB12 EN_MSB13 EN_MSB14
+ EN_LSB0 EN_LSB1 EN_LSB2 EN_LSB3 EN_LSB4 EN_LSB5
+ EN_TEST EN_RST EN_SEL_P EN_SEL_N IBIAS TESTOUT TOP_P TOP_N

* output cells of the sequencer
XBMSB0 EN_MSB0 VSS VSS VDD VDD MSB0 sky130_fd_sc_hd__buf_2
XBMSB1 EN_MSB1 VSS VSS VDD VDD MSB1 sky130_fd_sc_hd__buf_2
XBMSB2 EN_MSB2 VSS VSS VDD VDD MSB2 sky130_fd_sc_hd__buf_2
XBMSB3 EN_MSB3 VSS VSS VDD VDD MSB3 sky130_fd_sc_hd__buf_2
XBMSB4 EN_MSB4 VSS VSS VDD VDD MSB4 sky130_fd_sc_hd__buf_2
XBMSB5 EN_MSB5 VSS VSS VDD VDD MSB5 sky130_fd_sc_hd__buf_2
XBMSB6 EN_MSB6 VSS VSS VDD VDD MSB6 sky130_fd_sc_hd__buf_2
XBMSB7 EN_MSB7 VSS VSS VDD VDD MSB7 sky130_fd_sc_hd__buf_2
XBMSB8 EN_MSB8 VSS VSS VDD VDD MSB8 sky130_fd_sc_hd__buf_2
XBMSB9 EN_MSB9 VSS VSS VDD VDD MSB9 sky130_fd_sc_hd__buf_2
XBMSB10 EN_MSB10 VSS VSS VDD VDD MSB10 sky130_fd_sc_hd__buf_2
XBMSB11 EN_MSB11 VSS VSS VDD VDD MSB11 sky130_fd_sc_hd__buf_2
XBMSB12 EN_MSB12 VSS VSS VDD VDD MSB12 sky130_fd_sc_hd__buf_2
XBMSB13 EN_MSB13 VSS VSS VDD VDD MSB13 sky130_fd_sc_hd__buf_2
XBMSB14 EN_MSB14 VSS VSS VDD VDD MSB14 sky130_fd_sc_hd__buf_2
XBLSB0 EN_LSB0 VSS VSS VDD VDD LSB0 sky130_fd_sc_hd__buf_2
XBLSB1 EN_LSB1 VSS VSS VDD VDD LSB1 sky130_fd_sc_hd__buf_2
XBLSB2 EN_LSB2 VSS VSS VDD VDD LSB2 sky130_fd_sc_hd__buf_2
XBLSB3 EN_LSB3 VSS VSS VDD VDD LSB3 sky130_fd_sc_hd__buf_2
XBLSB4 EN_LSB4 VSS VSS VDD VDD LSB4 sky130_fd_sc_hd__buf_2
XBLSB5 EN_LSB5 VSS VSS VDD VDD LSB5 sky130_fd_sc_hd__buf_2
XBTEST EN_TEST VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2
XBRST EN_RST VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBSELP EN_SEL_P VSS VSS VDD VDD SEL_P sky130_fd_sc_hd__buf_2
XBSELN EN_SEL_N VSS VSS VDD VDD SEL_N sky130_fd_sc_hd__buf_2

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
