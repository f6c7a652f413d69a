v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1 W=10 L=10 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DAMP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {200 pF in inversion: 16 by 16 units of 10 by 10 um, the bulk of the decoupling} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -300 0 0 0 {name=RD1 W=60 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -300 30 0 0 {name=l6 lab=DAMP}
T {0.8 ohm: damps the package resonance to a Q under 2, yet keeps the bank working at 1.83 GHz} -560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CM1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
T {50 pF undamped, 5 by 5 units stacked over the MOS bank: carries the edges at 3.66 GHz and above} 440 20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
T {Supply decoupling} -400 -600 0 0 0.3 0.3 {}
T {With 0.5 nH of bond wires (four each way) the bank resonates near 440 MHz, far below 1.83 GHz.} -400 -560 0 0 0.3 0.3 {}
