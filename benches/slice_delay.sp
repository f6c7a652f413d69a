Slice delay and power
.param vdd=1.8
.param period={1/915e6}
.param unit_w=2.24

* clock buffer inverter
.subckt bench_inverter in out vdd vss wn=1 wp=2 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nf} ad='int((nf+1)/2)*wn/nf*0.29' as='int((nf+2)/2)*wn/nf*0.29'
+ pd='2*int((nf+1)/2)*(wn/nf+0.29)' ps='2*int((nf+2)/2)*(wn/nf+0.29)' nrd='0.29/wn' nrs='0.29/wn' sa=0 sb=0 sd=0
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nf} ad='int((nf+1)/2)*wp/nf*0.29' as='int((nf+2)/2)*wp/nf*0.29'
+ pd='2*int((nf+1)/2)*(wp/nf+0.29)' ps='2*int((nf+2)/2)*(wp/nf+0.29)' nrd='0.29/wp' nrs='0.29/wp' sa=0 sb=0 sd=0
.ends

* sub-array shared by the LSB bits
* Every bit toggles at once, so SUB follows the bottom plates as it does at codes 63, 127 and 511.
.subckt lsb_array bp0 bp1 bp2 bp3 bp4 bp5 sub top mid
xbit0 sub bp0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=1 m=1
xbit1 sub bp1 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=2 m=2
xbit2 sub bp2 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=4 m=4
xbit3 sub bp3 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=8 m=8
xbit4 sub bp4 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=16 m=16
xbit5 sub bp5 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=32 m=32
cwire0 bp0 0 1.5f
cwire1 bp1 0 3f
cwire2 bp2 0 6f
cwire3 bp3 0 12f
cwire4 bp4 0 24f
cwire5 bp5 0 48f
cpar sub 0 10f
xbridge sub top sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=9 m=9
ctrim sub top 1.5f
rbias sub mid 10meg
.ends

* feed supplies, one meter each for the MSB and the LSB slices
vsup vdd 0 {vdd}
vsup_msb vdd_msb 0 {vdd}
vsup_lsb vdd_lsb 0 {vdd}
vsup_ron vdd_ron 0 {vdd}
vmid mid 0 {vdd/2}

* drive the clock through a two-stage buffer
vclock clock_source 0 pulse(0 {vdd} 0.3n 80p 80p {period/2-80p} {period})
rclock clock_source clock_in 50
xbuffer1 clock_in clock_mid vdd 0 bench_inverter wn=1 wp=2 nf=1
xbuffer2 clock_mid ck vdd 0 bench_inverter wn=3 wp=6 nf=2
cwire_ck ck 0 5f

* hold EN high, then drop it after the measured cycles
venable enable_source 0 pwl(0 {vdd} {6.25*period} {vdd} {6.25*period+100p} 0)
renable enable_source en 1k

* place the slices, each CK pin through its own meter
vck_msb ck ck_msb 0
xmsb ck_msb en bp_msb vdd_msb 0 slice_msb
vck_0 ck ck_0 0
xlsb0 ck_0 en bp_0 vdd_lsb 0 slice_lsb0
vck_1 ck ck_1 0
xlsb1 ck_1 en bp_1 vdd_lsb 0 slice_lsb1
vck_2 ck ck_2 0
xlsb2 ck_2 en bp_2 vdd_lsb 0 slice_lsb2
vck_3 ck ck_3 0
xlsb3 ck_3 en bp_3 vdd_lsb 0 slice_lsb3
vck_4 ck ck_4 0
xlsb4 ck_4 en bp_4 vdd_lsb 0 slice_lsb4
vck_5 ck ck_5 0
xlsb5 ck_5 en bp_5 vdd_lsb 0 slice_lsb5

* load the top plate of one half
ctop top 0 1.5p
rtop top mid 10meg

* load the MSB segment
vload_msb bp_msb load_msb 0
xsegment top load_msb sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w} mf=8 m=8
cwire_msb load_msb 0 12f

* load the LSB bits
vload_0 bp_0 load_0 0
vload_1 bp_1 load_1 0
vload_2 bp_2 load_2 0
vload_3 bp_3 load_3 0
vload_4 bp_4 load_4 0
vload_5 bp_5 load_5 0
xlsb_array load_0 load_1 load_2 load_3 load_4 load_5 sub top mid lsb_array

* hold BP of two lone slice_msb copies 20 mV from the rails
vhigh high_source 0 {vdd}
rhigh high_source high 1k
vlow low_source 0 0
rlow low_source low 1k
xron_up high high bp_up vdd_ron 0 slice_msb
vforce_up bp_up 0 {vdd-0.02}
xron_down low high bp_down vdd_ron 0 slice_msb
vforce_down bp_down 0 0.02

.control
set num_threads=1
save v(ck) v(mid) v(bp_msb) v(bp_0) v(bp_1) v(bp_2) v(bp_3) v(bp_4) v(bp_5)
+ i(vsup_msb) i(vsup_lsb) i(vforce_up) i(vforce_down)
+ i(vload_msb) i(vload_0) i(vload_1) i(vload_2) i(vload_3) i(vload_4) i(vload_5)
+ i(vck_msb) i(vck_0) i(vck_1) i(vck_2) i(vck_3) i(vck_4) i(vck_5)

* measure the switch resistance
op
let ron_up = 0.02/abs(i(vforce_up))
let ron_down = 0.02/abs(i(vforce_down))
let ron_mean = (ron_up + ron_down)/2
echo "ron_msb_up_ohm = $&ron_up"
echo "ron_msb_down_ohm = $&ron_down"
echo "ron_msb_ohm = $&ron_mean"

