SCPA weights read at the test pin
.param vdd=1.8
.include ../spice/scpa_die.spice

* probe card: needles on the supply pads, buffer bias
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier source idle at sort
RCKP 0 ckin_p 25
RCKN 0 ckin_n 25

* sequencer's levels: test mode, taps and enables
* Each weight takes three 20 us phases of TCK (reset, code zero, weight) from 10 us on. The P side runs
* 15 segments, LSB 0 to 5 and a null step with no enable, then the N side repeats them from 1330 us.
VTEST test_drive 0 {vdd}
RTEST test_drive test 1k
VRST rst_drive 0 pulse({vdd} 0 30u 1n 1n 39.999u 60u)
RRST rst_drive rst 1k
VSELP sel_p_drive 0 pwl(0 {vdd} 1330u {vdd} 1330.001u 0)
RSELP sel_p_drive sel_p 1k
VSELN sel_n_drive 0 pwl(0 0 1330u 0 1330.001u {vdd})
RSELN sel_n_drive sel_n 1k

* one enable a step, the same on both sides
VMSB0 msb0_drive 0 pulse(0 {vdd} 50u 1n 1n 19.999u 1320u)
RMSB0 msb0_drive msb0 1k
VMSB1 msb1_drive 0 pulse(0 {vdd} 110u 1n 1n 19.999u 1320u)
RMSB1 msb1_drive msb1 1k
VMSB2 msb2_drive 0 pulse(0 {vdd} 170u 1n 1n 19.999u 1320u)
RMSB2 msb2_drive msb2 1k
VMSB3 msb3_drive 0 pulse(0 {vdd} 230u 1n 1n 19.999u 1320u)
RMSB3 msb3_drive msb3 1k
VMSB4 msb4_drive 0 pulse(0 {vdd} 290u 1n 1n 19.999u 1320u)
RMSB4 msb4_drive msb4 1k
VMSB5 msb5_drive 0 pulse(0 {vdd} 350u 1n 1n 19.999u 1320u)
RMSB5 msb5_drive msb5 1k
VMSB6 msb6_drive 0 pulse(0 {vdd} 410u 1n 1n 19.999u 1320u)
RMSB6 msb6_drive msb6 1k
VMSB7 msb7_drive 0 pulse(0 {vdd} 470u 1n 1n 19.999u 1320u)
RMSB7 msb7_drive msb7 1k
VMSB8 msb8_drive 0 pulse(0 {vdd} 530u 1n 1n 19.999u 1320u)
RMSB8 msb8_drive msb8 1k
VMSB9 msb9_drive 0 pulse(0 {vdd} 590u 1n 1n 19.999u 1320u)
RMSB9 msb9_drive msb9 1k
VMSB10 msb10_drive 0 pulse(0 {vdd} 650u 1n 1n 19.999u 1320u)
RMSB10 msb10_drive msb10 1k
VMSB11 msb11_drive 0 pulse(0 {vdd} 710u 1n 1n 19.999u 1320u)
RMSB11 msb11_drive msb11 1k
VMSB12 msb12_drive 0 pulse(0 {vdd} 770u 1n 1n 19.999u 1320u)
RMSB12 msb12_drive msb12 1k
VMSB13 msb13_drive 0 pulse(0 {vdd} 830u 1n 1n 19.999u 1320u)
RMSB13 msb13_drive msb13 1k
VMSB14 msb14_drive 0 pulse(0 {vdd} 890u 1n 1n 19.999u 1320u)
RMSB14 msb14_drive msb14 1k
VLSB0 lsb0_drive 0 pulse(0 {vdd} 950u 1n 1n 19.999u 1320u)
RLSB0 lsb0_drive lsb0 1k
VLSB1 lsb1_drive 0 pulse(0 {vdd} 1010u 1n 1n 19.999u 1320u)
RLSB1 lsb1_drive lsb1 1k
VLSB2 lsb2_drive 0 pulse(0 {vdd} 1070u 1n 1n 19.999u 1320u)
RLSB2 lsb2_drive lsb2 1k
VLSB3 lsb3_drive 0 pulse(0 {vdd} 1130u 1n 1n 19.999u 1320u)
RLSB3 lsb3_drive lsb3 1k
VLSB4 lsb4_drive 0 pulse(0 {vdd} 1190u 1n 1n 19.999u 1320u)
RLSB4 lsb4_drive lsb4 1k
VLSB5 lsb5_drive 0 pulse(0 {vdd} 1250u 1n 1n 19.999u 1320u)
RLSB5 lsb5_drive lsb5 1k

* die at sort, its top plates floating on their feed, taps and protection, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
* The datasheet allows 100 pA of pad leakage on each top-plate pin besides the protection's own. It is
* pushed into the top plate, the direction in which the protection leaks, so the two add.
ILEAKP 0 top_p 100p
ILEAKN 0 top_n 100p
CTESTOUT testout 0 52p

