* Off-core output network

* Coil with the series loss of Q 15 at 915 MHz
.subckt coil A B l=20n
.param rser = {2*3.14159265*915e6*l/15}
L1 A M {l}
R1 M B {rser}
.ends coil

* DC blocks, series coils, lattice balun and L-match into 50 ohm
* The series coils and DC blocks resonate with about 1.8 pF at each top plate (array, pin and its
* protection). The lattice turns 84 ohm differential into 84 ohm single-ended (Z0 84 ohm), and the
* L-match takes 84 ohm down to 50.
.subckt network TOP_P TOP_N RFOUT VSS

* DC blocks, 20 pF: the top plates take their DC level from network_bias
XCDP TOP_P DCB_P sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11
XCDN TOP_N DCB_N sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11

* series coils
XLSP DCB_P BAL_P coil l=20.0n
XLSN DCB_N BAL_N coil l=20.0n

* lattice balun
XLBA BAL_P MID coil l=14.6n
XLBB BAL_N VSS coil l=14.6n
XCBA BAL_N MID sky130_fd_pr__cap_mim_m3_1 W=32.03 L=32.03 MF=1 m=1
XCBB BAL_P VSS sky130_fd_pr__cap_mim_m3_1 W=32.03 L=32.03 MF=1 m=1

* L-match
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 W=29.07 L=29.07 MF=1 m=1
XLM MID RFOUT coil l=7.17n
.ends network

* DC reference of the top plates
* Each top plate is fed from VDD through 50 kohm of poly. With the core's reset taps to VCM this holds
* TOP at about 0.93 VDD, near the middle of the protection's window on vddio, and costs under 1 % of the
* output power.
.subckt network_bias TOP_P TOP_N VDD VSS
XRFP VDD TOP_P VSS sky130_fd_pr__res_high_po W=0.35 L=53.5 mult=1 m=1
XRFN VDD TOP_N VSS sky130_fd_pr__res_high_po W=0.35 L=53.5 mult=1 m=1
.ends network_bias
