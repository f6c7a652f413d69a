* Package and pads

* One bond wire, about 1 mm
* Wires in parallel are drawn one by one and their mutual inductance is left out, so four wires count as
* 0.25 nH. The wires are not the kit's devices, so they are a plain L and R.
.subckt bond_wire DIE BOARD
L1 DIE WIRE 1n
R1 WIRE BOARD 0.1
.ends bond_wire

* Decoupling of the pad ring's supply on the die
* The top-plate protection draws up to 3.4 mA peak of displacement current from VDDIO. The pad ring must
* provide at least this 100 pF, so it is modelled here and not in the core.
.subckt pad_ring_decap VDDIO VSS

* 100 pF: with the VDDIO wire and the VSS wires it resonates near 400 MHz, under half the carrier
XC1 VDDIO DAMP sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=50

* 3.3 ohm: the tank's own impedance, so Q is about 1
XR1 DAMP VSS sky130_fd_pr__res_generic_po W=73 L=5 m=1
.ends pad_ring_decap

* Pads and bond wires of every pin in use
* TOP_P and TOP_N are the pads' die side, BOARD_P and BOARD_N the board end of their wires. The pads of
* TOP_P and TOP_N are placed with their protection, because they stay on the top plates at sort. The board
* supplies VDD and VDDIO at the board end of the wires (SUPPLY, SUPPLY_IO), and GROUND is its ground.
.subckt package VDD VSS VDDIO TOP_P TOP_N SUPPLY SUPPLY_IO GROUND BOARD_P BOARD_N

* supply pads, 0.2 pF each
CPADVDD1 VDD VSS 0.2p
CPADVDD2 VDD VSS 0.2p
CPADVDD3 VDD VSS 0.2p
CPADVDD4 VDD VSS 0.2p
CPADIO VDDIO VSS 0.2p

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
XIODECAP VDDIO VSS pad_ring_decap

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
