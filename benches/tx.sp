SCPA transmit at peak code and 6 dB back-off
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice

* supply and buffer bias
VDD vdd 0 {vdd}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 10u

* carrier from a 50 ohm differential source
VCKP ckp_source 0 sin(0 0.4 915e6 0 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 0 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* code 1023, then 512 from 50 ns
VCODEHI code_high 0 {vdd}
VCODEDROP code_drop 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
RM0 code_high msb0 1k
RM1 code_high msb1 1k
RM2 code_high msb2 1k
RM3 code_high msb3 1k
RM4 code_high msb4 1k
RM5 code_high msb5 1k
RM6 code_high msb6 1k
RM7 code_high msb7 1k
RM8 code_drop msb8 1k
RM9 code_drop msb9 1k
RM10 code_drop msb10 1k
RM11 code_drop msb11 1k
RM12 code_drop msb12 1k
RM13 code_drop msb13 1k
RM14 code_drop msb14 1k
RL0 code_drop lsb0 1k
RL1 code_drop lsb1 1k
RL2 code_drop lsb2 1k
RL3 code_drop lsb3 1k
RL4 code_drop lsb4 1k
RL5 code_drop lsb5 1k

* transmit mode: top plates biased through the reset taps, buffer off
RTEST 0 test 1k
RRST vdd rst 1k
RSELP 0 sel_p 1k
RSELN 0 sel_n 1k

* core, pins and network
XDUT vdd 0 ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_core
CPADP top_p 0 0.2p
CPADN top_n 0 0.2p
CTESTOUT testout 0 52p
XNET top_p top_n rfout 0 network
RLOAD rfout 0 50

.save v(rfout) i(vdd) v(top_p) v(xdut.sub_p) v(xdut.sub_n) v(xdut.xsw.taps_p) v(xdut.xsw.taps_n)
+ v(xdut.xsw.tapr_p) v(xdut.xsw.tapr_n) v(vdd)
.control
set num_threads=1
tran 5p 100n
meas tran top_max max v(top_p) from=40n to=50n
meas tran top_min min v(top_p) from=40n to=50n
let top_swing_pp = top_max - top_min
echo "top_swing_pp_v = $&top_swing_pp"

* sub-array nodes and test taps from the start of the burst
meas tran sub_p_min min v(xdut.sub_p) from=0 to=100n
meas tran sub_p_max max v(xdut.sub_p) from=0 to=100n
meas tran sub_n_min min v(xdut.sub_n) from=0 to=100n
meas tran sub_n_max max v(xdut.sub_n) from=0 to=100n
meas tran taps_p_min min v(xdut.xsw.taps_p) from=0 to=100n
meas tran taps_p_max max v(xdut.xsw.taps_p) from=0 to=100n
meas tran taps_n_min min v(xdut.xsw.taps_n) from=0 to=100n
meas tran taps_n_max max v(xdut.xsw.taps_n) from=0 to=100n
meas tran tapr_p_min min v(xdut.xsw.tapr_p) from=0 to=100n
meas tran tapr_p_max max v(xdut.xsw.tapr_p) from=0 to=100n
meas tran tapr_n_min min v(xdut.xsw.tapr_n) from=0 to=100n
meas tran tapr_n_max max v(xdut.xsw.tapr_n) from=0 to=100n
meas tran vdd_level avg v(vdd) from=0 to=100n
let sub_min = (sub_p_min + sub_n_min - abs(sub_p_min - sub_n_min))/2
let sub_max = (sub_p_max + sub_n_max + abs(sub_p_max - sub_n_max))/2
let taps_min = (taps_p_min + taps_n_min - abs(taps_p_min - taps_n_min))/2
let tapr_min = (tapr_p_min + tapr_n_min - abs(tapr_p_min - tapr_n_min))/2
let tap_min = (taps_min + tapr_min - abs(taps_min - tapr_min))/2
let taps_max = (taps_p_max + taps_n_max + abs(taps_p_max - taps_n_max))/2
let tapr_max = (tapr_p_max + tapr_n_max + abs(tapr_p_max - tapr_n_max))/2
let tap_max = (taps_max + tapr_max + abs(taps_max - tapr_max))/2
let tap_over = tap_max - vdd_level
let tap_under = 0 - tap_min
let tap_beyond = (tap_over + tap_under + abs(tap_over - tap_under))/2
let tap_excursion = (tap_beyond + abs(tap_beyond))/2
echo "sub_min_v = $&sub_min"
echo "sub_max_v = $&sub_max"
echo "tap_min_v = $&tap_min"
echo "tap_max_v = $&tap_max"
echo "tap_excursion_v = $&tap_excursion"
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(rfout) i(vdd)
.endc
.end
