v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1376 0 0 {name=MINVN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1346 0 0 {name=l1 lab=EN_B}
C {devices/lab_pin.sym} 140 1376 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 180 1406 3 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 180 1376 0 1 {name=l4 lab=VSS}
T {EN_B inverter, minimum size} 310 1346 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1120 0 0 {name=MINVP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1150 3 0 {name=l5 lab=EN_B}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 180 1090 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l8 lab=VDD}
T {PMOS twice the NMOS for a
centred threshold} 310 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1120 0 0 {name=MREF W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 660 1150 3 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l12 lab=VSS}
T {10 uA reference, two 8/2
fingers} 790 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1440 0 0 {name=MOFFB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l14 lab=EN_B}
C {devices/lab_pin.sym} 660 1470 3 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 660 1440 0 1 {name=l16 lab=VSS}
T {minimum size, only grounds
IBIAS} 790 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1120 0 0 {name=MTAILA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l17 lab=TAIL_P}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1300 1150 3 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1300 1120 0 1 {name=l20 lab=VSS}
T {5 uA, one 8/2 finger so vdsat
stays near 80 mV} 1430 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1120 0 0 {name=MTAILB W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1090 0 0 {name=l21 lab=TAIL_N}
C {devices/lab_pin.sym} 1740 1120 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1780 1150 3 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l24 lab=VSS}
T {5 uA, one 8/2 finger so vdsat
stays near 80 mV} 1910 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 640 0 0 {name=MINP W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l25 lab=STAGE1}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 1300 670 3 0 {name=l27 lab=TAIL_P}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l28 lab=VSS}
T {low VT in weak inversion keeps
VGS low at VDD/2 - 50 mV} 1430 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 640 0 0 {name=MINN W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 610 0 0 {name=l29 lab=MIRROR}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 1780 670 3 0 {name=l31 lab=TAIL_N}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l32 lab=VSS}
T {low VT in weak inversion keeps
VGS low at VDD/2 - 50 mV} 1910 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 160 0 0 {name=MLOADO W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 3 0 {name=l33 lab=STAGE1}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l34 lab=MIRROR}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l36 lab=VDD}
T {L 2 for first-stage gain, low
VT for headroom at 1.62 V} 1430 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 160 0 0 {name=MLOADD W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 190 3 0 {name=l37 lab=MIRROR}
C {devices/lab_pin.sym} 1740 160 0 0 {name=l38 lab=MIRROR}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l40 lab=VDD}
T {L 2 for first-stage gain, low
VT for headroom at 1.62 V} 1910 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 160 0 0 {name=MDRV W=200 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 190 3 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 2540 160 0 0 {name=l42 lab=STAGE1}
C {devices/lab_pin.sym} 2580 130 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2580 160 0 1 {name=l44 lab=VDD}
T {gm near 1.5 mS puts the output
pole near 4.5 MHz with 52 pF} 2710 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1120 0 0 {name=MSINK W=192 L=2 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1090 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 2540 1120 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 2580 1150 3 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2580 1120 0 1 {name=l48 lab=VSS}
T {24 fingers of 8/2, 120 uA sets
the falling slew into 52 pF} 2710 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -320 0 0 {name=MOFFG W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -290 3 0 {name=l49 lab=STAGE1}
C {devices/lab_pin.sym} 2060 -320 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 2100 -350 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l52 lab=VDD}
T {holds MDRV off when disabled} 2230 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1120 0 0 {name=MOFFO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1090 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 3020 1120 0 0 {name=l54 lab=EN_B}
C {devices/lab_pin.sym} 3060 1150 3 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3060 1120 0 1 {name=l56 lab=VSS}
T {pulls OUT to VSS when disabled} 3190 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 880 0 0 {name=RDEG W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l57 lab=TAIL_P}
C {devices/lab_pin.sym} 1520 910 3 0 {name=l58 lab=TAIL_N}
C {devices/lab_pin.sym} 1500 880 0 0 {name=l59 lab=VSS}
T {10 kohm between the split
tails halves the pair gm, so
GBW stays near 1.5 MHz while
10 uA / CC stays above 1 V/us} 1670 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 400 0 0 {name=RZ W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l60 lab=STAGE1}
C {devices/lab_pin.sym} 2160 430 3 0 {name=l61 lab=ZERO}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l62 lab=VSS}
T {5.5 kohm puts the compensation
zero near 5 MHz in the left
half plane} 2310 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 720 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l63 lab=ZERO}
C {devices/lab_pin.sym} 2160 750 3 0 {name=l64 lab=OUT}
T {4 x 28 um square, 6.3 pF} 2310 690 0 0 0.2 0.2 {}
T {Test buffer} -300 -450 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -250 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 -200 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -300 -150 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -300 -100 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p7 lab=VSS}
