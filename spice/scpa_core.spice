* SCPA core

.subckt scpa_core VDD VSS CKIN_P CKIN_N
+ MSB0 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14
+ LSB0 LSB1 LSB2 LSB3 LSB4 LSB5
+ TEST RST SEL_P SEL_N IBIAS TESTOUT TOP_P TOP_N

* carrier receiver
XRX CKIN_P CKIN_N TEST CKP CKN VDD VSS rx

* P half slices on CKP
XSPM1 CKP MSB0 BPM_P1 VDD VSS slice_msb
XSPM2 CKP MSB1 BPM_P2 VDD VSS slice_msb
XSPM3 CKP MSB2 BPM_P3 VDD VSS slice_msb
XSPM4 CKP MSB3 BPM_P4 VDD VSS slice_msb
XSPM5 CKP MSB4 BPM_P5 VDD VSS slice_msb
XSPM6 CKP MSB5 BPM_P6 VDD VSS slice_msb
XSPM7 CKP MSB6 BPM_P7 VDD VSS slice_msb
XSPM8 CKP MSB7 BPM_P8 VDD VSS slice_msb
XSPM9 CKP MSB8 BPM_P9 VDD VSS slice_msb
XSPM10 CKP MSB9 BPM_P10 VDD VSS slice_msb
XSPM11 CKP MSB10 BPM_P11 VDD VSS slice_msb
XSPM12 CKP MSB11 BPM_P12 VDD VSS slice_msb
XSPM13 CKP MSB12 BPM_P13 VDD VSS slice_msb
XSPM14 CKP MSB13 BPM_P14 VDD VSS slice_msb
XSPM15 CKP MSB14 BPM_P15 VDD VSS slice_msb
XSPL0 CKP LSB0 BPL_P0 VDD VSS slice_lsb0
XSPL1 CKP LSB1 BPL_P1 VDD VSS slice_lsb1
XSPL2 CKP LSB2 BPL_P2 VDD VSS slice_lsb2
XSPL3 CKP LSB3 BPL_P3 VDD VSS slice_lsb3
XSPL4 CKP LSB4 BPL_P4 VDD VSS slice_lsb4
XSPL5 CKP LSB5 BPL_P5 VDD VSS slice_lsb5

* N half slices on CKN
XSNM1 CKN MSB0 BPM_N1 VDD VSS slice_msb
XSNM2 CKN MSB1 BPM_N2 VDD VSS slice_msb
XSNM3 CKN MSB2 BPM_N3 VDD VSS slice_msb
XSNM4 CKN MSB3 BPM_N4 VDD VSS slice_msb
XSNM5 CKN MSB4 BPM_N5 VDD VSS slice_msb
XSNM6 CKN MSB5 BPM_N6 VDD VSS slice_msb
XSNM7 CKN MSB6 BPM_N7 VDD VSS slice_msb
XSNM8 CKN MSB7 BPM_N8 VDD VSS slice_msb
XSNM9 CKN MSB8 BPM_N9 VDD VSS slice_msb
XSNM10 CKN MSB9 BPM_N10 VDD VSS slice_msb
XSNM11 CKN MSB10 BPM_N11 VDD VSS slice_msb
XSNM12 CKN MSB11 BPM_N12 VDD VSS slice_msb
XSNM13 CKN MSB12 BPM_N13 VDD VSS slice_msb
XSNM14 CKN MSB13 BPM_N14 VDD VSS slice_msb
XSNM15 CKN MSB14 BPM_N15 VDD VSS slice_msb
XSNL0 CKN LSB0 BPL_N0 VDD VSS slice_lsb0
XSNL1 CKN LSB1 BPL_N1 VDD VSS slice_lsb1
XSNL2 CKN LSB2 BPL_N2 VDD VSS slice_lsb2
XSNL3 CKN LSB3 BPL_N3 VDD VSS slice_lsb3
XSNL4 CKN LSB4 BPL_N4 VDD VSS slice_lsb4
XSNL5 CKN LSB5 BPL_N5 VDD VSS slice_lsb5

