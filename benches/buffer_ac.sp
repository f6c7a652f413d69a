Test buffer loop gain at both ends of the input range
.param vdd=1.8
.param shift=0.15

* supply, bias and enable
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
ven en 0 {vdd}

* top plate through the 200 kohm test resistor
vtop top 0 {vdd/2 + shift}
rsource top inp 200k

* tester pin and pad
cload out 0 52p

* Break the loop at INN. The inductor closes it at DC only, and the capacitor injects the test signal.
lbreak out inn 1e9
cinject inject inn 1
vinject inject 0 dc 0 ac 1

xbuffer inp inn out ibias en vdd vss testbuf

.control
set num_threads=1
save v(out) v(inn) i(vdd)

* upper end, VDD/2 + 150 mV
echo "running the upper end"
op
let idd = -i(vdd)*1e6
set idd = $&idd
ac dec 200 0.1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_hi_db find loop_db at=0.1
meas ac unity_hi_hz when loop_db=0
meas ac loop_phase_hi_deg find loop_phase at=unity_hi_hz
let pm_hi = 180 + loop_phase_hi_deg
set pm_hi = $&pm_hi
set gain_hi = $&gain_hi_db
set unity_hi = $&unity_hi_hz

* lower end, VDD/2 - 50 mV
echo "running the lower end"
alterparam shift=-0.05
reset
ac dec 200 0.1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_lo_db find loop_db at=0.1
meas ac unity_lo_hz when loop_db=0
meas ac loop_phase_lo_deg find loop_phase at=unity_lo_hz
let pm_lo = 180 + loop_phase_lo_deg

* take the worse end
let pm_hi = $pm_hi
let pm = pm_lo
if pm_hi < pm_lo
  let pm = pm_hi
end
let gain = gain_lo_db
if $gain_hi < gain_lo_db
  let gain = $gain_hi
end
let gbw = unity_lo_hz/1e6
if $unity_hi < unity_lo_hz
  let gbw = $unity_hi/1e6
end
let idd = $idd
echo "pm_deg = $&pm"
echo "pm_hi_deg = $&pm_hi"
echo "pm_lo_deg = $&pm_lo"
echo "gbw_mhz = $&gbw"
echo "gain_db = $&gain"
echo "idd_ua = $&idd"
.endc
.end
