SCPA whole circuit with its sequencer, from supply start-up through test steps to transmit
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice
.include ../spice/top_pin.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply start-up, pad ring and buffer bias
VDD vdd 0 pwl(0 0 10n 0 110n {vdd})
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier from a 50 ohm differential source, on from 140 us
VCKP ckp_source 0 sin(0 0.4 915e6 140u 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 140u 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* tester: reset, sort mode and TCK
* TCK runs at 100 kHz over the phases that the test steps read, phases 0 to 2 (reset, code zero and segment 1
* of the P side) from 5 us and phases 66 to 68 (the same of the N side) from 105 us. It runs at 1 MHz over
* phases 3 to 65 from 35 us, because nothing reads them and the logic bench checks every one. Sort mode ends
* at 137 us, after the first weight of the N side.
VRESET reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
VMODE mode_source 0 pwl(0 0 2u 0 2.01u {vdd} 137u {vdd} 137.01u 0)
VTCKP tck_source tck_fast pulse(0 {vdd} 5u 10n 10n 4.99u 10u 3)
VTCKF tck_fast tck_n pulse(0 {vdd} 35u 10n 10n 0.49u 1u 63)
VTCKN tck_n 0 pulse(0 {vdd} 105u 10n 10n 4.99u 10u 4)

* baseband code: zero in sort mode, 1023 from 140 us and 64 from 140.05 us
VFULL code_full 0 pwl(0 0 140u 0 140.0002u {vdd} 140.05u {vdd} 140.0502u 0)
VSEG1 code_seg1 0 pwl(0 0 140u 0 140.0002u {vdd})

* sequencer in Icarus
* The tester inputs switch at mid-supply with no unknown band between. An edge read as 0, X, 1 is two rising
* edges in Verilog, so a time point inside a TCK ramp would step the sequencer twice.
ATESTER [reset_source mode_source tck_source] [reset_n test_mode tck] tester_in
.model tester_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ABASEBAND [code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full
+ code_full code_full code_full code_full code_seg1 code_full code_full code_full code_full code_full code_full]
+ [msb_code14 msb_code13 msb_code12 msb_code11 msb_code10 msb_code9 msb_code8 msb_code7 msb_code6 msb_code5
+ msb_code4 msb_code3 msb_code2 msb_code1 msb_code0 lsb_code5 lsb_code4 lsb_code3 lsb_code2 lsb_code1 lsb_code0] tester_in
ACTRL [tck reset_n test_mode msb_code14 msb_code13 msb_code12 msb_code11 msb_code10 msb_code9 msb_code8 msb_code7
+ msb_code6 msb_code5 msb_code4 msb_code3 msb_code2 msb_code1 msb_code0 lsb_code5 lsb_code4 lsb_code3 lsb_code2
+ lsb_code1 lsb_code0]
+ [en_msb14 en_msb13 en_msb12 en_msb11 en_msb10 en_msb9 en_msb8 en_msb7 en_msb6 en_msb5 en_msb4 en_msb3 en_msb2
+ en_msb1 en_msb0 en_lsb5 en_lsb4 en_lsb3 en_lsb2 en_lsb1 en_lsb0 en_test en_rst en_sel_p en_sel_n
+ step_side step_weight4 step_weight3 step_weight2 step_weight1 step_weight0 step_phase1 step_phase0 done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scpa_ctrl.vvp"]

* sequencer outputs into the standard cells that drive the core pins
ACELLIN [en_msb0 en_msb1 en_msb2 en_msb3 en_msb4 en_msb5 en_msb6 en_msb7 en_msb8 en_msb9 en_msb10 en_msb11 en_msb12
+ en_msb13 en_msb14 en_lsb0 en_lsb1 en_lsb2 en_lsb3 en_lsb4 en_lsb5 en_test en_rst en_sel_p en_sel_n]
+ [cell_msb0 cell_msb1 cell_msb2 cell_msb3 cell_msb4 cell_msb5 cell_msb6 cell_msb7 cell_msb8 cell_msb9 cell_msb10
+ cell_msb11 cell_msb12 cell_msb13 cell_msb14 cell_lsb0 cell_lsb1 cell_lsb2 cell_lsb3 cell_lsb4 cell_lsb5
+ cell_test cell_rst cell_sel_p cell_sel_n] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
XBM0 cell_msb0 0 0 vdd vdd msb0 sky130_fd_sc_hd__buf_2
XBM1 cell_msb1 0 0 vdd vdd msb1 sky130_fd_sc_hd__buf_2
XBM2 cell_msb2 0 0 vdd vdd msb2 sky130_fd_sc_hd__buf_2
XBM3 cell_msb3 0 0 vdd vdd msb3 sky130_fd_sc_hd__buf_2
XBM4 cell_msb4 0 0 vdd vdd msb4 sky130_fd_sc_hd__buf_2
XBM5 cell_msb5 0 0 vdd vdd msb5 sky130_fd_sc_hd__buf_2
XBM6 cell_msb6 0 0 vdd vdd msb6 sky130_fd_sc_hd__buf_2
XBM7 cell_msb7 0 0 vdd vdd msb7 sky130_fd_sc_hd__buf_2
XBM8 cell_msb8 0 0 vdd vdd msb8 sky130_fd_sc_hd__buf_2
XBM9 cell_msb9 0 0 vdd vdd msb9 sky130_fd_sc_hd__buf_2
XBM10 cell_msb10 0 0 vdd vdd msb10 sky130_fd_sc_hd__buf_2
XBM11 cell_msb11 0 0 vdd vdd msb11 sky130_fd_sc_hd__buf_2
XBM12 cell_msb12 0 0 vdd vdd msb12 sky130_fd_sc_hd__buf_2
XBM13 cell_msb13 0 0 vdd vdd msb13 sky130_fd_sc_hd__buf_2
XBM14 cell_msb14 0 0 vdd vdd msb14 sky130_fd_sc_hd__buf_2
XBL0 cell_lsb0 0 0 vdd vdd lsb0 sky130_fd_sc_hd__buf_2
XBL1 cell_lsb1 0 0 vdd vdd lsb1 sky130_fd_sc_hd__buf_2
XBL2 cell_lsb2 0 0 vdd vdd lsb2 sky130_fd_sc_hd__buf_2
XBL3 cell_lsb3 0 0 vdd vdd lsb3 sky130_fd_sc_hd__buf_2
XBL4 cell_lsb4 0 0 vdd vdd lsb4 sky130_fd_sc_hd__buf_2
XBL5 cell_lsb5 0 0 vdd vdd lsb5 sky130_fd_sc_hd__buf_2
XBTEST cell_test 0 0 vdd vdd test sky130_fd_sc_hd__buf_2
XBRST cell_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
XBSELP cell_sel_p 0 0 vdd vdd sel_p sky130_fd_sc_hd__buf_2
XBSELN cell_sel_n 0 0 vdd vdd sel_n sky130_fd_sc_hd__buf_2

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
VATTACH attach 0 pwl(0 0 139u 0 139.001u 1)
SBOARDP top_p board_p attach 0 board_switch
SBOARDN top_n board_n attach 0 board_switch
.model board_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save v(rfout) v(testout) v(top_p) v(top_n) i(vpiop) i(vpssp) i(vpion) i(vpssn)
.save v(vddio) v(xpinp.well_p1) v(xpinp.well_p2) v(xpinp.well_n1) v(xpinp.well_n2) v(xpinn.well_p1) v(xpinn.well_p2) v(xpinn.well_n1) v(xpinn.well_n2)
.option klu
.control
set num_threads=1
* A step of up to 0.5 us carries the slow test phases, and the carrier's own edges set the step in transmit.
tran 20n 140.1u 0 0.5u
meas tran zero_p find v(testout) at=24.9u
meas tran step_p find v(testout) at=34.9u
meas tran zero_n find v(testout) at=124.9u
meas tran step_n find v(testout) at=134.9u
let test_step_p_mv = (step_p - zero_p)*1e3
let test_step_n_mv = (step_n - zero_n)*1e3
echo "test_step_p_mv = $&test_step_p_mv"
echo "test_step_n_mv = $&test_step_n_mv"

* top-plate extremes and protection current over 22 periods at code 1023
meas tran top_max_p max v(top_p) from=140.025u to=140.04904u
meas tran top_min_p min v(top_p) from=140.025u to=140.04904u
meas tran top_max_n max v(top_n) from=140.025u to=140.04904u
meas tran top_min_n min v(top_n) from=140.025u to=140.04904u
let top_max_v = max(top_max_p, top_max_n)
let top_min_v = min(top_min_p, top_min_n)
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"
meas tran high_io_p max i(vpiop) from=140.025u to=140.04904u
meas tran low_io_p min i(vpiop) from=140.025u to=140.04904u
meas tran high_ss_p max i(vpssp) from=140.025u to=140.04904u
meas tran low_ss_p min i(vpssp) from=140.025u to=140.04904u
meas tran high_io_n max i(vpion) from=140.025u to=140.04904u
meas tran low_io_n min i(vpion) from=140.025u to=140.04904u
meas tran high_ss_n max i(vpssn) from=140.025u to=140.04904u
meas tran low_ss_n min i(vpssn) from=140.025u to=140.04904u
let protection_high = max(max(high_io_p, high_ss_p), max(high_io_n, high_ss_n))
let protection_low = min(min(low_io_p, low_ss_p), min(low_io_n, low_ss_n))
let protection_peak_ua = 1e6*max(protection_high, -protection_low)
echo "protection_peak_ua = $&protection_peak_ua"

* largest forward bias on any diode bank
let bank_vss1_p = v(xpinp.well_p1) - v(top_p)
meas tran vss1_p max bank_vss1_p from=140.025u to=140.04904u
let bank_vss2_p = v(xpinp.well_p2) - v(xpinp.well_p1)
meas tran vss2_p max bank_vss2_p from=140.025u to=140.04904u
meas tran vss3_p min v(xpinp.well_p2) from=140.025u to=140.04904u
let bank_io1_p = v(top_p) - v(xpinp.well_n1)
meas tran io1_p max bank_io1_p from=140.025u to=140.04904u
let bank_io2_p = v(xpinp.well_n1) - v(xpinp.well_n2)
meas tran io2_p max bank_io2_p from=140.025u to=140.04904u
let bank_io3_p = v(xpinp.well_n2) - v(vddio)
meas tran io3_p max bank_io3_p from=140.025u to=140.04904u
let forward_vss_p = max(max(vss1_p, vss2_p), -vss3_p)
let forward_io_p = max(max(io1_p, io2_p), io3_p)
let bank_vss1_n = v(xpinn.well_p1) - v(top_n)
meas tran vss1_n max bank_vss1_n from=140.025u to=140.04904u
let bank_vss2_n = v(xpinn.well_p2) - v(xpinn.well_p1)
meas tran vss2_n max bank_vss2_n from=140.025u to=140.04904u
meas tran vss3_n min v(xpinn.well_p2) from=140.025u to=140.04904u
let bank_io1_n = v(top_n) - v(xpinn.well_n1)
meas tran io1_n max bank_io1_n from=140.025u to=140.04904u
let bank_io2_n = v(xpinn.well_n1) - v(xpinn.well_n2)
meas tran io2_n max bank_io2_n from=140.025u to=140.04904u
let bank_io3_n = v(xpinn.well_n2) - v(vddio)
meas tran io3_n max bank_io3_n from=140.025u to=140.04904u
let forward_vss_n = max(max(vss1_n, vss2_n), -vss3_n)
let forward_io_n = max(max(io1_n, io2_n), io3_n)
let protection_forward_v = max(max(forward_vss_p, forward_io_p), max(forward_vss_n, forward_io_n))
echo "protection_forward_v = $&protection_forward_v"
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout)
.endc
.end
