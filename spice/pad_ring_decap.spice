* Pad ring decoupling

* The top-plate protection draws up to 3.4 mA peak of displacement current from VDDIO. The pad ring must
* provide at least this 100 pF on the die.
.subckt pad_ring_decap VDDIO VSS

* 100 pF: with the VDDIO wire and the VSS wires it resonates near 400 MHz, under half the carrier
XC1 VDDIO DAMP sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=50

* 3.3 ohm: the tank's own impedance, so Q is about 1
XR1 DAMP VSS sky130_fd_pr__res_generic_po W=73 L=5 m=1
.ends pad_ring_decap
