* Off-core output network

* Coil with the series loss of Q 15 at 915 MHz
.subckt coil A B l=20n
.param rser = {2*3.14159265*915e6*l/15}
L1 A M {l}
R1 M B {rser}
.ends coil

* DC blocks, series coils, lattice balun and L-match into 50 ohm
* The series coils, each with the 1 nH bond wire of its top plate ahead of it, and the DC blocks resonate
* with about 2.0 pF at each top plate (array, its extracted wiring, pin and protection). The lattice turns 72 ohm differential into 72 ohm single-ended (Z0 72 ohm),
* and the L-match takes 72 ohm down to 50.
.subckt network TOP_P TOP_N RFOUT VSS

* DC blocks, 20 pF: the top plates take their DC level from the feed and the reset taps on the die
XCDP TOP_P DCB_P sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11
XCDN TOP_N DCB_N sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11

* series coils, 1 nH short of 18.4 nH for the bond wire
XLSP DCB_P BAL_P coil l=17.4n
XLSN DCB_N BAL_N coil l=17.4n

* lattice balun
XLBA BAL_P MID coil l=12.5n
XLBB BAL_N VSS coil l=12.5n
XCBA BAL_N MID sky130_fd_pr__cap_mim_m3_1 W=34.61 L=34.61 MF=1 m=1
XCBB BAL_P VSS sky130_fd_pr__cap_mim_m3_1 W=34.61 L=34.61 MF=1 m=1

* L-match
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 W=28.15 L=28.15 MF=1 m=1
XLM MID RFOUT coil l=5.77n
.ends network
