* Top-plate pin protection

* One bank to VSS, five 50 um^2 n+ to pwell diodes as in the kit's analog pad
* Both banks use the legacy diode cards (D instances). The model set's subcircuit forms scale their series
* resistance to about 1e-11 ohm, and ngspice then resolves their current only in steps of about 10 uA.
* These diodes carry no pj. ngspice 45 aborts on this model's sidewall charge once the junction is 0.1 V
* forward (php 0.29 V), so the 102 um sidewall is folded into the area (63 um^2 gives the same capacitance
* at 1.6 V reverse, and 4 % less saturation current).
.subckt top_pin_bank_vss ANODE CATHODE
D1 ANODE CATHODE sky130_fd_pr__diode_pw2nd_11v0 area=63
D2 ANODE CATHODE sky130_fd_pr__diode_pw2nd_11v0 area=63
D3 ANODE CATHODE sky130_fd_pr__diode_pw2nd_11v0 area=63
D4 ANODE CATHODE sky130_fd_pr__diode_pw2nd_11v0 area=63
D5 ANODE CATHODE sky130_fd_pr__diode_pw2nd_11v0 area=63
.ends top_pin_bank_vss

* One bank to VDDIO, five 50 um^2 p+ to nwell diodes
.subckt top_pin_bank_vddio ANODE CATHODE
D1 ANODE CATHODE sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
D2 ANODE CATHODE sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
D3 ANODE CATHODE sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
D4 ANODE CATHODE sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
D5 ANODE CATHODE sky130_fd_pr__diode_pd2nw_11v0 area=50 pj=102
.ends top_pin_bank_vddio

* Four banks in series each way
* Only MIM plates and poly touch TOP, so the pin may clamp at four diode drops. Four banks leave the
* top plates a window of 5.3 V at 125 C and vddio 3.0 V, which their swing at ff needs. The upper three
* banks to VSS sit in isolated pwells over deep nwell on VDDIO, and the lower three banks to VDDIO in
* floating nwells. The junctions of those wells are left out, because the model set's well diodes resolve
* their current only to about 10 uA in ngspice 45 and a stack with them finds no operating point.
.subckt top_pin PAD VDDIO VSS

* to VSS
XVSS1 WELL_P1 PAD top_pin_bank_vss
XVSS2 WELL_P2 WELL_P1 top_pin_bank_vss
XVSS3 WELL_P3 WELL_P2 top_pin_bank_vss
XVSS4 VSS WELL_P3 top_pin_bank_vss

* to VDDIO
XVDDIO1 PAD WELL_N1 top_pin_bank_vddio
XVDDIO2 WELL_N1 WELL_N2 top_pin_bank_vddio
XVDDIO3 WELL_N2 WELL_N3 top_pin_bank_vddio
XVDDIO4 WELL_N3 VDDIO top_pin_bank_vddio
.ends top_pin
