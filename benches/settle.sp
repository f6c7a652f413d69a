SCPA test-pin settling
.param vdd=1.8
.include ../spice/scpa_die.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* probe card: needles on the supply pads, buffer bias
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier source idle at sort
RCKP 0 ckin_p 25
RCKN 0 ckin_n 25

* sequencer's register outputs: test mode, P side selected
* Reset, code zero, segment 1, reset, code zero, LSB 0, in 40 us phases from 10 us
VTEST en_test 0 {vdd}
VRST en_rst 0 pwl(0 {vdd} 50u {vdd} 50.001u 0 130u 0 130.001u {vdd} 170u {vdd} 170.001u 0)
VSELP en_sel_p 0 {vdd}
VSELN en_sel_n 0 0
VMSB0 en_msb0 0 pwl(0 0 90u 0 90.001u {vdd} 130u {vdd} 130.001u 0)
VLSB0 en_lsb0 0 pwl(0 0 210u 0 210.001u {vdd})
VIDLE en_idle 0 0

* die at sort, its top plates floating on their feed, taps and protection, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ en_msb0 en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle en_idle
+ en_lsb0 en_idle en_idle en_idle en_idle en_idle
+ en_test en_rst en_sel_p en_sel_n ibias testout top_p top_n scpa_die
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
