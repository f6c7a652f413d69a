SCPA transmit at peak code and 6 dB back-off
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice
.include ../spice/top_pin.spice

* supplies and buffer bias
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
VBIAS bias_supply 0 {vdd}
IBIAS bias_supply ibias 10u

* carrier from a 50 ohm differential source
VCKP ckp_source 0 sin(0 0.4 915e6 0 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 0 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* burst from code zero: 1023 from 5 ns, then 512 from 50 ns
* The burst starts from idle with the carrier running, as in use, so that the first cycles swing SUB and the
* top plates as they do at the start of every burst.
VCODEHI code_high 0 pwl(0 0 5n 0 5.2n {vdd})
VCODEDROP code_drop 0 pwl(0 0 5n 0 5.2n {vdd} 50n {vdd} 50.2n 0)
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
XBIAS top_p top_n vdd 0 network_bias
RLOAD rfout 0 50

* pin protection, with probes in its VDDIO and VSS legs
* Forward conduction of either stack reads negative on its probe.
XPINP top_p pin_io_p pin_ss_p top_pin
XPINN top_n pin_io_n pin_ss_n top_pin
VPIOP vddio pin_io_p 0
VPSSP pin_ss_p 0 0
VPION vddio pin_io_n 0
VPSSN pin_ss_n 0 0

.save v(rfout) i(vdd) v(top_p) v(top_n) i(vpiop) i(vpssp) i(vpion) i(vpssn)
.save v(xdut.sub_p) v(xdut.sub_n) v(xdut.xsw.taps_p) v(xdut.xsw.taps_n) v(xdut.xsw.tapr_p) v(xdut.xsw.tapr_n) v(vdd)
.save v(vddio) v(xpinp.well_p1) v(xpinp.well_p2) v(xpinp.well_n1) v(xpinp.well_n2) v(xpinn.well_p1) v(xpinn.well_p2) v(xpinn.well_n1) v(xpinn.well_n2)
.control
set num_threads=1
tran 5p 100n

* top-plate extremes over the whole burst, its start included
meas tran top_max_p max v(top_p) from=5n to=100n
meas tran top_min_p min v(top_p) from=5n to=100n
meas tran top_max_n max v(top_n) from=5n to=100n
meas tran top_min_n min v(top_n) from=5n to=100n
let top_max_v = max(top_max_p, top_max_n)
let top_min_v = min(top_min_p, top_min_n)
let top_swing_pp_v = top_max_p - top_min_p
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"
echo "top_swing_pp_v = $&top_swing_pp_v"

* protection current over the same time
* The peak is almost all displacement current of the junctions, so conduction is judged by the forward
* bias of each diode bank below.
meas tran high_io_p max i(vpiop) from=5n to=100n
meas tran low_io_p min i(vpiop) from=5n to=100n
meas tran high_ss_p max i(vpssp) from=5n to=100n
meas tran low_ss_p min i(vpssp) from=5n to=100n
meas tran high_io_n max i(vpion) from=5n to=100n
meas tran low_io_n min i(vpion) from=5n to=100n
meas tran high_ss_n max i(vpssn) from=5n to=100n
meas tran low_ss_n min i(vpssn) from=5n to=100n
let protection_high = max(max(high_io_p, high_ss_p), max(high_io_n, high_ss_n))
let protection_low = min(min(low_io_p, low_ss_p), min(low_io_n, low_ss_n))
let protection_peak_ua = 1e6*max(protection_high, -protection_low)
echo "protection_peak_ua = $&protection_peak_ua"

* largest forward bias on any diode bank
let bank_vss1_p = v(xpinp.well_p1) - v(top_p)
meas tran vss1_p max bank_vss1_p from=5n to=100n
let bank_vss2_p = v(xpinp.well_p2) - v(xpinp.well_p1)
meas tran vss2_p max bank_vss2_p from=5n to=100n
meas tran vss3_p min v(xpinp.well_p2) from=5n to=100n
let bank_io1_p = v(top_p) - v(xpinp.well_n1)
meas tran io1_p max bank_io1_p from=5n to=100n
let bank_io2_p = v(xpinp.well_n1) - v(xpinp.well_n2)
meas tran io2_p max bank_io2_p from=5n to=100n
let bank_io3_p = v(xpinp.well_n2) - v(vddio)
meas tran io3_p max bank_io3_p from=5n to=100n
let forward_vss_p = max(max(vss1_p, vss2_p), -vss3_p)
let forward_io_p = max(max(io1_p, io2_p), io3_p)
let bank_vss1_n = v(xpinn.well_p1) - v(top_n)
meas tran vss1_n max bank_vss1_n from=5n to=100n
let bank_vss2_n = v(xpinn.well_p2) - v(xpinn.well_p1)
meas tran vss2_n max bank_vss2_n from=5n to=100n
meas tran vss3_n min v(xpinn.well_p2) from=5n to=100n
let bank_io1_n = v(top_n) - v(xpinn.well_n1)
meas tran io1_n max bank_io1_n from=5n to=100n
let bank_io2_n = v(xpinn.well_n1) - v(xpinn.well_n2)
meas tran io2_n max bank_io2_n from=5n to=100n
let bank_io3_n = v(xpinn.well_n2) - v(vddio)
meas tran io3_n max bank_io3_n from=5n to=100n
let forward_vss_n = max(max(vss1_n, vss2_n), -vss3_n)
let forward_io_n = max(max(io1_n, io2_n), io3_n)
let protection_forward_v = max(max(forward_vss_p, forward_io_p), max(forward_vss_n, forward_io_n))
echo "protection_forward_v = $&protection_forward_v"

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
