Drawn array: weights read statically at the top plates
.param vdd=1.8
.include ../build/xschem/testsw.spice

VDD vdd 0 {vdd}

* Reset until 1 us, then from 2 us every weight steps in turn for 200 ns, bottom plate up and back down
* through the slice's source impedance, on both sides at once as the test sequence's enables do.
* Both select switches stay open, so each top plate carries its tap and the buffer sits on VCM. A
* selected buffer would add the same charge sharing to every weight and settle far slower.
VRST rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RRST rst_drive rst 1k
RSELP sel_p 0 1k
RSELN sel_n 0 1k

* P side, segments 1 to 15 then LSB 0 to 5
VBPMP1 bpm_p1_drive 0 pwl(0 0 2.000u 0 2.001u {vdd} 2.200u {vdd} 2.201u 0)
RBPMP1 bpm_p1_drive bpm_p1 1k
VBPMP2 bpm_p2_drive 0 pwl(0 0 2.400u 0 2.401u {vdd} 2.600u {vdd} 2.601u 0)
RBPMP2 bpm_p2_drive bpm_p2 1k
VBPMP3 bpm_p3_drive 0 pwl(0 0 2.800u 0 2.801u {vdd} 3.000u {vdd} 3.001u 0)
RBPMP3 bpm_p3_drive bpm_p3 1k
VBPMP4 bpm_p4_drive 0 pwl(0 0 3.200u 0 3.201u {vdd} 3.400u {vdd} 3.401u 0)
RBPMP4 bpm_p4_drive bpm_p4 1k
VBPMP5 bpm_p5_drive 0 pwl(0 0 3.600u 0 3.601u {vdd} 3.800u {vdd} 3.801u 0)
RBPMP5 bpm_p5_drive bpm_p5 1k
VBPMP6 bpm_p6_drive 0 pwl(0 0 4.000u 0 4.001u {vdd} 4.200u {vdd} 4.201u 0)
RBPMP6 bpm_p6_drive bpm_p6 1k
VBPMP7 bpm_p7_drive 0 pwl(0 0 4.400u 0 4.401u {vdd} 4.600u {vdd} 4.601u 0)
RBPMP7 bpm_p7_drive bpm_p7 1k
VBPMP8 bpm_p8_drive 0 pwl(0 0 4.800u 0 4.801u {vdd} 5.000u {vdd} 5.001u 0)
RBPMP8 bpm_p8_drive bpm_p8 1k
VBPMP9 bpm_p9_drive 0 pwl(0 0 5.200u 0 5.201u {vdd} 5.400u {vdd} 5.401u 0)
RBPMP9 bpm_p9_drive bpm_p9 1k
VBPMP10 bpm_p10_drive 0 pwl(0 0 5.600u 0 5.601u {vdd} 5.800u {vdd} 5.801u 0)
RBPMP10 bpm_p10_drive bpm_p10 1k
VBPMP11 bpm_p11_drive 0 pwl(0 0 6.000u 0 6.001u {vdd} 6.200u {vdd} 6.201u 0)
RBPMP11 bpm_p11_drive bpm_p11 1k
VBPMP12 bpm_p12_drive 0 pwl(0 0 6.400u 0 6.401u {vdd} 6.600u {vdd} 6.601u 0)
RBPMP12 bpm_p12_drive bpm_p12 1k
VBPMP13 bpm_p13_drive 0 pwl(0 0 6.800u 0 6.801u {vdd} 7.000u {vdd} 7.001u 0)
RBPMP13 bpm_p13_drive bpm_p13 1k
VBPMP14 bpm_p14_drive 0 pwl(0 0 7.200u 0 7.201u {vdd} 7.400u {vdd} 7.401u 0)
RBPMP14 bpm_p14_drive bpm_p14 1k
VBPMP15 bpm_p15_drive 0 pwl(0 0 7.600u 0 7.601u {vdd} 7.800u {vdd} 7.801u 0)
RBPMP15 bpm_p15_drive bpm_p15 1k
VBPLP0 bpl_p0_drive 0 pwl(0 0 8.000u 0 8.001u {vdd} 8.200u {vdd} 8.201u 0)
RBPLP0 bpl_p0_drive bpl_p0 1k
VBPLP1 bpl_p1_drive 0 pwl(0 0 8.400u 0 8.401u {vdd} 8.600u {vdd} 8.601u 0)
RBPLP1 bpl_p1_drive bpl_p1 1k
VBPLP2 bpl_p2_drive 0 pwl(0 0 8.800u 0 8.801u {vdd} 9.000u {vdd} 9.001u 0)
RBPLP2 bpl_p2_drive bpl_p2 1k
VBPLP3 bpl_p3_drive 0 pwl(0 0 9.200u 0 9.201u {vdd} 9.400u {vdd} 9.401u 0)
RBPLP3 bpl_p3_drive bpl_p3 1k
VBPLP4 bpl_p4_drive 0 pwl(0 0 9.600u 0 9.601u {vdd} 9.800u {vdd} 9.801u 0)
RBPLP4 bpl_p4_drive bpl_p4 1k
VBPLP5 bpl_p5_drive 0 pwl(0 0 10.000u 0 10.001u {vdd} 10.200u {vdd} 10.201u 0)
RBPLP5 bpl_p5_drive bpl_p5 1k