* run the clock
tran 1p 11.5n 0 2p
let supply = 2*v(mid)[0]
let half = v(mid)[0]
let period = 1/915e6
let start = 0.3n + 2*period
let stop = 0.3n + 5*period

* time the fourth cycle
* A failed meas keeps its old value, so each one in a loop is preset to -1 first.
meas tran msb_rise_time trig v(ck) val=$&half rise=4 targ v(bp_msb) val=$&half rise=4
meas tran msb_fall_time trig v(ck) val=$&half fall=4 targ v(bp_msb) val=$&half fall=4
let msb_rise = msb_rise_time*1e12
let msb_fall = msb_fall_time*1e12
echo "delay_msb_rise_ps = $&msb_rise"
echo "delay_msb_fall_ps = $&msb_fall"
let skew = 0
let sub_delay = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let bit_rise_time = -1
  let bit_fall_time = -1
  meas tran bit_rise_time trig v(ck) val=$&half rise=4 targ v(bp_$bit) val=$&half rise=4
  meas tran bit_fall_time trig v(ck) val=$&half fall=4 targ v(bp_$bit) val=$&half fall=4
  let bit_rise = bit_rise_time*1e12
  let bit_fall = bit_fall_time*1e12
  echo "delay_lsb{$bit}_rise_ps = $&bit_rise"
  echo "delay_lsb{$bit}_fall_ps = $&bit_fall"
  let skew = max(skew, max(abs(bit_rise - msb_rise), abs(bit_fall - msb_fall)))
  let sub_delay = sub_delay + weight*(bit_rise + bit_fall)/2
  let weight = 2*weight
end
echo "skew_worst_ps = $&skew"

* weigh the bits by their units, as the sub-array adds them at 915 MHz
let skew_sub = sub_delay/63 - (msb_rise + msb_fall)/2
echo "skew_sub_ps = $&skew_sub"

* average the supply power over three cycles
meas tran msb_current avg i(vsup_msb) from=$&start to=$&stop
meas tran lsb_current avg i(vsup_lsb) from=$&start to=$&stop
let p_msb = -msb_current*supply*1e3
let p_lsb = -lsb_current*supply*1e3
echo "p_msb_mw = $&p_msb"
echo "p_lsb_mw = $&p_lsb"

* split off the power that charges the loads
* The load takes its charge from VDD on the rising edge, so that charge times VDD is its share.
let msb_charging = (i(vload_msb) + abs(i(vload_msb)))/2
meas tran msb_charge integ msb_charging from=$&start to=$&stop
let p_msb_load = msb_charge*supply/(3*period)*1e3
let lsb_charge = 0
foreach bit 0 1 2 3 4 5
  let bit_charging = (i(vload_$bit) + abs(i(vload_$bit)))/2
  let bit_charge = -1
  meas tran bit_charge integ bit_charging from=$&start to=$&stop
  let lsb_charge = lsb_charge + bit_charge
end
let p_lsb_load = lsb_charge*supply/(3*period)*1e3
let p_half_drive = 15*(p_msb - p_msb_load) + p_lsb - p_lsb_load
echo "p_msb_load_mw = $&p_msb_load"
echo "p_lsb_load_mw = $&p_lsb_load"
echo "p_half_drive_mw = $&p_half_drive"

* weigh the CK pins by their charge per rising edge
let pin_charging = (i(vck_msb) + abs(i(vck_msb)))/2
meas tran pin_charge integ pin_charging from=$&start to=$&stop
let cin_msb = pin_charge/(3*supply)*1e15
echo "cin_msb_ff = $&cin_msb"
let cin_lsb = 0
foreach bit 0 1 2 3 4 5
  let pin_charging = (i(vck_$bit) + abs(i(vck_$bit)))/2
  let pin_charge = -1
  meas tran pin_charge integ pin_charging from=$&start to=$&stop
  let cin_lsb = max(cin_lsb, pin_charge/(3*supply)*1e15)
end
echo "cin_lsb_max_ff = $&cin_lsb"

* check that the bottom plates stay low once EN falls
let hold_start = 0.3n + 8*period
let hold_stop = hold_start + 2*period
meas tran msb_hold max v(bp_msb) from=$&hold_start to=$&hold_stop
let hold = msb_hold
foreach bit 0 1 2 3 4 5
  let bit_hold = 1
  meas tran bit_hold max v(bp_$bit) from=$&hold_start to=$&hold_stop
  let hold = max(hold, bit_hold)
end
let hold_mv = hold*1e3
echo "bp_hold_max_mv = $&hold_mv"

* average the supply power with EN low
meas tran msb_idle_current avg i(vsup_msb) from=$&hold_start to=$&hold_stop
meas tran lsb_idle_current avg i(vsup_lsb) from=$&hold_start to=$&hold_stop
let p_msb_idle = -msb_idle_current*supply*1e6
let p_lsb_idle = -lsb_idle_current*supply*1e6
echo "p_msb_idle_uw = $&p_msb_idle"
echo "p_lsb_idle_uw = $&p_lsb_idle"

* time the clock edge at the slices
let low = 0.2*supply
let high = 0.8*supply
meas tran clock_rise_time trig v(ck) val=$&low rise=4 targ v(ck) val=$&high rise=4
meas tran clock_fall_time trig v(ck) val=$&high fall=4 targ v(ck) val=$&low fall=4
let ck_rise = clock_rise_time*1e12
let ck_fall = clock_fall_time*1e12
echo "ck_rise_ps = $&ck_rise"
echo "ck_fall_ps = $&ck_fall"
.endc
.end
