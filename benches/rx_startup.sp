SCPA carrier receiver start-up from a supply ramp
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice

* supply ramp from 10 ns to 110 ns, carrier running from the start
VDD vdd 0 pwl(0 0 10n 0 110n {vdd})
IBIAS vdd ibias 10u
VCKP ckp_source 0 sin(0 0.4 915e6 0 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 0 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* transmit mode at code zero, so the slices load the clock lines without switching the array
RTEST 0 test 1k
RRST vdd rst 1k
RSELP 0 sel_p 1k
RSELN 0 sel_n 1k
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

* core, pins and network
XDUT vdd 0 ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_core
CPADP top_p 0 0.2p
CPADN top_n 0 0.2p
CTESTOUT testout 0 52p
XNET top_p top_n rfout 0 network
RLOAD rfout 0 50

.save v(xdut.ckp) v(xdut.ckn) v(vdd) i(vdd)
.control
set num_threads=1
tran 5p 300n 0 10p

* receiver and distribution power over the last 50 ns, slices idle
let supply_power = -i(vdd) * v(vdd)
meas tran idle_power avg supply_power from=250n to=300n
let rx_power_mw = idle_power * 1e3
echo "rx_power_mw = $&rx_power_mw"

let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata rx_clock.txt ckp ckn supply
.endc
.end
