SCPA transmit at peak code and 6 dB back-off
.param vdd=1.8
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

* burst from code zero: 1023 from 5 ns, then 512 from 105 ns
* The burst starts from idle with the carrier running, as in use, so that the first cycles swing SUB and the
* top plates as they do at the start of every burst. Code 1023 is held for 100 ns, so that SUB has
* restored most of its DC level through its reset switch (a time constant of 70 ns at ff_cold and 160 ns at
* ss_hot) in the last 40 ns.
VCODEHI code_high vss pwl(0 0 5n 0 5.2n {vdd})
VCODEDROP code_drop vss pwl(0 0 5n 0 5.2n {vdd} 105n {vdd} 105.2n 0)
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

.save v(rfout) i(vdd) v(top_p) v(top_n) v(xdie.xfeed.feed_p) v(xdie.xfeed.feed_n)
.save v(xdie.xcore.sub_p) v(xdie.xcore.sub_n) v(xdie.xcore.xsw.taps_p) v(xdie.xcore.xsw.taps_n) v(xdie.xcore.xsw.tapr_p) v(xdie.xcore.xsw.tapr_n)
.save v(vdd) v(vss) v(vddio)
.save v(xdie.xpinp.well_p1) v(xdie.xpinp.well_p2) v(xdie.xpinp.well_p3) v(xdie.xpinp.well_n1) v(xdie.xpinp.well_n2) v(xdie.xpinp.well_n3)
.save v(xdie.xpinn.well_p1) v(xdie.xpinn.well_p2) v(xdie.xpinn.well_p3) v(xdie.xpinn.well_n1) v(xdie.xpinn.well_n2) v(xdie.xpinn.well_n3)
* A step of at most 10 ps, whose figures agree with a 5 ps step within a tenth of each row's margin
.control
set num_threads=1
tran 5p 155n 0 10p

* windows: the burst, its first 45 ns, and the last 36 periods of code 1023
let burst_start = 5e-9
let burst_end = 155e-9
let start_end = 50e-9
let steady_start = 64.9557e-9
let steady_end = 104.3e-9

* top plates and protection banks of each pin, against the die's VSS
* The top plates' DC level settles through 100 kohm and the 20 pF DC block, with a time constant of about
* 2.2 us that the run does not reach. Their steady extremes are therefore the window's extremes less the
* window mean's offset from the operating point, because the bias network is linear and passes no DC at
* steady state. The offset divides evenly over the four banks of a stack, whose middle nodes hold their
* charge for milliseconds.
let top_die_p = v(top_p) - v(vss)
let top_bias_p = top_die_p[0]
meas tran top_max_p max top_die_p from=$&burst_start to=$&burst_end
meas tran top_min_p min top_die_p from=$&burst_start to=$&burst_end
meas tran top_window_max_p max top_die_p from=$&steady_start to=$&steady_end
meas tran top_window_min_p min top_die_p from=$&steady_start to=$&steady_end
meas tran top_mean_p avg top_die_p from=$&steady_start to=$&steady_end
let top_shift_p = top_mean_p - top_bias_p
let top_steady_max_p = top_window_max_p - top_shift_p
let top_steady_min_p = top_window_min_p - top_shift_p

let bank_vss1_p = v(xdie.xpinp.well_p1) - v(top_p)
let bank_vss2_p = v(xdie.xpinp.well_p2) - v(xdie.xpinp.well_p1)
let bank_vss3_p = v(xdie.xpinp.well_p3) - v(xdie.xpinp.well_p2)
let bank_vss4_p = v(vss) - v(xdie.xpinp.well_p3)
let bank_io1_p = v(top_p) - v(xdie.xpinp.well_n1)
let bank_io2_p = v(xdie.xpinp.well_n1) - v(xdie.xpinp.well_n2)
let bank_io3_p = v(xdie.xpinp.well_n2) - v(xdie.xpinp.well_n3)
let bank_io4_p = v(xdie.xpinp.well_n3) - v(vddio)
meas tran burst_vss1_p max bank_vss1_p from=$&burst_start to=$&burst_end
meas tran burst_vss2_p max bank_vss2_p from=$&burst_start to=$&burst_end
meas tran burst_vss3_p max bank_vss3_p from=$&burst_start to=$&burst_end
meas tran burst_vss4_p max bank_vss4_p from=$&burst_start to=$&burst_end
meas tran burst_io1_p max bank_io1_p from=$&burst_start to=$&burst_end
meas tran burst_io2_p max bank_io2_p from=$&burst_start to=$&burst_end
meas tran burst_io3_p max bank_io3_p from=$&burst_start to=$&burst_end
meas tran burst_io4_p max bank_io4_p from=$&burst_start to=$&burst_end
meas tran window_vss1_p max bank_vss1_p from=$&steady_start to=$&steady_end
meas tran window_vss2_p max bank_vss2_p from=$&steady_start to=$&steady_end
meas tran window_vss3_p max bank_vss3_p from=$&steady_start to=$&steady_end
meas tran window_vss4_p max bank_vss4_p from=$&steady_start to=$&steady_end
meas tran window_io1_p max bank_io1_p from=$&steady_start to=$&steady_end
meas tran window_io2_p max bank_io2_p from=$&steady_start to=$&steady_end
meas tran window_io3_p max bank_io3_p from=$&steady_start to=$&steady_end
meas tran window_io4_p max bank_io4_p from=$&steady_start to=$&steady_end
let burst_vss_p = max(max(burst_vss1_p, burst_vss2_p), max(burst_vss3_p, burst_vss4_p))
let burst_io_p = max(max(burst_io1_p, burst_io2_p), max(burst_io3_p, burst_io4_p))
let window_vss_p = max(max(window_vss1_p, window_vss2_p), max(window_vss3_p, window_vss4_p))
let window_io_p = max(max(window_io1_p, window_io2_p), max(window_io3_p, window_io4_p))
let steady_vss_p = window_vss_p + top_shift_p/4
let steady_io_p = window_io_p - top_shift_p/4

