SCPA test-pin noise at sort
.param vdd=1.8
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

* die at sort, its top plates floating on their feed, taps and protection, no network
XDIE vdd 0 vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
CTESTOUT testout 0 52p

* With RST open the top plates hold their reset charge and have no DC path but leakage, so the operating
* point would settle where the leakages balance, far from mid-rail. A 1e8 H coil holds each plate at VDD/2
* for the operating point only. Coils make no noise, and the coil resonates with the plate near 11 Hz, far
* below the band. The pad leakage that the linearity bench adds is left out, because an ideal source is silent.
LHOLDP top_p hold 1e8
LHOLDN top_n hold 1e8
VHOLD hold 0 {vdd/2}

* AC probe into the top plate, for its capacitance
IPROBE 0 top_p dc 0 ac 1

* temperature for kT
BKELVIN kelvin 0 v=temper+273.15

* KLU breaks .noise.
.option sparse

.control
set num_threads=1

* hold phase: RST open, the tester reads V0 and V1
echo "running the hold phase"
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
let supply = v(vdd)
set supply = $&supply
let bufin_v = v(xdie.xcore.bufin)
echo "bufin_v = $&bufin_v"

* measure the top-plate capacitance and the buffer's closed-loop bandwidth
ac dec 20 1k 100meg
let top_z = abs(v(top_p))
meas ac top_z_10k find top_z at=10k
let top_pf = 1e12/(2*pi*1e4*top_z_10k)
let closed_loop = db(v(testout)/v(xdie.xcore.bufin))
meas ac bandwidth_hz when closed_loop=-3
let bandwidth_khz = bandwidth_hz/1e3
set top_pf = $&top_pf
echo "top_pf = $&top_pf"
echo "bandwidth_khz = $&bandwidth_khz"

* integrate the output noise for an instantaneous sample, up to where 52 pF has rolled the buffer off
noise v(testout) iprobe dec 20 1k 100meg 1
let noise_uv = onoise_total*1e6
let tap_noise_uv = onoise_total_r.xdie.xcore.xsw.xrsp.rbody*1e6
echo "noise_uv = $&noise_uv"
echo "tap_noise_uv = $&tap_noise_uv"

* share of the top-plate feed, open at sort
let feed_noise_uv = onoise_total_r.xdie.xfeed.xrfp.rbody*1e6
let feed_switch_noise_uv = onoise_total.m.xdie.xfeed.xmfp.msky130_fd_pr__pfet_g5v0d10v5*1e6
echo "feed_noise_uv = $&feed_noise_uv"
echo "feed_switch_noise_uv = $&feed_switch_noise_uv"

* density at 10 kHz, point 20 of the sweep
setplot noise1
let density_nv = onoise_spectrum[20]*1e9
echo "density_10k_nv = $&density_nv"

* integrate it again for a reading averaged over the last 10 us of a phase
noise v(testout) iprobe dec 20 1k 50k
let noise_avg_uv = onoise_total*1e6
echo "noise_avg_uv = $&noise_avg_uv"

* reset phase: the noise on the top plate that RST freezes when it opens
* The band stops at 100 MHz. Above it the driver switches add noise through the array, but that does not
* move the charge that RST leaves on the top plate.
echo "running the reset phase"
alter vrst dc = $supply
op
let vcm_v = v(xdie.xcore.xsw.vcm)
echo "vcm_v = $&vcm_v"
noise v(top_p) iprobe dec 20 10 100meg
let ktc_uv = onoise_total*1e6
let ktc_ideal_uv = 1e6*sqrt(1.380649e-23*$kelvin/($top_pf*1e-12))
echo "ktc_uv = $&ktc_uv"
echo "ktc_ideal_uv = $&ktc_ideal_uv"
.endc
.end
