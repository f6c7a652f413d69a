* Test sequencer and its output cells

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* scpa_ctrl in Icarus, from the tester's and the baseband's pins to the core pins
* RESET_IN, MODE_IN, TCK_IN and the code come from the bench against the ground 0, and the output cells
* sit on the die's rails VDD and VSS. The digital nodes take names of their own, because ngspice does not
* tell a port TCK from a node tck.
.subckt sequencer RESET_IN MODE_IN TCK_IN
+ MSB_CODE0 MSB_CODE1 MSB_CODE2 MSB_CODE3 MSB_CODE4 MSB_CODE5 MSB_CODE6 MSB_CODE7 MSB_CODE8 MSB_CODE9 MSB_CODE10 MSB_CODE11 MSB_CODE12 MSB_CODE13 MSB_CODE14
+ LSB_CODE0 LSB_CODE1 LSB_CODE2 LSB_CODE3 LSB_CODE4 LSB_CODE5
+ MSB0 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14
+ LSB0 LSB1 LSB2 LSB3 LSB4 LSB5
+ TEST RST SEL_P SEL_N VDD VSS

* tester and baseband inputs
* They switch at mid-supply with no unknown band between. An edge read as 0, X, 1 is two rising edges in
* Verilog, so a time point inside a TCK ramp would step the sequencer twice.
ATESTER [RESET_IN MODE_IN TCK_IN] [reset_n test_mode tck] tester_in
ABASEBAND [MSB_CODE14 MSB_CODE13 MSB_CODE12 MSB_CODE11 MSB_CODE10 MSB_CODE9 MSB_CODE8 MSB_CODE7 MSB_CODE6 MSB_CODE5 MSB_CODE4 MSB_CODE3 MSB_CODE2 MSB_CODE1 MSB_CODE0
+ LSB_CODE5 LSB_CODE4 LSB_CODE3 LSB_CODE2 LSB_CODE1 LSB_CODE0]
+ [baseband_msb14 baseband_msb13 baseband_msb12 baseband_msb11 baseband_msb10 baseband_msb9 baseband_msb8 baseband_msb7 baseband_msb6 baseband_msb5 baseband_msb4 baseband_msb3 baseband_msb2 baseband_msb1 baseband_msb0
+ baseband_lsb5 baseband_lsb4 baseband_lsb3 baseband_lsb2 baseband_lsb1 baseband_lsb0] tester_in
.model tester_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* logic
ACTRL [tck reset_n test_mode baseband_msb14 baseband_msb13 baseband_msb12 baseband_msb11 baseband_msb10 baseband_msb9 baseband_msb8 baseband_msb7 baseband_msb6 baseband_msb5 baseband_msb4 baseband_msb3 baseband_msb2 baseband_msb1 baseband_msb0
+ baseband_lsb5 baseband_lsb4 baseband_lsb3 baseband_lsb2 baseband_lsb1 baseband_lsb0]
+ [en_msb14 en_msb13 en_msb12 en_msb11 en_msb10 en_msb9 en_msb8 en_msb7 en_msb6 en_msb5 en_msb4 en_msb3 en_msb2 en_msb1 en_msb0
+ en_lsb5 en_lsb4 en_lsb3 en_lsb2 en_lsb1 en_lsb0 en_test en_rst en_sel_p en_sel_n
+ step_side step_weight4 step_weight3 step_weight2 step_weight1 step_weight0 step_phase1 step_phase0 done] scpa_ctrl_cosim
.model scpa_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scpa_ctrl.vvp"]

* output cells
ACELLIN [en_msb0 en_msb1 en_msb2 en_msb3 en_msb4 en_msb5 en_msb6 en_msb7 en_msb8 en_msb9 en_msb10 en_msb11 en_msb12 en_msb13 en_msb14
+ en_lsb0 en_lsb1 en_lsb2 en_lsb3 en_lsb4 en_lsb5 en_test en_rst en_sel_p en_sel_n]
+ [cell_msb0 cell_msb1 cell_msb2 cell_msb3 cell_msb4 cell_msb5 cell_msb6 cell_msb7 cell_msb8 cell_msb9 cell_msb10 cell_msb11 cell_msb12 cell_msb13 cell_msb14
+ cell_lsb0 cell_lsb1 cell_lsb2 cell_lsb3 cell_lsb4 cell_lsb5 cell_test cell_rst cell_sel_p cell_sel_n] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
XBM0 cell_msb0 VSS VSS VDD VDD MSB0 sky130_fd_sc_hd__buf_2
XBM1 cell_msb1 VSS VSS VDD VDD MSB1 sky130_fd_sc_hd__buf_2
XBM2 cell_msb2 VSS VSS VDD VDD MSB2 sky130_fd_sc_hd__buf_2
XBM3 cell_msb3 VSS VSS VDD VDD MSB3 sky130_fd_sc_hd__buf_2
XBM4 cell_msb4 VSS VSS VDD VDD MSB4 sky130_fd_sc_hd__buf_2
XBM5 cell_msb5 VSS VSS VDD VDD MSB5 sky130_fd_sc_hd__buf_2
XBM6 cell_msb6 VSS VSS VDD VDD MSB6 sky130_fd_sc_hd__buf_2
XBM7 cell_msb7 VSS VSS VDD VDD MSB7 sky130_fd_sc_hd__buf_2
XBM8 cell_msb8 VSS VSS VDD VDD MSB8 sky130_fd_sc_hd__buf_2
XBM9 cell_msb9 VSS VSS VDD VDD MSB9 sky130_fd_sc_hd__buf_2
XBM10 cell_msb10 VSS VSS VDD VDD MSB10 sky130_fd_sc_hd__buf_2
XBM11 cell_msb11 VSS VSS VDD VDD MSB11 sky130_fd_sc_hd__buf_2
XBM12 cell_msb12 VSS VSS VDD VDD MSB12 sky130_fd_sc_hd__buf_2
XBM13 cell_msb13 VSS VSS VDD VDD MSB13 sky130_fd_sc_hd__buf_2
XBM14 cell_msb14 VSS VSS VDD VDD MSB14 sky130_fd_sc_hd__buf_2
XBL0 cell_lsb0 VSS VSS VDD VDD LSB0 sky130_fd_sc_hd__buf_2
XBL1 cell_lsb1 VSS VSS VDD VDD LSB1 sky130_fd_sc_hd__buf_2
XBL2 cell_lsb2 VSS VSS VDD VDD LSB2 sky130_fd_sc_hd__buf_2
XBL3 cell_lsb3 VSS VSS VDD VDD LSB3 sky130_fd_sc_hd__buf_2
XBL4 cell_lsb4 VSS VSS VDD VDD LSB4 sky130_fd_sc_hd__buf_2
XBL5 cell_lsb5 VSS VSS VDD VDD LSB5 sky130_fd_sc_hd__buf_2
XBTEST cell_test VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2
XBRST cell_rst VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBSELP cell_sel_p VSS VSS VDD VDD SEL_P sky130_fd_sc_hd__buf_2
XBSELN cell_sel_n VSS VSS VDD VDD SEL_N sky130_fd_sc_hd__buf_2
.ends sequencer
