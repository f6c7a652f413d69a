* Off-core output network

* Coil with the series loss of Q 15 at 915 MHz
.subckt coil A B l=20n
.param rser = {2*3.14159265*915e6*l/15}
L1 A M {l}
R1 M B {rser}
.ends coil

* Series coils, lattice balun and L-match into 50 ohm
* The series coils resonate with about 1.5 pF of array at each top plate. The lattice turns 100 ohm
* differential into 100 ohm single-ended (Z0 100 ohm), and the L-match takes 100 ohm down to 50.
.subckt network TOP_P TOP_N RFOUT VSS

* series coils
XLSP TOP_P BAL_P coil l=20.2n
XLSN TOP_N BAL_N coil l=20.2n

* lattice balun
XLBA BAL_P MID coil l=17.4n
XLBB BAL_N VSS coil l=17.4n
XCBA BAL_N MID sky130_fd_pr__cap_mim_m3_1 W=29.34 L=29.34 MF=1 m=1
XCBB BAL_P VSS sky130_fd_pr__cap_mim_m3_1 W=29.34 L=29.34 MF=1 m=1

* L-match
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 W=29.34 L=29.34 MF=1 m=1
XLM MID RFOUT coil l=8.70n
.ends network
