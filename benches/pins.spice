* Pins of the transmit testbenches

* Die side: VDD, VSS and VDDIO of the core, the top plates TOP_P and TOP_N, and FEED_P and FEED_N, where
* the DC feed and the bond wires of the top plates join their pads. A testbench ties FEED_P to TOP_P and
* FEED_N to TOP_N, unless it detaches the board at sort. Board side: SUPPLY and SUPPLY_IO from the
* board's sources, RFOUT into 50 ohm, and the board's ground 0.
.subckt pins VDD VSS VDDIO TOP_P TOP_N FEED_P FEED_N SUPPLY SUPPLY_IO RFOUT

* top-plate pads and their protection
* The probes sit in the protection's VDDIO and VSS legs. Forward conduction of either stack reads negative.
CPADP TOP_P VSS 0.2p
CPADN TOP_N VSS 0.2p
XPINP TOP_P PIN_IO_P PIN_SS_P top_pin
XPINN TOP_N PIN_IO_N PIN_SS_N top_pin
VPIOP VDDIO PIN_IO_P 0
VPSSP PIN_SS_P VSS 0
VPION VDDIO PIN_IO_N 0
VPSSN PIN_SS_N VSS 0

* DC feed of the top plates on the die
XBIAS FEED_P FEED_N VDD VSS network_bias

* bond wires and supply pads
XPACKAGE VDD VSS VDDIO FEED_P FEED_N SUPPLY SUPPLY_IO 0 BOARD_P BOARD_N package

* network and load on the board
XNET BOARD_P BOARD_N RFOUT 0 network
RLOAD RFOUT 0 50
.ends pins
