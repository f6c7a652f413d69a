* Split capacitor array

* One unit: top plate (capm) first, on the floating side
.subckt cap_unit TP BP
XC TP BP sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
.ends cap_unit

* Unary segment, 8 units
.subckt cap_seg8 TP BP
X1 TP BP cap_unit
X2 TP BP cap_unit
X3 TP BP cap_unit
X4 TP BP cap_unit
X5 TP BP cap_unit
X6 TP BP cap_unit
X7 TP BP cap_unit
X8 TP BP cap_unit
.ends cap_seg8

* Binary LSB group on the sub-array node
.subckt cap_lsb SUB BP0 BP1 BP2 BP3 BP4 BP5
XB0 SUB BP0 cap_unit
XB1A SUB BP1 cap_unit
XB1B SUB BP1 cap_unit
XB2A SUB BP2 cap_unit
XB2B SUB BP2 cap_unit
XB2C SUB BP2 cap_unit
XB2D SUB BP2 cap_unit
XB3 SUB BP3 cap_seg8
XB4A SUB BP4 cap_seg8
XB4B SUB BP4 cap_seg8
XB5A SUB BP5 cap_seg8
XB5B SUB BP5 cap_seg8
XB5C SUB BP5 cap_seg8
XB5D SUB BP5 cap_seg8
.ends cap_lsb

* Bridge, 9 units
* Its top plate faces SUB, so that the met3 bottom-plate parasitic lands on TOP and stays out of Cp.
* The trim (Cp/7) is wiring in the layout and comes with the extraction.
.subckt cap_bridge SUB TOP
X1 SUB TOP cap_unit
X2 SUB TOP cap_unit
X3 SUB TOP cap_unit
X4 SUB TOP cap_unit
X5 SUB TOP cap_unit
X6 SUB TOP cap_unit
X7 SUB TOP cap_unit
X8 SUB TOP cap_unit
X9 SUB TOP cap_unit
.ends cap_bridge

* One half
.subckt cap_half TOP SUB
+ BPM1 BPM2 BPM3 BPM4 BPM5 BPM6 BPM7 BPM8 BPM9 BPM10 BPM11 BPM12 BPM13 BPM14 BPM15
+ BPL0 BPL1 BPL2 BPL3 BPL4 BPL5

* unary segments
XM1 TOP BPM1 cap_seg8
XM2 TOP BPM2 cap_seg8
XM3 TOP BPM3 cap_seg8
XM4 TOP BPM4 cap_seg8
XM5 TOP BPM5 cap_seg8
XM6 TOP BPM6 cap_seg8
XM7 TOP BPM7 cap_seg8
XM8 TOP BPM8 cap_seg8
XM9 TOP BPM9 cap_seg8
XM10 TOP BPM10 cap_seg8
XM11 TOP BPM11 cap_seg8
XM12 TOP BPM12 cap_seg8
XM13 TOP BPM13 cap_seg8
XM14 TOP BPM14 cap_seg8
XM15 TOP BPM15 cap_seg8

* binary sub-array and bridge
XL SUB BPL0 BPL1 BPL2 BPL3 BPL4 BPL5 cap_lsb
XB SUB TOP cap_bridge

.ends cap_half

* Both halves and the shared dummy ring
.subckt cap_array TOP_P TOP_N SUB_P SUB_N
+ BPM_P1 BPM_P2 BPM_P3 BPM_P4 BPM_P5 BPM_P6 BPM_P7 BPM_P8 BPM_P9 BPM_P10 BPM_P11 BPM_P12 BPM_P13 BPM_P14 BPM_P15
+ BPL_P0 BPL_P1 BPL_P2 BPL_P3 BPL_P4 BPL_P5
+ BPM_N1 BPM_N2 BPM_N3 BPM_N4 BPM_N5 BPM_N6 BPM_N7 BPM_N8 BPM_N9 BPM_N10 BPM_N11 BPM_N12 BPM_N13 BPM_N14 BPM_N15
+ BPL_N0 BPL_N1 BPL_N2 BPL_N3 BPL_N4 BPL_N5 VSS

XP TOP_P SUB_P
+ BPM_P1 BPM_P2 BPM_P3 BPM_P4 BPM_P5 BPM_P6 BPM_P7 BPM_P8 BPM_P9 BPM_P10 BPM_P11 BPM_P12 BPM_P13 BPM_P14 BPM_P15
+ BPL_P0 BPL_P1 BPL_P2 BPL_P3 BPL_P4 BPL_P5 cap_half
XN TOP_N SUB_N
+ BPM_N1 BPM_N2 BPM_N3 BPM_N4 BPM_N5 BPM_N6 BPM_N7 BPM_N8 BPM_N9 BPM_N10 BPM_N11 BPM_N12 BPM_N13 BPM_N14 BPM_N15
+ BPL_N0 BPL_N1 BPL_N2 BPL_N3 BPL_N4 BPL_N5 cap_half

* dummy ring around 24 x 16 active units, both plates on VSS
XD1 VSS VSS cap_seg8
XD2 VSS VSS cap_seg8
XD3 VSS VSS cap_seg8
XD4 VSS VSS cap_seg8
XD5 VSS VSS cap_seg8
XD6 VSS VSS cap_seg8
XD7 VSS VSS cap_seg8
XD8 VSS VSS cap_seg8
XD9 VSS VSS cap_seg8
XD10 VSS VSS cap_seg8
XD11 VSS VSS cap_unit
XD12 VSS VSS cap_unit
XD13 VSS VSS cap_unit
XD14 VSS VSS cap_unit
.ends cap_array
