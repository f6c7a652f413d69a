v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=21.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {20k: 45 uA, stiff against the pumping of the SUB switches in transmit} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2 W=0.35 L=21.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=VCM}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
T {matched to R1 for mid-rail} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {0.8 pF: holds VCM while 1.7 pF top plates reset} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l9 lab=VCM}
C {devices/lab_pin.sym} 300 230 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 lab=RST}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 lab=RSTB}
C {devices/lab_pin.sym} 720 0 0 0 {name=l14 lab=VDD}
T {small: drives two switch gates} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l15 lab=RSTB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l16 lab=RST}
C {devices/lab_pin.sym} 720 230 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=SEL_P}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=SELB_P}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=VDD}
T {small: drives two switch gates} 1040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MI3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 lab=SELB_P}
C {devices/lab_pin.sym} 980 200 0 0 {name=l24 lab=SEL_P}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MI6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l28 lab=SEL_N}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l29 lab=SELB_N}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l30 lab=VDD}
T {small: drives two switch gates} 1340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MI5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l31 lab=SELB_N}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l32 lab=SEL_N}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RRP W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l35 lab=TOP_P}
C {devices/lab_pin.sym} 0 530 0 0 {name=l36 lab=TAPR_P}
C {devices/lab_pin.sym} -20 500 0 0 {name=l37 lab=VSS}
T {200k: keeps junctions off the swinging top plate} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MRP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l38 lab=TAPR_P}
C {devices/lab_pin.sym} 280 500 0 0 {name=l39 lab=RST}
C {devices/lab_pin.sym} 320 530 0 0 {name=l40 lab=VCM}
C {devices/lab_pin.sym} 320 500 0 0 {name=l41 lab=VSS}
T {minimum: sits behind 200k} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MRP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l42 lab=TAPR_P}
C {devices/lab_pin.sym} 580 500 0 0 {name=l43 lab=RSTB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l44 lab=VCM}
C {devices/lab_pin.sym} 620 500 0 0 {name=l45 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RRN W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l46 lab=TOP_N}
C {devices/lab_pin.sym} 0 930 0 0 {name=l47 lab=TAPR_N}
C {devices/lab_pin.sym} -20 900 0 0 {name=l48 lab=VSS}
T {200k: keeps junctions off the swinging top plate} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MRN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l49 lab=TAPR_N}
C {devices/lab_pin.sym} 280 900 0 0 {name=l50 lab=RST}
C {devices/lab_pin.sym} 320 930 0 0 {name=l51 lab=VCM}
C {devices/lab_pin.sym} 320 900 0 0 {name=l52 lab=VSS}
T {minimum: sits behind 200k} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MRN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l53 lab=TAPR_N}
C {devices/lab_pin.sym} 580 900 0 0 {name=l54 lab=RSTB}
C {devices/lab_pin.sym} 620 930 0 0 {name=l55 lab=VCM}
C {devices/lab_pin.sym} 620 900 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 1300 0 0 {name=MSP1 W=0.42 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l57 lab=SUB_P}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l58 lab=RST}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l60 lab=VSS}
T {thick-oxide native: SUB swings past both rails in transmit. Minimum size (25k to 80k), SUB resets in 0.1 us} 340 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 1600 0 0 {name=MSN1 W=0.42 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l65 lab=SUB_N}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l66 lab=RST}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l68 lab=VSS}
T {thick-oxide native: SUB swings past both rails in transmit. Minimum size (25k to 80k), SUB resets in 0.1 us} 340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RSP W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l73 lab=TOP_P}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l74 lab=TAPS_P}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l75 lab=VSS}
T {200k: second tap, buffer side} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MTP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l76 lab=TAPS_P}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l77 lab=SEL_P}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l78 lab=BUFIN}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l79 lab=VSS}
T {minimum: sits behind 200k} 340 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l80 lab=TAPS_P}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l81 lab=SELB_P}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l82 lab=BUFIN}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RSN W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l84 lab=TOP_N}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l85 lab=TAPS_N}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l86 lab=VSS}
T {200k: second tap, buffer side} 40 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l87 lab=TAPS_N}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l88 lab=SEL_N}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l89 lab=BUFIN}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l90 lab=VSS}
T {minimum: sits behind 200k} 340 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l91 lab=TAPS_N}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l92 lab=SELB_N}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l93 lab=BUFIN}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MH1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l96 lab=SEL_P}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l97 lab=NOR_MID}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l98 lab=VDD}
T {NOR of the selects} 1040 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2100 0 0 {name=MH2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l99 lab=NOR_MID}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l100 lab=SEL_N}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l101 lab=IDLE}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=MH3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1970 0 0 {name=l103 lab=IDLE}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l104 lab=SEL_P}
C {devices/lab_pin.sym} 1320 2030 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1320 2000 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=MH4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l107 lab=IDLE}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l108 lab=SEL_N}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MH5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l111 lab=BUFIN}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l112 lab=IDLE}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l113 lab=VCM}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l114 lab=VSS}
T {weak hold of BUFIN at VCM while no tap is selected} 1040 2420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TOP_P}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=TOP_N}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=SUB_P}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=SUB_N}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=BUFIN}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=SEL_P}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=SEL_N}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
T {Test switches and mid-rail reference} -400 -600 0 0 0.3 0.3 {}
T {Top plates are reached only through 200k poly, because they swing beyond both rails in transmit.} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 2000 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1970 0 0 {name=l115 lab=TAPS_P}
C {devices/lab_pin.sym} -300 2030 0 0 {name=l116 lab=VSS}
T {0.1 pF: holds the select switches still while TOP swings in transmit} -560 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 2400 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 2370 0 0 {name=l118 lab=TAPS_N}
C {devices/lab_pin.sym} -300 2430 0 0 {name=l119 lab=VSS}
T {0.1 pF: holds the select switches still while TOP swings in transmit} -560 2440 0 0 0.2 0.2 {}
