SCPA supply impedance at the core through the package
.param vdd=1.8
.include ../spice/package.spice

* package with its board sources, top plates left open
XPACKAGE vdd vss vddio top_p top_n vdd_board vddio_board 0 board_p board_n package
VDD vdd_board 0 {vdd}
VDDIO vddio_board 0 {vddio}
RTOPP top_p vss 1meg
RTOPN top_n vss 1meg

* decoupling of the core alone, its switches left out
XDECAP vdd vss decap

* 1 A test currents into the core's supply and the pad ring's
ICORE vss vdd dc 0 ac 1
IRING vss vddio dc 0 ac 0

.control
set num_threads=1
ac dec 400 10meg 20g

* core supply: resonance, its Q from the half-power band, and the impedance at the supply harmonics
let z = mag(v(vdd) - v(vss))
let slope = deriv(z)
meas ac core_peak_ohm max z from=100meg to=1.5g
meas ac core_resonance_hz when slope=0 fall=1
let edge = core_peak_ohm/sqrt(2)
meas ac core_low_hz when z=edge rise=1
meas ac core_high_hz when z=edge fall=last
let core_q = core_resonance_hz/(core_high_hz - core_low_hz)
meas ac core_1830_ohm find z at=1.83g
meas ac core_3660_ohm find z at=3.66g
echo "core_peak_ohm = $&core_peak_ohm"
echo "core_resonance_hz = $&core_resonance_hz"
echo "core_q = $&core_q"
echo "core_1830_ohm = $&core_1830_ohm"
echo "core_3660_ohm = $&core_3660_ohm"

* pad ring supply
alter icore acmag=0
alter iring acmag=1
ac dec 400 10meg 20g
let zio = mag(v(vddio) - v(vss))
let slope_io = deriv(zio)
meas ac ring_peak_ohm max zio from=100meg to=1.5g
meas ac ring_resonance_hz when slope_io=0 fall=1
meas ac ring_915_ohm find zio at=915meg
echo "ring_peak_ohm = $&ring_peak_ohm"
echo "ring_resonance_hz = $&ring_resonance_hz"
echo "ring_915_ohm = $&ring_915_ohm"
.endc
.end
