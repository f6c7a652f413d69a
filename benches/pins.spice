* Package and board of the transmit testbenches

* Die side: the pads VDD, VSS, VDDIO, TOP_P and TOP_N. Board side: SUPPLY and SUPPLY_IO from the board's
* sources, RFOUT into 50 ohm, and the board's ground 0.
.include ../spice/package.spice
.include ../spice/network.spice

.subckt pins VDD VSS VDDIO TOP_P TOP_N SUPPLY SUPPLY_IO RFOUT

* bond wires and die attach
XPACKAGE VDD VSS VDDIO TOP_P TOP_N SUPPLY SUPPLY_IO 0 BOARD_P BOARD_N package

* network and load on the board
XNET BOARD_P BOARD_N RFOUT 0 network
RLOAD RFOUT 0 50
.ends pins