let top_die_n = v(top_n) - v(vss)
let top_bias_n = top_die_n[0]
meas tran top_max_n max top_die_n from=$&burst_start to=$&burst_end
meas tran top_min_n min top_die_n from=$&burst_start to=$&burst_end
meas tran top_window_max_n max top_die_n from=$&steady_start to=$&steady_end
meas tran top_window_min_n min top_die_n from=$&steady_start to=$&steady_end
meas tran top_mean_n avg top_die_n from=$&steady_start to=$&steady_end
let top_shift_n = top_mean_n - top_bias_n
let top_steady_max_n = top_window_max_n - top_shift_n
let top_steady_min_n = top_window_min_n - top_shift_n

let bank_vss1_n = v(xdie.xpinn.well_p1) - v(top_n)
let bank_vss2_n = v(xdie.xpinn.well_p2) - v(xdie.xpinn.well_p1)
let bank_vss3_n = v(xdie.xpinn.well_p3) - v(xdie.xpinn.well_p2)
let bank_vss4_n = v(vss) - v(xdie.xpinn.well_p3)
let bank_io1_n = v(top_n) - v(xdie.xpinn.well_n1)
let bank_io2_n = v(xdie.xpinn.well_n1) - v(xdie.xpinn.well_n2)
let bank_io3_n = v(xdie.xpinn.well_n2) - v(xdie.xpinn.well_n3)
let bank_io4_n = v(xdie.xpinn.well_n3) - v(vddio)
meas tran burst_vss1_n max bank_vss1_n from=$&burst_start to=$&burst_end
meas tran burst_vss2_n max bank_vss2_n from=$&burst_start to=$&burst_end
meas tran burst_vss3_n max bank_vss3_n from=$&burst_start to=$&burst_end
meas tran burst_vss4_n max bank_vss4_n from=$&burst_start to=$&burst_end
meas tran burst_io1_n max bank_io1_n from=$&burst_start to=$&burst_end
meas tran burst_io2_n max bank_io2_n from=$&burst_start to=$&burst_end
meas tran burst_io3_n max bank_io3_n from=$&burst_start to=$&burst_end
meas tran burst_io4_n max bank_io4_n from=$&burst_start to=$&burst_end
meas tran window_vss1_n max bank_vss1_n from=$&steady_start to=$&steady_end
meas tran window_vss2_n max bank_vss2_n from=$&steady_start to=$&steady_end
meas tran window_vss3_n max bank_vss3_n from=$&steady_start to=$&steady_end
meas tran window_vss4_n max bank_vss4_n from=$&steady_start to=$&steady_end
meas tran window_io1_n max bank_io1_n from=$&steady_start to=$&steady_end
meas tran window_io2_n max bank_io2_n from=$&steady_start to=$&steady_end
meas tran window_io3_n max bank_io3_n from=$&steady_start to=$&steady_end
meas tran window_io4_n max bank_io4_n from=$&steady_start to=$&steady_end
let burst_vss_n = max(max(burst_vss1_n, burst_vss2_n), max(burst_vss3_n, burst_vss4_n))
let burst_io_n = max(max(burst_io1_n, burst_io2_n), max(burst_io3_n, burst_io4_n))
let window_vss_n = max(max(window_vss1_n, window_vss2_n), max(window_vss3_n, window_vss4_n))
let window_io_n = max(max(window_io1_n, window_io2_n), max(window_io3_n, window_io4_n))
let steady_vss_n = window_vss_n + top_shift_n/4
let steady_io_n = window_io_n - top_shift_n/4

