SCPA whole circuit from supply start-up through test steps to transmit
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice
.include ../spice/top_pin.spice

* supply start-up, pad ring and buffer bias
VDD vdd 0 pwl(0 0 10n 0 110n {vdd})
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier from a 50 ohm differential source, on from 121 us
VCKP ckp_source 0 sin(0 0.4 915e6 121u 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 121u 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* first test steps at TCK 50 kHz
* P side: reset 1 us, code zero 21 us, segment 1 at 41 us. N side: reset 61 us, code zero 81 us,
* segment 1 at 101 us. Test mode ends at 121 us, and the reset taps close again for transmit.
VTEST test_drive 0 pwl(0 0 10n 0 110n {vdd} 121u {vdd} 121.001u 0)
RTEST test_drive test 1k
VRST rst_drive 0 pwl(0 0 10n 0 110n {vdd} 21u {vdd} 21.001u 0 61u 0 61.001u {vdd} 81u {vdd} 81.001u 0 121u 0 121.001u {vdd})
RRST rst_drive rst 1k
VSELP sel_p_drive 0 pwl(0 0 10n 0 110n {vdd} 61u {vdd} 61.001u 0)
RSELP sel_p_drive sel_p 1k
VSELN sel_n_drive 0 pwl(0 0 61u 0 61.001u {vdd} 121u {vdd} 121.001u 0)
RSELN sel_n_drive sel_n 1k

* code: segment 1 in the test steps, then 1023 from 121 us and 64 from 121.05 us
VSEG seg_drive 0 pwl(0 0 41u 0 41.001u {vdd} 61u {vdd} 61.001u 0 101u 0 101.001u {vdd})
RMSB0 seg_drive msb0 1k
VFULL code_full 0 pwl(0 0 121u 0 121.0002u {vdd} 121.05u {vdd} 121.0502u 0)
RMSB1 code_full msb1 1k
RMSB2 code_full msb2 1k
RMSB3 code_full msb3 1k
RMSB4 code_full msb4 1k
RMSB5 code_full msb5 1k
RMSB6 code_full msb6 1k
RMSB7 code_full msb7 1k
RMSB8 code_full msb8 1k
RMSB9 code_full msb9 1k
RMSB10 code_full msb10 1k
RMSB11 code_full msb11 1k
RMSB12 code_full msb12 1k
RMSB13 code_full msb13 1k
RMSB14 code_full msb14 1k
RLSB0 code_full lsb0 1k
RLSB1 code_full lsb1 1k
RLSB2 code_full lsb2 1k
RLSB3 code_full lsb3 1k
RLSB4 code_full lsb4 1k
RLSB5 code_full lsb5 1k

* core, pins, their protection and test load
XDUT vdd 0 ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_core
CPADP top_p 0 0.2p
CPADN top_n 0 0.2p
CTESTOUT testout 0 52p
XNET board_p board_n rfout 0 network
XBIAS board_p board_n vdd 0 network_bias
RLOAD rfout 0 50

* protection probes: forward conduction of either stack reads negative
XPINP top_p pin_io_p pin_ss_p top_pin
XPINN top_n pin_io_n pin_ss_n top_pin
VPIOP vddio pin_io_p 0
VPSSP pin_ss_p 0 0
VPION vddio pin_io_n 0
VPSSN pin_ss_n 0 0

* board attach: the network is off at sort and on for transmit
VATTACH attach 0 pwl(0 0 121u 0 121.001u 1)
SBOARDP top_p board_p attach 0 board_switch
SBOARDN top_n board_n attach 0 board_switch
.model board_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save v(rfout) v(testout) v(top_p) v(top_n) i(vpiop) i(vpssp) i(vpion) i(vpssn)
.save v(vddio) v(xpinp.well_p1) v(xpinp.well_p2) v(xpinp.well_n1) v(xpinp.well_n2) v(xpinn.well_p1) v(xpinn.well_p2) v(xpinn.well_n1) v(xpinn.well_n2)
.control
set num_threads=1
tran 20n 121.1u
meas tran zero_p find v(testout) at=40.9u
meas tran step_p find v(testout) at=60.9u
meas tran zero_n find v(testout) at=100.9u
meas tran step_n find v(testout) at=120.9u
let test_step_p_mv = (step_p - zero_p)*1e3
let test_step_n_mv = (step_n - zero_n)*1e3
echo "test_step_p_mv = $&test_step_p_mv"
echo "test_step_n_mv = $&test_step_n_mv"

* top-plate extremes and protection current over 22 periods at code 1023
meas tran top_max_p max v(top_p) from=121.025u to=121.04904u
meas tran top_min_p min v(top_p) from=121.025u to=121.04904u
meas tran top_max_n max v(top_n) from=121.025u to=121.04904u
meas tran top_min_n min v(top_n) from=121.025u to=121.04904u
let top_max_v = max(top_max_p, top_max_n)
let top_min_v = min(top_min_p, top_min_n)
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"
meas tran high_io_p max i(vpiop) from=121.025u to=121.04904u
meas tran low_io_p min i(vpiop) from=121.025u to=121.04904u
meas tran high_ss_p max i(vpssp) from=121.025u to=121.04904u
meas tran low_ss_p min i(vpssp) from=121.025u to=121.04904u
meas tran high_io_n max i(vpion) from=121.025u to=121.04904u
meas tran low_io_n min i(vpion) from=121.025u to=121.04904u
meas tran high_ss_n max i(vpssn) from=121.025u to=121.04904u
meas tran low_ss_n min i(vpssn) from=121.025u to=121.04904u
let protection_high = max(max(high_io_p, high_ss_p), max(high_io_n, high_ss_n))
let protection_low = min(min(low_io_p, low_ss_p), min(low_io_n, low_ss_n))
let protection_peak_ua = 1e6*max(protection_high, -protection_low)
echo "protection_peak_ua = $&protection_peak_ua"

* largest forward bias on any diode bank
let bank_vss1_p = v(xpinp.well_p1) - v(top_p)
meas tran vss1_p max bank_vss1_p from=121.025u to=121.04904u
let bank_vss2_p = v(xpinp.well_p2) - v(xpinp.well_p1)
meas tran vss2_p max bank_vss2_p from=121.025u to=121.04904u
meas tran vss3_p min v(xpinp.well_p2) from=121.025u to=121.04904u
let bank_io1_p = v(top_p) - v(xpinp.well_n1)
meas tran io1_p max bank_io1_p from=121.025u to=121.04904u
let bank_io2_p = v(xpinp.well_n1) - v(xpinp.well_n2)
meas tran io2_p max bank_io2_p from=121.025u to=121.04904u
let bank_io3_p = v(xpinp.well_n2) - v(vddio)
meas tran io3_p max bank_io3_p from=121.025u to=121.04904u
let forward_vss_p = max(max(vss1_p, vss2_p), -vss3_p)
let forward_io_p = max(max(io1_p, io2_p), io3_p)
let bank_vss1_n = v(xpinn.well_p1) - v(top_n)
meas tran vss1_n max bank_vss1_n from=121.025u to=121.04904u
let bank_vss2_n = v(xpinn.well_p2) - v(xpinn.well_p1)
meas tran vss2_n max bank_vss2_n from=121.025u to=121.04904u
meas tran vss3_n min v(xpinn.well_p2) from=121.025u to=121.04904u
let bank_io1_n = v(top_n) - v(xpinn.well_n1)
meas tran io1_n max bank_io1_n from=121.025u to=121.04904u
let bank_io2_n = v(xpinn.well_n1) - v(xpinn.well_n2)
meas tran io2_n max bank_io2_n from=121.025u to=121.04904u
let bank_io3_n = v(xpinn.well_n2) - v(vddio)
meas tran io3_n max bank_io3_n from=121.025u to=121.04904u
let forward_vss_n = max(max(vss1_n, vss2_n), -vss3_n)
let forward_io_n = max(max(io1_n, io2_n), io3_n)
let protection_forward_v = max(max(forward_vss_p, forward_io_p), max(forward_vss_n, forward_io_n))
echo "protection_forward_v = $&protection_forward_v"
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout)
.endc
.end
