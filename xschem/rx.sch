v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CKIN_P}
C {devices/ipin.sym} -400 -550 0 0 {name=p2 lab=CKIN_N}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=TEST}
C {devices/opin.sym} -400 -450 0 0 {name=p4 lab=CKP}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=CKN}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=GATE_P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=CKIN_P}
T {12 x 12 um (about 290 fF) passes over 95 % of the carrier to the gate, met3 plate on the source side} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=AMP_P}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=GATE_P}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=VSS}
T {about 55 kohm, far above the MIM reactance, bias settles in tens of ns} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MP1p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l7 lab=AMP_P}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l8 lab=GATE_P}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l9 lab=VDD}
T {P/N 2:1 puts the trip point near mid-rail} 760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MP1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l10 lab=AMP_P}
C {devices/lab_pin.sym} 720 110 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 680 80 0 0 {name=l12 lab=GATE_P}
C {devices/lab_pin.sym} 720 80 0 0 {name=l13 lab=VSS}
T {1 um with 2 um PMOS swings nearly rail to rail at every corner} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MP2p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l15 lab=SQ_P}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l16 lab=AMP_P}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l17 lab=VDD}
T {same ratio as the input stage, so the trip points track} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MP2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l18 lab=SQ_P}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l20 lab=AMP_P}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l21 lab=VSS}
T {same ratio as the input stage} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -80 0 0 {name=MPkp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -110 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l23 lab=SQ_N}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l24 lab=SQ_P}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l25 lab=VDD}
T {keeper at half the squarer strength} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MPkn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l26 lab=SQ_N}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l28 lab=SQ_P}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l29 lab=VSS}
T {keeper at half the squarer strength} 2160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -240 0 0 {name=MP3p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=l31 lab=NOR_P}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=l32 lab=SQ_P}
C {devices/lab_pin.sym} 2820 -240 0 0 {name=l33 lab=VDD}
T {two 8 um in series match a 4 um inverter pull-up} 2860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -80 0 0 {name=MP3t W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -110 0 0 {name=l34 lab=NOR_P}
C {devices/lab_pin.sym} 2820 -50 0 0 {name=l35 lab=DRV_P}
C {devices/lab_pin.sym} 2780 -80 0 0 {name=l36 lab=TEST}
C {devices/lab_pin.sym} 2820 -80 0 0 {name=l37 lab=VDD}
T {TEST next to DRV, so the carrier side is cut off in test and CK stays static} 2860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MP3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l38 lab=DRV_P}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l40 lab=SQ_P}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l41 lab=VSS}
T {fan-out about 4 into the output inverter} 2860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 80 0 0 {name=MP3u W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 50 0 0 {name=l42 lab=DRV_P}
C {devices/lab_pin.sym} 3270 110 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 3230 80 0 0 {name=l44 lab=TEST}
C {devices/lab_pin.sym} 3270 80 0 0 {name=l45 lab=VSS}
T {holds DRV low in test only, static} 3310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -80 0 0 {name=MP4p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -110 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3920 -50 0 0 {name=l47 lab=CKP}
C {devices/lab_pin.sym} 3880 -80 0 0 {name=l48 lab=DRV_P}
C {devices/lab_pin.sym} 3920 -80 0 0 {name=l49 lab=VDD}
T {drives 21 slice inputs and 50 fF of wire} 3960 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 80 0 0 {name=MP4n W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 50 0 0 {name=l50 lab=CKP}
C {devices/lab_pin.sym} 3920 110 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3880 80 0 0 {name=l52 lab=DRV_P}
C {devices/lab_pin.sym} 3920 80 0 0 {name=l53 lab=VSS}
T {12:4.5 balances the edges into the slice load, 50 % duty at tt} 3960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l54 lab=GATE_N}
C {devices/lab_pin.sym} 0 630 0 0 {name=l55 lab=CKIN_N}
T {12 x 12 um (about 290 fF) passes over 95 % of the carrier to the gate, met3 plate on the source side} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l56 lab=AMP_N}
C {devices/lab_pin.sym} 300 630 0 0 {name=l57 lab=GATE_N}
C {devices/lab_pin.sym} 280 600 0 0 {name=l58 lab=VSS}
T {about 55 kohm, far above the MIM reactance, bias settles in tens of ns} 260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MN1p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 550 0 0 {name=l60 lab=AMP_N}
C {devices/lab_pin.sym} 680 520 0 0 {name=l61 lab=GATE_N}
C {devices/lab_pin.sym} 720 520 0 0 {name=l62 lab=VDD}
T {P/N 2:1 puts the trip point near mid-rail} 760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=MN1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 650 0 0 {name=l63 lab=AMP_N}
C {devices/lab_pin.sym} 720 710 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 680 680 0 0 {name=l65 lab=GATE_N}
C {devices/lab_pin.sym} 720 680 0 0 {name=l66 lab=VSS}
T {1 um with 2 um PMOS swings nearly rail to rail at every corner} 760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MN2p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l68 lab=SQ_N}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l69 lab=AMP_N}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l70 lab=VDD}
T {same ratio as the input stage, so the trip points track} 1460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MN2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l71 lab=SQ_N}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l73 lab=AMP_N}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l74 lab=VSS}
T {same ratio as the input stage} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MNkp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l76 lab=SQ_P}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l77 lab=SQ_N}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l78 lab=VDD}
T {keeper at half the squarer strength} 2160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 0 {name=MNkn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l79 lab=SQ_P}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l81 lab=SQ_N}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l82 lab=VSS}
T {keeper at half the squarer strength} 2160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=MN3p W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l84 lab=NOR_N}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l85 lab=SQ_N}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l86 lab=VDD}
T {two 8 um in series match a 4 um inverter pull-up} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 520 0 0 {name=MN3t W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 490 0 0 {name=l87 lab=NOR_N}
C {devices/lab_pin.sym} 2820 550 0 0 {name=l88 lab=DRV_N}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l89 lab=TEST}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l90 lab=VDD}
T {TEST next to DRV, so the carrier side is cut off in test and CK stays static} 2860 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 680 0 0 {name=MN3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l91 lab=DRV_N}
C {devices/lab_pin.sym} 2820 710 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2780 680 0 0 {name=l93 lab=SQ_N}
C {devices/lab_pin.sym} 2820 680 0 0 {name=l94 lab=VSS}
T {fan-out about 4 into the output inverter} 2860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 680 0 0 {name=MN3u W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 650 0 0 {name=l95 lab=DRV_N}
C {devices/lab_pin.sym} 3270 710 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 3230 680 0 0 {name=l97 lab=TEST}
C {devices/lab_pin.sym} 3270 680 0 0 {name=l98 lab=VSS}
T {holds DRV low in test only, static} 3310 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 520 0 0 {name=MN4p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 490 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3920 550 0 0 {name=l100 lab=CKN}
C {devices/lab_pin.sym} 3880 520 0 0 {name=l101 lab=DRV_N}
C {devices/lab_pin.sym} 3920 520 0 0 {name=l102 lab=VDD}
T {drives 21 slice inputs and 50 fF of wire} 3960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 680 0 0 {name=MN4n W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 650 0 0 {name=l103 lab=CKN}
C {devices/lab_pin.sym} 3920 710 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 3880 680 0 0 {name=l105 lab=DRV_N}
C {devices/lab_pin.sym} 3920 680 0 0 {name=l106 lab=VSS}
T {12:4.5 balances the edges into the slice load, 50 % duty at tt} 3960 660 0 0 0.2 0.2 {}