let top_max_v = max(top_max_p, top_max_n)
let top_min_v = min(top_min_p, top_min_n)
let top_steady_max_v = max(top_steady_max_p, top_steady_max_n)
let top_steady_min_v = min(top_steady_min_p, top_steady_min_n)
let top_swing_pp_v = max(top_window_max_p - top_window_min_p, top_window_max_n - top_window_min_n)
let top_shift_v = max(top_shift_p, top_shift_n)
echo "top_bias_v = $&top_bias_p"
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"
echo "top_steady_max_v = $&top_steady_max_v"
echo "top_steady_min_v = $&top_steady_min_v"
echo "top_swing_pp_v = $&top_swing_pp_v"
echo "top_shift_v = $&top_shift_v"

* largest forward bias on any diode bank, in the burst and at steady state
let forward_burst = max(max(burst_vss_p, burst_io_p), max(burst_vss_n, burst_io_n))
let forward_steady = max(max(steady_vss_p, steady_io_p), max(steady_vss_n, steady_io_n))
let protection_forward_v = max(forward_burst, forward_steady)
echo "protection_burst_v = $&forward_burst"
echo "protection_steady_v = $&forward_steady"
echo "protection_forward_v = $&protection_forward_v"

* sub-array nodes from the start of the burst, against the die's VSS
* The burst's extremes include the steady window's. SUB goes on falling by a few tens of millivolts over
* the next few hundred nanoseconds of a longer burst, which doc/pin_protection.md gives from a longer run.
let sub_die_p = v(xdie.xcore.sub_p) - v(vss)
let sub_die_n = v(xdie.xcore.sub_n) - v(vss)
meas tran sub_p_min min sub_die_p from=0 to=$&burst_end
meas tran sub_p_max max sub_die_p from=0 to=$&burst_end
meas tran sub_n_min min sub_die_n from=0 to=$&burst_end
meas tran sub_n_max max sub_die_n from=0 to=$&burst_end
meas tran sub_p_start_min min sub_die_p from=0 to=$&start_end
meas tran sub_n_start_min min sub_die_n from=0 to=$&start_end
meas tran sub_p_steady_min min sub_die_p from=$&steady_start to=$&steady_end
meas tran sub_n_steady_min min sub_die_n from=$&steady_start to=$&steady_end
meas tran sub_p_steady_max max sub_die_p from=$&steady_start to=$&steady_end
meas tran sub_n_steady_max max sub_die_n from=$&steady_start to=$&steady_end
let sub_min = min(sub_p_min, sub_n_min)
let sub_max = max(sub_p_max, sub_n_max)
let sub_start_min = min(sub_p_start_min, sub_n_start_min)
let sub_steady_min = min(sub_p_steady_min, sub_n_steady_min)
let sub_steady_max = max(sub_p_steady_max, sub_n_steady_max)
echo "sub_min_v = $&sub_min"
echo "sub_max_v = $&sub_max"
echo "sub_start_min_v = $&sub_start_min"
echo "sub_steady_min_v = $&sub_steady_min"
echo "sub_steady_max_v = $&sub_steady_max"

* test taps over the burst
* Each tap is held against the rail that it passes at that instant, because both rails bounce.
let taps_low_p = v(xdie.xcore.xsw.taps_p) - v(vss)
let taps_low_n = v(xdie.xcore.xsw.taps_n) - v(vss)
let tapr_low_p = v(xdie.xcore.xsw.tapr_p) - v(vss)
let tapr_low_n = v(xdie.xcore.xsw.tapr_n) - v(vss)
let taps_high_p = v(xdie.xcore.xsw.taps_p) - v(vdd)
let taps_high_n = v(xdie.xcore.xsw.taps_n) - v(vdd)
let tapr_high_p = v(xdie.xcore.xsw.tapr_p) - v(vdd)
let tapr_high_n = v(xdie.xcore.xsw.tapr_n) - v(vdd)
meas tran taps_p_min min taps_low_p from=0 to=$&burst_end
meas tran taps_n_min min taps_low_n from=0 to=$&burst_end
meas tran tapr_p_min min tapr_low_p from=0 to=$&burst_end
meas tran tapr_n_min min tapr_low_n from=0 to=$&burst_end
meas tran taps_p_over max taps_high_p from=0 to=$&burst_end
meas tran taps_n_over max taps_high_n from=0 to=$&burst_end
meas tran tapr_p_over max tapr_high_p from=0 to=$&burst_end
meas tran tapr_n_over max tapr_high_n from=0 to=$&burst_end
let tap_min = min(min(taps_p_min, taps_n_min), min(tapr_p_min, tapr_n_min))
let tap_over = max(max(taps_p_over, taps_n_over), max(tapr_p_over, tapr_n_over))
let tap_beyond = max(tap_over, -tap_min)
let tap_excursion = max(tap_beyond, 0)
echo "tap_min_v = $&tap_min"
echo "tap_over_v = $&tap_over"
echo "tap_excursion_v = $&tap_excursion"

