SCPA wafer sort of every weight, whole die with its sequencer
.param vdd=1.8
.include ../spice/scpa_die.spice
.include sequencer.spice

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

* sequencer in Icarus and its output cells on the die's rails
XSEQ reset_source mode_source tck_source
+ code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero code_zero
+ code_zero code_zero code_zero code_zero code_zero code_zero
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n vdd 0 sequencer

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
