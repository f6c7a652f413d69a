Test buffer loop gain at both ends of the input range, die at sort
.param vdd=1.8
.param shift=0.15
.include ../spice/scpa_die.spice

* probe card: needles on the supply pads, buffer bias
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
IBIAS vdd ibias 10u

* carrier source idle at sort
RCKP 0 ckin_p 25
RCKN 0 ckin_n 25

* sequencer's levels: test mode, RST open, P side selected, every enable low
VTEST test_drive 0 {vdd}
RTEST test_drive test 1k
VRST rst_drive 0 0
RRST rst_drive rst 1k
VSELP sel_p_drive 0 {vdd}
RSELP sel_p_drive sel_p 1k
VSELN sel_n_drive 0 0
RSELN sel_n_drive sel_n 1k
RMSB0 0 msb0 1k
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
RLSB0 0 lsb0 1k
RLSB1 0 lsb1 1k
RLSB2 0 lsb2 1k
RLSB3 0 lsb3 1k
RLSB4 0 lsb4 1k
RLSB5 0 lsb5 1k

* die at sort, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
CTESTOUT testout 0 52p

* Hold each top plate with a 1e9 H coil on the probe card, so the P tap passes the plate's bias to the
* buffer. The coils close at DC only, and the plates keep their own impedance in the band.
LHOLDP top_p hold_p 1e9
VHOLDP hold_p 0 {vdd/2 + shift}
LHOLDN top_n hold_n 1e9
VHOLDN hold_n 0 {vdd/2}

* AC probes into the top-plate pad and the test pad, one at a time
IPROBE 0 top_p dc 0 ac 1
IOUT 0 testout dc 0 ac 0

.control
set num_threads=1
save v(testout) v(xdie.xcore.bufin)

* The wire from OUT to INN stays whole, so the loop gain takes two runs. With the plate probe, the gain H
* from BUFIN to the pin gives the amplifier's gain H/(1 - H). With the pin probe, BUFIN over the pin is the
* share of the output that returns to INP through the input pair and the 200 kohm tap, and the loop gain is
* H/(1 - H) times one plus that share.
* On the testbuf deck of 9562fb4 at tt this reads 0.27 deg less margin and 1 % less GBW than its loop broken at INN.
* At 0.1 Hz H/(1 - H) also holds the amplifier's common-mode gain, so on that deck gain_db reads 3.6 dB (upper
* end) and 5.5 dB (lower end) above the broken loop. It is the gain that sets the follower's own error.

* upper end, VDD/2 + 150 mV
echo "running the upper end"
op
let bufin_hi_v = v(xdie.xcore.bufin)
echo "bufin_hi_v = $&bufin_hi_v"
* amplifier gain from the plate probe
alter iprobe acmag=1
alter iout acmag=0
ac dec 200 0.1 1g
let closed = v(testout)/v(xdie.xcore.bufin)
let amplifier = closed/(1 - closed)
set amplifier_plot = $curplot
* loop gain from the pin probe
alter iprobe acmag=0
alter iout acmag=1
ac dec 200 0.1 1g
let loop = {$amplifier_plot}.amplifier*(1 - v(xdie.xcore.bufin)/v(testout))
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
op
let bufin_lo_v = v(xdie.xcore.bufin)
echo "bufin_lo_v = $&bufin_lo_v"
* amplifier gain from the plate probe
alter iprobe acmag=1
alter iout acmag=0
ac dec 200 0.1 1g
let closed = v(testout)/v(xdie.xcore.bufin)
let amplifier = closed/(1 - closed)
set amplifier_plot = $curplot
* loop gain from the pin probe
alter iprobe acmag=0
alter iout acmag=1
ac dec 200 0.1 1g
let loop = {$amplifier_plot}.amplifier*(1 - v(xdie.xcore.bufin)/v(testout))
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
echo "pm_deg = $&pm"
echo "pm_hi_deg = $&pm_hi"
echo "pm_lo_deg = $&pm_lo"
echo "gbw_mhz = $&gbw"
echo "gain_db = $&gain"
.endc
.end
