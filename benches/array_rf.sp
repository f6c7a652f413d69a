SCPA transmit-mode carry from output phasors at static codes
.param vdd=1.8
.param period={1/915e6}
.include ../spice/scpa_die.spice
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
RM0 seg1_drive msb0 1k
RM1 seg2_drive msb1 1k
RM2 seg3_drive msb2 1k
RM3 seg3_drive msb3 1k
RM4 seg3_drive msb4 1k
RM5 seg3_drive msb5 1k
RM6 seg3_drive msb6 1k
RM7 seg8_drive msb7 1k
RM8 seg9_drive msb8 1k
RM9 seg9_drive msb9 1k
RM10 seg9_drive msb10 1k
RM11 seg9_drive msb11 1k
RM12 seg9_drive msb12 1k
RM13 seg9_drive msb13 1k
RM14 seg9_drive msb14 1k
RL0 sub_drive lsb0 1k
RL1 sub_drive lsb1 1k
RL2 sub_drive lsb2 1k
RL3 sub_drive lsb3 1k
RL4 sub_drive lsb4 1k
RL5 sub_drive lsb5 1k

* transmit mode: TEST low with the feed on, RST high, buffer off
RTEST vss test 1k
RRST vdd rst 1k
RSELP vss sel_p 1k
RSELN vss sel_n 1k

* die
* The nodes vdd, vss and vddio are the die's rails, and the board's ground is 0.
XDIE vdd vss vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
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
