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
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M5 W=0.92 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 W=0.75 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M7 W=1.06 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M8 W=0.46 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M9 W=9.37 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M10 W=2.18 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l35 lab=BP}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l37 lab=BP}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l38 lab=stage3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l40 lab=VSS}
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
T {fan-out 7.5 into the switch sets the delay, pull-up widened for equal edges at BP} 1360 -210 0 0 0.2 0.2 {}
T {half the pull-up width} 1360 -10 0 0 0.2 0.2 {}
T {pull-up 420 ohm: sized so that the sub-array sags with code as a segment does} 1960 -210 0 0 0.2 0.2 {}
T {pull-down equal to the pull-up, as in slice_msb} 1960 -10 0 0 0.2 0.2 {}
