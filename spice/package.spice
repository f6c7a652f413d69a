* Package

* One bond wire, about 1 mm
* Wires in parallel are drawn one by one and their mutual inductance is left out, so four wires count as
* 0.25 nH. The wires are not the kit's devices, so they are a plain L and R.
.subckt bond_wire DIE BOARD
L1 DIE WIRE 1n
R1 WIRE BOARD 0.1
.ends bond_wire

* Bond wires of every pin in use and the die attach
* VDD, VSS, VDDIO, TOP_P and TOP_N are the pads on the die, BOARD_P and BOARD_N the board end of the
* top plates' wires. The board supplies VDD and VDDIO at the board end of the wires (SUPPLY, SUPPLY_IO),
* and GROUND is its ground.
.subckt package VDD VSS VDDIO TOP_P TOP_N SUPPLY SUPPLY_IO GROUND BOARD_P BOARD_N

* core supply, four wires each way
XWVDD1 VDD SUPPLY bond_wire
XWVDD2 VDD SUPPLY bond_wire
XWVDD3 VDD SUPPLY bond_wire
XWVDD4 VDD SUPPLY bond_wire
XWVSS1 VSS GROUND bond_wire
XWVSS2 VSS GROUND bond_wire
XWVSS3 VSS GROUND bond_wire
XWVSS4 VSS GROUND bond_wire

* pad ring supply
XWIO VDDIO SUPPLY_IO bond_wire

* top plates
XWTOPP TOP_P BOARD_P bond_wire
XWTOPN TOP_N BOARD_N bond_wire

* die attach
* The substrate (VSS) faces the grounded paddle through insulating epoxy. A die of 2 by 2 mm on 25 um of
* epoxy with a relative permittivity of 4 gives 5.7 pF, and the substrate from the taps to the back of the
* die adds about 10 ohm. Without this path the die hangs on its wires alone and rings in common mode near
* 16 GHz at every edge.
CATTACH VSS ATTACH 5.7p
RATTACH ATTACH GROUND 10
.ends package