* feed switch drains over the burst's start and at steady state
* Each drain sits on the PMOS's well at VDD, so its rise above VDD is the forward bias of that junction.
let feed_over_p = v(xdie.xfeed.feed_p) - v(vdd)
let feed_over_n = v(xdie.xfeed.feed_n) - v(vdd)
meas tran feed_start_max_p max feed_over_p from=$&burst_start to=$&start_end
meas tran feed_start_max_n max feed_over_n from=$&burst_start to=$&start_end
meas tran feed_start_min_p min feed_over_p from=$&burst_start to=$&start_end
meas tran feed_start_min_n min feed_over_n from=$&burst_start to=$&start_end
meas tran feed_steady_max_p max feed_over_p from=$&steady_start to=$&steady_end
meas tran feed_steady_max_n max feed_over_n from=$&steady_start to=$&steady_end
meas tran feed_steady_min_p min feed_over_p from=$&steady_start to=$&steady_end
meas tran feed_steady_min_n min feed_over_n from=$&steady_start to=$&steady_end
let feed_start_over = max(feed_start_max_p, feed_start_max_n)
let feed_start_under = min(feed_start_min_p, feed_start_min_n)
let feed_steady_over = max(feed_steady_max_p, feed_steady_max_n)
let feed_steady_under = min(feed_steady_min_p, feed_steady_min_n)
echo "feed_start_over_vdd_v = $&feed_start_over"
echo "feed_start_under_vdd_v = $&feed_start_under"
echo "feed_steady_over_vdd_v = $&feed_steady_over"
echo "feed_steady_under_vdd_v = $&feed_steady_under"

* supply bounce at the core against the board's ground, over the first 15 ns of code 1023 and its steady part
meas tran vdd_start_max max v(vdd) from=$&burst_start to=20n
meas tran vdd_start_min min v(vdd) from=$&burst_start to=20n
meas tran vdd_steady_max max v(vdd) from=$&steady_start to=$&steady_end
meas tran vdd_steady_min min v(vdd) from=$&steady_start to=$&steady_end
meas tran vss_start_max max v(vss) from=$&burst_start to=20n
meas tran vss_start_min min v(vss) from=$&burst_start to=20n
meas tran vss_steady_max max v(vss) from=$&steady_start to=$&steady_end
meas tran vss_steady_min min v(vss) from=$&steady_start to=$&steady_end
let vdd_bounce_start_mv = 1e3*(vdd_start_max - vdd_start_min)
let vdd_bounce_steady_mv = 1e3*(vdd_steady_max - vdd_steady_min)
let vss_bounce_start_mv = 1e3*(vss_start_max - vss_start_min)
let vss_bounce_steady_mv = 1e3*(vss_steady_max - vss_steady_min)
let supply_bounce_mv = max(max(vdd_bounce_start_mv, vdd_bounce_steady_mv), max(vss_bounce_start_mv, vss_bounce_steady_mv))
echo "vdd_bounce_start_mv = $&vdd_bounce_start_mv"
echo "vdd_bounce_steady_mv = $&vdd_bounce_steady_mv"
echo "vss_bounce_start_mv = $&vss_bounce_start_mv"
echo "vss_bounce_steady_mv = $&vss_bounce_steady_mv"
echo "supply_bounce_mv = $&supply_bounce_mv"

* extremes of the rails and of the core's own supply over the burst
let core_supply = v(vdd) - v(vss)
meas tran vdd_core_max_v max v(vdd) from=$&burst_start to=$&burst_end
meas tran vdd_core_min_v min v(vdd) from=$&burst_start to=$&burst_end
meas tran vss_core_max_v max v(vss) from=$&burst_start to=$&burst_end
meas tran vss_core_min_v min v(vss) from=$&burst_start to=$&burst_end
meas tran core_supply_max_v max core_supply from=$&burst_start to=$&burst_end
meas tran core_supply_min_v min core_supply from=$&burst_start to=$&burst_end
meas tran vddio_max max v(vddio) from=$&burst_start to=$&burst_end
meas tran vddio_min min v(vddio) from=$&burst_start to=$&burst_end
let vddio_bounce_mv = 1e3*(vddio_max - vddio_min)
echo "vddio_bounce_mv = $&vddio_bounce_mv"

set wr_singlescale
set wr_vecnames
wrdata tx.dat v(rfout) i(vdd)
.endc
.end