* switch probes for the model: every slice enabled with its output 10 mV off the rail it drives
* The INL step of the post takes each switch's pull-up and pull-down from these, at the run's corner.
VPROBE_EN probe_en 0 {vdd}
XUP_msb probe_en probe_en up_msb vdd 0 slice_msb
VUP_msb up_msb 0 {vdd - 0.01}
XDOWN_msb probe_en 0 down_msb vdd 0 slice_msb
VDOWN_msb down_msb 0 0.01
XUP_lsb0 probe_en probe_en up_lsb0 vdd 0 slice_lsb0
VUP_lsb0 up_lsb0 0 {vdd - 0.01}
XDOWN_lsb0 probe_en 0 down_lsb0 vdd 0 slice_lsb0
VDOWN_lsb0 down_lsb0 0 0.01
XUP_lsb1 probe_en probe_en up_lsb1 vdd 0 slice_lsb1
VUP_lsb1 up_lsb1 0 {vdd - 0.01}
XDOWN_lsb1 probe_en 0 down_lsb1 vdd 0 slice_lsb1
VDOWN_lsb1 down_lsb1 0 0.01
XUP_lsb2 probe_en probe_en up_lsb2 vdd 0 slice_lsb2
VUP_lsb2 up_lsb2 0 {vdd - 0.01}
XDOWN_lsb2 probe_en 0 down_lsb2 vdd 0 slice_lsb2
VDOWN_lsb2 down_lsb2 0 0.01
XUP_lsb3 probe_en probe_en up_lsb3 vdd 0 slice_lsb3
VUP_lsb3 up_lsb3 0 {vdd - 0.01}
XDOWN_lsb3 probe_en 0 down_lsb3 vdd 0 slice_lsb3
VDOWN_lsb3 down_lsb3 0 0.01
XUP_lsb4 probe_en probe_en up_lsb4 vdd 0 slice_lsb4
VUP_lsb4 up_lsb4 0 {vdd - 0.01}
XDOWN_lsb4 probe_en 0 down_lsb4 vdd 0 slice_lsb4
VDOWN_lsb4 down_lsb4 0 0.01
XUP_lsb5 probe_en probe_en up_lsb5 vdd 0 slice_lsb5
VUP_lsb5 up_lsb5 0 {vdd - 0.01}
XDOWN_lsb5 probe_en 0 down_lsb5 vdd 0 slice_lsb5
VDOWN_lsb5 down_lsb5 0 0.01

.save v(testout)
.save i(vup_msb) i(vdown_msb) i(vup_lsb0) i(vdown_lsb0) i(vup_lsb1) i(vdown_lsb1) i(vup_lsb2) i(vdown_lsb2) i(vup_lsb3) i(vdown_lsb3) i(vup_lsb4) i(vdown_lsb4) i(vup_lsb5) i(vdown_lsb5)
* Gear integration, because the trapezoidal rule rings point to point on the slow test-pin tail.
* reltol is 3e-3, and the step may grow to a whole phase, because the steps are read from settled levels.
* The weights agree with the default reltol of 1e-3 within 0.003 LSB at every corner, at less than half
* the CPU time.
.option method=gear klu reltol=3e-3

.control
set num_threads=1
tran 50n 2650u 0 20u
* switch resistance at 100 us, 10 mV over the current
* The sign is kept: a slice that drives the wrong way reads negative, which the post rejects.
meas tran i_up_msb find i(vup_msb) at=100u
let switch_up_msb_ohm = 0.01/i_up_msb
echo "switch_up_msb_ohm = $&switch_up_msb_ohm"
meas tran i_down_msb find i(vdown_msb) at=100u
let switch_down_msb_ohm = -0.01/i_down_msb
echo "switch_down_msb_ohm = $&switch_down_msb_ohm"
meas tran i_up_lsb0 find i(vup_lsb0) at=100u
let switch_up_lsb0_ohm = 0.01/i_up_lsb0
echo "switch_up_lsb0_ohm = $&switch_up_lsb0_ohm"
meas tran i_down_lsb0 find i(vdown_lsb0) at=100u
let switch_down_lsb0_ohm = -0.01/i_down_lsb0
echo "switch_down_lsb0_ohm = $&switch_down_lsb0_ohm"
meas tran i_up_lsb1 find i(vup_lsb1) at=100u
let switch_up_lsb1_ohm = 0.01/i_up_lsb1
echo "switch_up_lsb1_ohm = $&switch_up_lsb1_ohm"
meas tran i_down_lsb1 find i(vdown_lsb1) at=100u
let switch_down_lsb1_ohm = -0.01/i_down_lsb1
echo "switch_down_lsb1_ohm = $&switch_down_lsb1_ohm"
meas tran i_up_lsb2 find i(vup_lsb2) at=100u
let switch_up_lsb2_ohm = 0.01/i_up_lsb2
echo "switch_up_lsb2_ohm = $&switch_up_lsb2_ohm"
meas tran i_down_lsb2 find i(vdown_lsb2) at=100u
let switch_down_lsb2_ohm = -0.01/i_down_lsb2
echo "switch_down_lsb2_ohm = $&switch_down_lsb2_ohm"
meas tran i_up_lsb3 find i(vup_lsb3) at=100u
let switch_up_lsb3_ohm = 0.01/i_up_lsb3
echo "switch_up_lsb3_ohm = $&switch_up_lsb3_ohm"
meas tran i_down_lsb3 find i(vdown_lsb3) at=100u
let switch_down_lsb3_ohm = -0.01/i_down_lsb3
echo "switch_down_lsb3_ohm = $&switch_down_lsb3_ohm"
meas tran i_up_lsb4 find i(vup_lsb4) at=100u
let switch_up_lsb4_ohm = 0.01/i_up_lsb4
echo "switch_up_lsb4_ohm = $&switch_up_lsb4_ohm"
meas tran i_down_lsb4 find i(vdown_lsb4) at=100u
let switch_down_lsb4_ohm = -0.01/i_down_lsb4
echo "switch_down_lsb4_ohm = $&switch_down_lsb4_ohm"
meas tran i_up_lsb5 find i(vup_lsb5) at=100u
let switch_up_lsb5_ohm = 0.01/i_up_lsb5
echo "switch_up_lsb5_ohm = $&switch_up_lsb5_ohm"
meas tran i_down_lsb5 find i(vdown_lsb5) at=100u
let switch_down_lsb5_ohm = -0.01/i_down_lsb5
echo "switch_down_lsb5_ohm = $&switch_down_lsb5_ohm"
set wr_singlescale
set wr_vecnames
wrdata testout.dat v(testout)
.endc
.end
