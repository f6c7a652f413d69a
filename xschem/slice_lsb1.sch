v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.76 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.47 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=0.94 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M5 W=0.98 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 W=0.52 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M7 W=1.23 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M8 W=0.61 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M9 W=1.59 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M10 W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M11 W=1.24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M12 W=0.62 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=M13 W=4.77 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M14 W=1.17 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=CK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l18 lab=stage1}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l19 lab=stage2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=stage1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l26 lab=stage2}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l27 lab=stage3}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l29 lab=stage3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l30 lab=stage2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l34 lab=stage3}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l35 lab=stage4}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l37 lab=stage4}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l38 lab=stage3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2520 -230 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l42 lab=stage4}
C {devices/lab_pin.sym} 2520 -170 0 0 {name=l43 lab=stage5}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l45 lab=stage5}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l46 lab=stage4}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 3120 -230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l50 lab=stage5}
C {devices/lab_pin.sym} 3120 -170 0 0 {name=l51 lab=BP}
C {devices/lab_pin.sym} 3120 -200 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l53 lab=BP}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l54 lab=stage5}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l56 lab=VSS}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -400 -550 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -500 0 0 {name=p3 lab=BP}
C {devices/iopin.sym} -400 -450 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=VSS}
T {EN is static: minimum pull-up} 60 -410 0 0 0.2 0.2 {}
T {same NAND as slice_msb, same CK load} 60 -210 0 0 0.2 0.2 {}
T {CK device on top of the stack} 60 -10 0 0 0.2 0.2 {}
T {EN device twice as wide to cut stack resistance} 60 190 0 0 0.2 0.2 {}
T {L 0.3 sets the delay with the whole sub-array toggling} 760 -210 0 0 0.2 0.2 {}
T {light stage} 760 -10 0 0 0.2 0.2 {}
T {six levels: four need a 170 ps gate edge} 1360 -210 0 0 0.2 0.2 {}
T {half the pull-up width} 1360 -10 0 0 0.2 0.2 {}
T {taper 1.3, adds delay to match slice_msb} 1960 -210 0 0 0.2 0.2 {}
T {half the pull-up width} 1960 -10 0 0 0.2 0.2 {}
T {taper 1.3, fan-out 2.8 into the switch} 2560 -210 0 0 0.2 0.2 {}
T {half the pull-up width} 2560 -10 0 0 0.2 0.2 {}
T {pull-up 820 ohm: sized so that the sub-array sags with code as a segment does} 3160 -210 0 0 0.2 0.2 {}
T {pull-down equal to the pull-up, as in slice_msb} 3160 -10 0 0 0.2 0.2 {}
