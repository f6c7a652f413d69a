SCPA wafer sort of every weight, whole die with its sequencer
.param vdd=1.8
.include ../spice/scpa_die.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* probe card: needles on the supply pads, buffer bias, test load
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u
CTESTOUT testout 0 52p

* carrier source idle at sort
RCKP 0 ckin_p 25
RCKN 0 ckin_n 25

* tester: reset, sort mode and TCK at 100 kHz from 10 us
* The sequence takes 132 phases of 10 us, each weight a reset, a code-zero and a weight phase, the P side
* first. Done rises at 1330 us.
VRESET reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
VMODE mode_source 0 pwl(0 0 2u 0 2.01u {vdd})
VTCK tck_source 0 pulse(0 {vdd} 10u 10n 10n 4.99u 10u 133)
VCODE code_zero 0 0

* sequencer in Icarus
* The tester inputs switch at mid-supply with no unknown band between. An edge read as 0, X, 1 is two rising
* edges in Verilog, so a time point inside a TCK ramp would step the sequencer twice.
ATESTER [reset_source mode_source tck_source] [reset_n test_mode tck] tester_in
.model tester_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ABASEBAND [code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero]
+ [msb_code14 msb_code13 msb_code12 msb_code11 msb_code10 msb_code9 msb_code8 msb_code7 msb_code6 msb_code5 msb_code4 msb_code3 msb_code2 msb_code1 msb_code0 lsb_code5 lsb_code4 lsb_code3 lsb_code2 lsb_code1 lsb_code0] tester_in
ACTRL [tck reset_n test_mode msb_code14 msb_code13 msb_code12 msb_code11 msb_code10 msb_code9 msb_code8 msb_code7 msb_code6 msb_code5 msb_code4 msb_code3 msb_code2 msb_code1 msb_code0 lsb_code5 lsb_code4 lsb_code3 lsb_code2 lsb_code1 lsb_code0]
+ [en_msb14 en_msb13 en_msb12 en_msb11 en_msb10 en_msb9 en_msb8 en_msb7 en_msb6 en_msb5 en_msb4 en_msb3 en_msb2 en_msb1 en_msb0 en_lsb5 en_lsb4 en_lsb3 en_lsb2 en_lsb1 en_lsb0 en_test en_rst en_sel_p en_sel_n
+ step_side step_weight4 step_weight3 step_weight2 step_weight1 step_weight0 step_phase1 step_phase0 done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scpa_ctrl.vvp"]

* sequencer outputs into the standard cells that drive the core pins, on the die's rails
ACELLIN [en_msb0 en_msb1 en_msb2 en_msb3 en_msb4 en_msb5 en_msb6 en_msb7 en_msb8 en_msb9 en_msb10 en_msb11 en_msb12 en_msb13 en_msb14 en_lsb0 en_lsb1 en_lsb2 en_lsb3 en_lsb4 en_lsb5 en_test en_rst en_sel_p en_sel_n]
+ [cell_msb0 cell_msb1 cell_msb2 cell_msb3 cell_msb4 cell_msb5 cell_msb6 cell_msb7 cell_msb8 cell_msb9 cell_msb10 cell_msb11 cell_msb12 cell_msb13 cell_msb14 cell_lsb0 cell_lsb1 cell_lsb2 cell_lsb3 cell_lsb4 cell_lsb5 cell_test cell_rst cell_sel_p cell_sel_n] logic_out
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

* die at sort, its top plates floating on their feed, taps and protection, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die

.save v(testout) v(top_p) v(top_n)
* Gear integration, because the trapezoidal rule rings point to point on the slow test-pin tail.
* The step may grow to a whole phase, because the levels are read where they have settled.
.option method=gear klu reltol=3e-3

.control
set num_threads=1
tran 50n 1335u 0 10u

* top-plate levels at the end of the reset phase of segment 1 of each side, against VCM at mid-rail
meas tran top_reset_p_v find v(top_p) at=19.9u
meas tran top_reset_n_v find v(top_n) at=679.9u
set wr_singlescale
set wr_vecnames
wrdata testout.dat v(testout)
.endc
.end
