* DC feed of the top plates

* Each top plate is fed from VDD through 200 kohm of poly, the same device as a reset tap, and the taps to
* VCM divide against it. A thick-oxide PMOS at the VDD end opens the feed at sort, because the top plates
* float there and must hold a weight's step for a whole phase. On at TEST low it adds at most 5.5 kohm
* (ss, 125 C), and off it leaks under 20 pA (ff, 125 C) into the top plate, which the null step reads.
.subckt top_feed TOP_P TOP_N TEST VDD VSS

* switches
* Thick oxide for its leakage. A 1.8 V PMOS of the same width leaks about 0.1 uA at ff and 125 C, which
* would lift a floating top plate by about 1 V in a 20 us phase.
XMFP FEED_P TEST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMFN FEED_N TEST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* feed resistors
XRFP FEED_P TOP_P VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1 m=1
XRFN FEED_N TOP_N VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1 m=1
.ends top_feed
