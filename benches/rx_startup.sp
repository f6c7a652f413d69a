SCPA carrier receiver start-up from a supply ramp
.param vdd=1.8

* supply ramp from 10 ns to 110 ns, carrier running from the start
VDD vdd 0 pwl(0 0 10n 0 110n {vdd})
VCKP ckp_source 0 sin(0 0.4 915e6 0 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 0 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* receiver in transmit mode
RTEST 0 test 1k
XRX ckin_p ckin_n test ckp ckn vdd 0 rx

* clock lines past 21 slices each, as in scpa_core
CWCKP ckp 0 50f
CWCKN ckn 0 50f

* slices at code zero, so they load the clock lines without switching the array
XSPM1 ckp en_off bpm_p1 vdd 0 slice_msb
XSPM2 ckp en_off bpm_p2 vdd 0 slice_msb
XSPM3 ckp en_off bpm_p3 vdd 0 slice_msb
XSPM4 ckp en_off bpm_p4 vdd 0 slice_msb
XSPM5 ckp en_off bpm_p5 vdd 0 slice_msb
XSPM6 ckp en_off bpm_p6 vdd 0 slice_msb
XSPM7 ckp en_off bpm_p7 vdd 0 slice_msb
XSPM8 ckp en_off bpm_p8 vdd 0 slice_msb
XSPM9 ckp en_off bpm_p9 vdd 0 slice_msb
XSPM10 ckp en_off bpm_p10 vdd 0 slice_msb
XSPM11 ckp en_off bpm_p11 vdd 0 slice_msb
XSPM12 ckp en_off bpm_p12 vdd 0 slice_msb
XSPM13 ckp en_off bpm_p13 vdd 0 slice_msb
XSPM14 ckp en_off bpm_p14 vdd 0 slice_msb
XSPM15 ckp en_off bpm_p15 vdd 0 slice_msb
XSPL0 ckp en_off bpl_p0 vdd 0 slice_lsb0
XSPL1 ckp en_off bpl_p1 vdd 0 slice_lsb1
XSPL2 ckp en_off bpl_p2 vdd 0 slice_lsb2
XSPL3 ckp en_off bpl_p3 vdd 0 slice_lsb3
XSPL4 ckp en_off bpl_p4 vdd 0 slice_lsb4
XSPL5 ckp en_off bpl_p5 vdd 0 slice_lsb5
XSNM1 ckn en_off bpm_n1 vdd 0 slice_msb
XSNM2 ckn en_off bpm_n2 vdd 0 slice_msb
XSNM3 ckn en_off bpm_n3 vdd 0 slice_msb
XSNM4 ckn en_off bpm_n4 vdd 0 slice_msb
XSNM5 ckn en_off bpm_n5 vdd 0 slice_msb
XSNM6 ckn en_off bpm_n6 vdd 0 slice_msb
XSNM7 ckn en_off bpm_n7 vdd 0 slice_msb
XSNM8 ckn en_off bpm_n8 vdd 0 slice_msb
XSNM9 ckn en_off bpm_n9 vdd 0 slice_msb
XSNM10 ckn en_off bpm_n10 vdd 0 slice_msb
XSNM11 ckn en_off bpm_n11 vdd 0 slice_msb
XSNM12 ckn en_off bpm_n12 vdd 0 slice_msb
XSNM13 ckn en_off bpm_n13 vdd 0 slice_msb
XSNM14 ckn en_off bpm_n14 vdd 0 slice_msb
XSNM15 ckn en_off bpm_n15 vdd 0 slice_msb
XSNL0 ckn en_off bpl_n0 vdd 0 slice_lsb0
XSNL1 ckn en_off bpl_n1 vdd 0 slice_lsb1
XSNL2 ckn en_off bpl_n2 vdd 0 slice_lsb2
XSNL3 ckn en_off bpl_n3 vdd 0 slice_lsb3
XSNL4 ckn en_off bpl_n4 vdd 0 slice_lsb4
XSNL5 ckn en_off bpl_n5 vdd 0 slice_lsb5
REN 0 en_off 1k

* bottom plates loaded by one MIM of each weight, since the slices stay static at code zero
XCMP1 bpm_p1 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP2 bpm_p2 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP3 bpm_p3 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP4 bpm_p4 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP5 bpm_p5 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP6 bpm_p6 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP7 bpm_p7 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP8 bpm_p8 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP9 bpm_p9 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP10 bpm_p10 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP11 bpm_p11 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP12 bpm_p12 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP13 bpm_p13 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP14 bpm_p14 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMP15 bpm_p15 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCLP0 bpl_p0 0 sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
XCLP1 bpl_p1 0 sky130_fd_pr__cap_mim_m3_1 W=3.17 L=3.17 MF=1 m=1
XCLP2 bpl_p2 0 sky130_fd_pr__cap_mim_m3_1 W=4.48 L=4.48 MF=1 m=1
XCLP3 bpl_p3 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCLP4 bpl_p4 0 sky130_fd_pr__cap_mim_m3_1 W=8.96 L=8.96 MF=1 m=1
XCLP5 bpl_p5 0 sky130_fd_pr__cap_mim_m3_1 W=12.67 L=12.67 MF=1 m=1
XCMN1 bpm_n1 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN2 bpm_n2 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN3 bpm_n3 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN4 bpm_n4 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN5 bpm_n5 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN6 bpm_n6 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN7 bpm_n7 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN8 bpm_n8 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN9 bpm_n9 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN10 bpm_n10 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN11 bpm_n11 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN12 bpm_n12 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN13 bpm_n13 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN14 bpm_n14 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCMN15 bpm_n15 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCLN0 bpl_n0 0 sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
XCLN1 bpl_n1 0 sky130_fd_pr__cap_mim_m3_1 W=3.17 L=3.17 MF=1 m=1
XCLN2 bpl_n2 0 sky130_fd_pr__cap_mim_m3_1 W=4.48 L=4.48 MF=1 m=1
XCLN3 bpl_n3 0 sky130_fd_pr__cap_mim_m3_1 W=6.34 L=6.34 MF=1 m=1
XCLN4 bpl_n4 0 sky130_fd_pr__cap_mim_m3_1 W=8.96 L=8.96 MF=1 m=1
XCLN5 bpl_n5 0 sky130_fd_pr__cap_mim_m3_1 W=12.67 L=12.67 MF=1 m=1

.save v(ckp) v(ckn) v(vdd) i(vdd)
.option klu
.control
set num_threads=1
* A step of up to 50 ps, about 1/20 of a carrier period, gives the start-up time of a 10 ps step within 0.01 ns.
tran 10p 220n 0 50p

* receiver and distribution power over the last 50 ns, slices idle
let supply_power = -i(vdd) * v(vdd)
meas tran idle_power avg supply_power from=170n to=220n
let rx_power_mw = idle_power * 1e3
echo "rx_power_mw = $&rx_power_mw"

let clock_p = v(ckp)
let clock_n = v(ckn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata rx_clock.txt clock_p clock_n supply
.endc
.end