* N side at the same times
VBPMN1 bpm_n1_drive 0 pwl(0 0 2.000u 0 2.001u {vdd} 2.200u {vdd} 2.201u 0)
RBPMN1 bpm_n1_drive bpm_n1 1k
VBPMN2 bpm_n2_drive 0 pwl(0 0 2.400u 0 2.401u {vdd} 2.600u {vdd} 2.601u 0)
RBPMN2 bpm_n2_drive bpm_n2 1k
VBPMN3 bpm_n3_drive 0 pwl(0 0 2.800u 0 2.801u {vdd} 3.000u {vdd} 3.001u 0)
RBPMN3 bpm_n3_drive bpm_n3 1k
VBPMN4 bpm_n4_drive 0 pwl(0 0 3.200u 0 3.201u {vdd} 3.400u {vdd} 3.401u 0)
RBPMN4 bpm_n4_drive bpm_n4 1k
VBPMN5 bpm_n5_drive 0 pwl(0 0 3.600u 0 3.601u {vdd} 3.800u {vdd} 3.801u 0)
RBPMN5 bpm_n5_drive bpm_n5 1k
VBPMN6 bpm_n6_drive 0 pwl(0 0 4.000u 0 4.001u {vdd} 4.200u {vdd} 4.201u 0)
RBPMN6 bpm_n6_drive bpm_n6 1k
VBPMN7 bpm_n7_drive 0 pwl(0 0 4.400u 0 4.401u {vdd} 4.600u {vdd} 4.601u 0)
RBPMN7 bpm_n7_drive bpm_n7 1k
VBPMN8 bpm_n8_drive 0 pwl(0 0 4.800u 0 4.801u {vdd} 5.000u {vdd} 5.001u 0)
RBPMN8 bpm_n8_drive bpm_n8 1k
VBPMN9 bpm_n9_drive 0 pwl(0 0 5.200u 0 5.201u {vdd} 5.400u {vdd} 5.401u 0)
RBPMN9 bpm_n9_drive bpm_n9 1k
VBPMN10 bpm_n10_drive 0 pwl(0 0 5.600u 0 5.601u {vdd} 5.800u {vdd} 5.801u 0)
RBPMN10 bpm_n10_drive bpm_n10 1k
VBPMN11 bpm_n11_drive 0 pwl(0 0 6.000u 0 6.001u {vdd} 6.200u {vdd} 6.201u 0)
RBPMN11 bpm_n11_drive bpm_n11 1k
VBPMN12 bpm_n12_drive 0 pwl(0 0 6.400u 0 6.401u {vdd} 6.600u {vdd} 6.601u 0)
RBPMN12 bpm_n12_drive bpm_n12 1k
VBPMN13 bpm_n13_drive 0 pwl(0 0 6.800u 0 6.801u {vdd} 7.000u {vdd} 7.001u 0)
RBPMN13 bpm_n13_drive bpm_n13 1k
VBPMN14 bpm_n14_drive 0 pwl(0 0 7.200u 0 7.201u {vdd} 7.400u {vdd} 7.401u 0)
RBPMN14 bpm_n14_drive bpm_n14 1k
VBPMN15 bpm_n15_drive 0 pwl(0 0 7.600u 0 7.601u {vdd} 7.800u {vdd} 7.801u 0)
RBPMN15 bpm_n15_drive bpm_n15 1k
VBPLN0 bpl_n0_drive 0 pwl(0 0 8.000u 0 8.001u {vdd} 8.200u {vdd} 8.201u 0)
RBPLN0 bpl_n0_drive bpl_n0 1k
VBPLN1 bpl_n1_drive 0 pwl(0 0 8.400u 0 8.401u {vdd} 8.600u {vdd} 8.601u 0)
RBPLN1 bpl_n1_drive bpl_n1 1k
VBPLN2 bpl_n2_drive 0 pwl(0 0 8.800u 0 8.801u {vdd} 9.000u {vdd} 9.001u 0)
RBPLN2 bpl_n2_drive bpl_n2 1k
VBPLN3 bpl_n3_drive 0 pwl(0 0 9.200u 0 9.201u {vdd} 9.400u {vdd} 9.401u 0)
RBPLN3 bpl_n3_drive bpl_n3 1k
VBPLN4 bpl_n4_drive 0 pwl(0 0 9.600u 0 9.601u {vdd} 9.800u {vdd} 9.801u 0)
RBPLN4 bpl_n4_drive bpl_n4 1k
VBPLN5 bpl_n5_drive 0 pwl(0 0 10.000u 0 10.001u {vdd} 10.200u {vdd} 10.201u 0)
RBPLN5 bpl_n5_drive bpl_n5 1k

