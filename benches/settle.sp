SCPA test-pin settling
.param vdd=1.8
.include ../spice/scpa_die.spice

* probe card: needles on the supply pads, buffer bias
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier source idle at sort
RCKP 0 ckin_p 25
RCKN 0 ckin_n 25

* sequencer's levels: test mode, P side selected
* Reset, code zero, segment 1, reset, code zero, LSB 0, in 40 us phases from 10 us
VTEST test_drive 0 {vdd}
RTEST test_drive test 1k
VRST rst_drive 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 130u 0 130.001u {vdd} 170u {vdd} 170.001u 0)
RRST rst_drive rst 1k
VSELP sel_p_drive 0 {vdd}
RSELP sel_p_drive sel_p 1k
VSELN sel_n_drive 0 0
RSELN sel_n_drive sel_n 1k
VMSB0 msb0_drive 0 pwl(0 0 90u 0 90.001u {vdd} 130u {vdd} 130.001u 0)
RMSB0 msb0_drive msb0 1k
VLSB0 lsb0_drive 0 pwl(0 0 210u 0 210.001u {vdd})
RLSB0 lsb0_drive lsb0 1k
RMSB1 0 msb1 1k
RMSB2 0 msb2 1k
RMSB3 0 msb3 1k
RMSB4 0 msb4 1k
RMSB5 0 msb5 1k
RMSB6 0 msb6 1k
RMSB7 0 msb7 1k
RMSB8 0 msb8 1k
RMSB9 0 msb9 1k
RMSB10 0 msb10 1k
RMSB11 0 msb11 1k
RMSB12 0 msb12 1k
RMSB13 0 msb13 1k
RMSB14 0 msb14 1k
RLSB1 0 lsb1 1k
RLSB2 0 lsb2 1k
RLSB3 0 lsb3 1k
RLSB4 0 lsb4 1k
RLSB5 0 lsb5 1k

* die at sort, its top plates floating on their feed, taps and protection, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
* 100 pA of pad leakage into each top plate, the direction in which the protection leaks
ILEAKP 0 top_p 100p
ILEAKN 0 top_n 100p
CTESTOUT testout 0 52p

.save v(testout) v(xdie.xcore.bufin)
* Gear integration, because the trapezoidal rule rings point to point on the slow test-pin tail.
.option method=gear

.control
set num_threads=1
tran 20n 250u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(testout) v(xdie.xcore.bufin)
.endc
.end