* bottom-plate wiring of the array, computed from its drawing by layout/wiring.py
XWIRING
+ BPM_P1 BPM_P2 BPM_P3 BPM_P4 BPM_P5 BPM_P6 BPM_P7 BPM_P8 BPM_P9 BPM_P10 BPM_P11 BPM_P12 BPM_P13 BPM_P14 BPM_P15
+ BPL_P0 BPL_P1 BPL_P2 BPL_P3 BPL_P4 BPL_P5
+ BPM_N1 BPM_N2 BPM_N3 BPM_N4 BPM_N5 BPM_N6 BPM_N7 BPM_N8 BPM_N9 BPM_N10 BPM_N11 BPM_N12 BPM_N13 BPM_N14 BPM_N15
+ BPL_N0 BPL_N1 BPL_N2 BPL_N3 BPL_N4 BPL_N5
+ BPM_P1_ARRAY BPM_P2_ARRAY BPM_P3_ARRAY BPM_P4_ARRAY BPM_P5_ARRAY BPM_P6_ARRAY BPM_P7_ARRAY BPM_P8_ARRAY BPM_P9_ARRAY BPM_P10_ARRAY BPM_P11_ARRAY BPM_P12_ARRAY BPM_P13_ARRAY BPM_P14_ARRAY BPM_P15_ARRAY
+ BPL_P0_ARRAY BPL_P1_ARRAY BPL_P2_ARRAY BPL_P3_ARRAY BPL_P4_ARRAY BPL_P5_ARRAY
+ BPM_N1_ARRAY BPM_N2_ARRAY BPM_N3_ARRAY BPM_N4_ARRAY BPM_N5_ARRAY BPM_N6_ARRAY BPM_N7_ARRAY BPM_N8_ARRAY BPM_N9_ARRAY BPM_N10_ARRAY BPM_N11_ARRAY BPM_N12_ARRAY BPM_N13_ARRAY BPM_N14_ARRAY BPM_N15_ARRAY
+ BPL_N0_ARRAY BPL_N1_ARRAY BPL_N2_ARRAY BPL_N3_ARRAY BPL_N4_ARRAY BPL_N5_ARRAY
+ array_wiring

* capacitor array
XARRAY TOP_P TOP_N SUB_P SUB_N
+ BPM_P1_ARRAY BPM_P2_ARRAY BPM_P3_ARRAY BPM_P4_ARRAY BPM_P5_ARRAY BPM_P6_ARRAY BPM_P7_ARRAY BPM_P8_ARRAY BPM_P9_ARRAY BPM_P10_ARRAY BPM_P11_ARRAY BPM_P12_ARRAY BPM_P13_ARRAY BPM_P14_ARRAY BPM_P15_ARRAY
+ BPL_P0_ARRAY BPL_P1_ARRAY BPL_P2_ARRAY BPL_P3_ARRAY BPL_P4_ARRAY BPL_P5_ARRAY
+ BPM_N1_ARRAY BPM_N2_ARRAY BPM_N3_ARRAY BPM_N4_ARRAY BPM_N5_ARRAY BPM_N6_ARRAY BPM_N7_ARRAY BPM_N8_ARRAY BPM_N9_ARRAY BPM_N10_ARRAY BPM_N11_ARRAY BPM_N12_ARRAY BPM_N13_ARRAY BPM_N14_ARRAY BPM_N15_ARRAY
+ BPL_N0_ARRAY BPL_N1_ARRAY BPL_N2_ARRAY BPL_N3_ARRAY BPL_N4_ARRAY BPL_N5_ARRAY VSS cap_array

* supply decoupling
XDECAP VDD VSS decap

* test path
XSW TOP_P TOP_N SUB_P SUB_N BUFIN RST SEL_P SEL_N VDD VSS testsw
XBUF BUFIN TESTOUT TESTOUT IBIAS TEST VDD VSS testbuf

* estimated wire loads
* Each carrier line runs past 21 slices (about 400 um of met2).
CWCKP CKP VSS 50f
CWCKN CKN VSS 50f
CWBUF BUFIN VSS 5f
CWMSB0 MSB0 VSS 10f
CWMSB1 MSB1 VSS 10f
CWMSB2 MSB2 VSS 10f
CWMSB3 MSB3 VSS 10f
CWMSB4 MSB4 VSS 10f
CWMSB5 MSB5 VSS 10f
CWMSB6 MSB6 VSS 10f
CWMSB7 MSB7 VSS 10f
CWMSB8 MSB8 VSS 10f
CWMSB9 MSB9 VSS 10f
CWMSB10 MSB10 VSS 10f
CWMSB11 MSB11 VSS 10f
CWMSB12 MSB12 VSS 10f
CWMSB13 MSB13 VSS 10f
CWMSB14 MSB14 VSS 10f
CWLSB0 LSB0 VSS 10f
CWLSB1 LSB1 VSS 10f
CWLSB2 LSB2 VSS 10f
CWLSB3 LSB3 VSS 10f
CWLSB4 LSB4 VSS 10f
CWLSB5 LSB5 VSS 10f
.ends scpa_core

.include array_wiring.spice