* array with its test taps and SUB reset switches, pins as at sort
XDUT top_p top_n sub_p sub_n
+ bpm_p1 bpm_p2 bpm_p3 bpm_p4 bpm_p5 bpm_p6 bpm_p7 bpm_p8 bpm_p9 bpm_p10 bpm_p11 bpm_p12 bpm_p13 bpm_p14 bpm_p15
+ bpl_p0 bpl_p1 bpl_p2 bpl_p3 bpl_p4 bpl_p5
+ bpm_n1 bpm_n2 bpm_n3 bpm_n4 bpm_n5 bpm_n6 bpm_n7 bpm_n8 bpm_n9 bpm_n10 bpm_n11 bpm_n12 bpm_n13 bpm_n14 bpm_n15
+ bpl_n0 bpl_n1 bpl_n2 bpl_n3 bpl_n4 bpl_n5 0 cap_array
XSW top_p top_n sub_p sub_n bufin rst sel_p sel_n vdd 0 testsw
CPADP top_p 0 0.2p
CPADN top_n 0 0.2p

.save v(top_p) v(top_n) v(sub_p) v(sub_n)

.control
set num_threads=1
tran 2n 10.6u 0 2n
meas tran top_p_min_v min v(top_p) from=1.5u
meas tran top_p_max_v max v(top_p) from=1.5u
meas tran top_n_min_v min v(top_n) from=1.5u
meas tran top_n_max_v max v(top_n) from=1.5u
meas tran sub_p_min_v min v(sub_p) from=1.5u
meas tran sub_p_max_v max v(sub_p) from=1.5u
meas tran sub_n_min_v min v(sub_n) from=1.5u
meas tran sub_n_max_v max v(sub_n) from=1.5u
set wr_singlescale
set wr_vecnames
wrdata array.dat v(top_p) v(top_n)
.endc
.end
