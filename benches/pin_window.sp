SCPA top-plate pin window, load and ESD clamp
.param vdd=1.8
* DC level of the top plates in transmit from the ratio of the feed and the reset taps; the taps' transmission
* gates raise the level on the die to 0.765 to 0.835 VDD over the corners
.param top_level={0.756*vdd}
.include ../spice/top_pin.spice

* pin protection alone, the pin driven from a source
VDDIO vddio 0 {vddio}
VPIN pad 0 dc {top_level} ac 1
XPIN pad vddio 0 top_pin

* one bank of each kind, for the forward bias at which it conducts
VBANKSS anode_ss 0 0
XBANKSS anode_ss 0 top_pin_bank_vss
VBANKIO anode_io 0 0
XBANKIO anode_io 0 top_pin_bank_vddio

.control
set num_threads=1

* forward bias of one bank at 1 uA
dc vbankss 0 0.9 0.001
meas dc bank_vss_1ua_v find v(anode_ss) when i(vbankss)=-1e-6
echo "bank_vss_1ua_v = $&bank_vss_1ua_v"
dc vbankio 0 0.9 0.001
meas dc bank_io_1ua_v find v(anode_io) when i(vbankio)=-1e-6
echo "bank_io_1ua_v = $&bank_io_1ua_v"

* window of the whole pin
* The current into the pin is -i(vpin). The sweep runs up from deep below VSS, so the VSS stack's current
* falls through -1 uA and -10 nA once, and the vddio stack's rises through +10 nA and +1 uA once.
dc vpin -3 8 0.002
let pin_current = -i(vpin)
meas dc vss_1ua_v find v(pad) when pin_current=-1e-6 cross=1
meas dc vss_10na_v find v(pad) when pin_current=-1e-8 cross=1
meas dc io_10na_v find v(pad) when pin_current=1e-8 cross=last
meas dc io_1ua_v find v(pad) when pin_current=1e-6 cross=last
echo "vss_1ua_v = $&vss_1ua_v"
echo "vss_10na_v = $&vss_10na_v"
echo "io_10na_v = $&io_10na_v"
echo "io_1ua_v = $&io_1ua_v"
let window_v = io_1ua_v - vss_1ua_v
echo "window_v = $&window_v"

* load on the top plate at its DC level, 915 MHz
op
let leakage_na = 1e9*(-i(vpin))
echo "leakage_na = $&leakage_na"
ac lin 1 915e6 915e6
let pin_cap_ff = 1e15*imag(-i(vpin))/(2*3.14159265*915e6)
echo "pin_cap_ff = $&pin_cap_ff"

* ESD clamp at 1 A with the supplies at 0 V
* The diode models are not characterised at these currents, so these two figures are a guide only.
alter vddio dc=0
dc vpin -20 20 0.01
let esd_current = -i(vpin)
meas dc esd_vss_v find v(pad) when esd_current=-1 cross=1
meas dc esd_io_v find v(pad) when esd_current=1 cross=last
echo "esd_vss_v = $&esd_vss_v"
echo "esd_io_v = $&esd_io_v"
.endc
.end
