* DC feed of the top plates (as shipped before the switch)
.subckt top_feed TOP_P TOP_N TEST VDD VSS
XRFP VDD TOP_P VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1 m=1
XRFN VDD TOP_N VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1 m=1
.ends top_feed
