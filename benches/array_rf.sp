SCPA transmit-mode carry from output phasors at static codes
.param vdd=1.8
.param period={1/915e6}
.include ../spice/scpa_die.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include pins.spice

* supplies at the board end of the bond wires, buffer bias on the die
VDD vdd_board 0 {vdd}
VDDIO vddio_board 0 {vddio}
VBIAS bias_supply vss {vdd}
IBIAS bias_supply ibias 10u

* carrier from a 50 ohm differential source on the die
VCKP ckp_source vss sin(0 0.4 915e6 0 0 0)
VCKN ckn_source vss sin(0 0.4 915e6 0 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* step the code through 64, 128, 512, 1023, 511, 127 and 63
* Each code holds 15 periods, 9 to settle and 6 to measure. The steps fall a quarter period after
* a whole period, so that every window ends before the next code reaches the slices.
* The LSB lines rise once and stay high. Each fall would pull the DC level of SUB down by about
* 0.8 V, and the SUB switch (17 to 80 kohm) takes up to 70 ns to restore it.
.param hold={15*period}
.param t1={hold+period/4}
.param t2={t1+hold}
.param t3={t1+2*hold}
.param t4={t1+3*hold}
.param t5={t1+4*hold}
.param t6={t1+5*hold}
.param edge=100p
VSUB sub_drive vss pwl(0 0 {t3} 0 {t3+edge} {vdd})
VSEG1 seg1_drive vss pwl(0 {vdd} {t6} {vdd} {t6+edge} 0)
VSEG2 seg2_drive vss pwl(0 0 {t1} 0 {t1+edge} {vdd} {t5} {vdd} {t5+edge} 0)
VSEG3 seg3_drive vss pwl(0 0 {t2} 0 {t2+edge} {vdd} {t5} {vdd} {t5+edge} 0)
VSEG8 seg8_drive vss pwl(0 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0)
VSEG9 seg9_drive vss pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)

* die in transmit: the sequencer passes the code, TEST low with the feed on, RST high, buffer off
* The nodes vdd, vss and vddio are the die's rails, and the board's ground is 0.
XDIE vdd vss vddio ckin_p ckin_n
+ seg1_drive seg2_drive seg3_drive seg3_drive seg3_drive seg3_drive seg3_drive seg8_drive seg9_drive seg9_drive seg9_drive seg9_drive seg9_drive seg9_drive seg9_drive
+ sub_drive sub_drive sub_drive sub_drive sub_drive sub_drive
+ vss vdd vss vss ibias testout top_p top_n scpa_die
CTESTOUT testout vss 52p

* package, network and load
XPINS vdd vss vddio top_p top_n vdd_board vddio_board rfout pins

.save v(rfout) v(top_p) v(top_n) v(xdie.xcore.sub_p) v(xdie.xcore.sub_n) v(vss)
* A step of at most 20 ps, whose figures agree with a 5 ps step within a tenth of each row's margin
.control
set num_threads=1
tran 5p 115n 0 20p

* print the extremes of the nodes that swing past the rails, against the die's VSS
let settled = 9/915e6
let top_die_p = v(top_p) - v(vss)
let top_die_n = v(top_n) - v(vss)
let sub_die_p = v(xdie.xcore.sub_p) - v(vss)
let sub_die_n = v(xdie.xcore.sub_n) - v(vss)
meas tran top_p_max_v max top_die_p from=$&settled to=115n
meas tran top_p_min_v min top_die_p from=$&settled to=115n
meas tran top_n_max_v max top_die_n from=$&settled to=115n
meas tran top_n_min_v min top_die_n from=$&settled to=115n
meas tran sub_p_max_v max sub_die_p from=$&settled to=115n
meas tran sub_p_min_v min sub_die_p from=$&settled to=115n
meas tran sub_n_max_v max sub_die_n from=$&settled to=115n
meas tran sub_n_min_v min sub_die_n from=$&settled to=115n

set wr_singlescale
set wr_vecnames
wrdata array_rf.dat v(rfout)
.endc
.end
