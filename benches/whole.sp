SCPA whole circuit from supply start-up through test steps to transmit
.param vdd=1.8
.include ../spice/scpa_core.spice
.include ../spice/network.spice

* supply start-up and buffer bias
VDD vdd 0 pwl(0 0 10n 0 110n {vdd})
IBIAS vdd ibias 10u

* carrier from a 50 ohm differential source, on from 121 us
VCKP ckp_source 0 sin(0 0.4 915e6 121u 0 0)
VCKN ckn_source 0 sin(0 0.4 915e6 121u 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* first test steps at TCK 50 kHz
* P side: reset 1 us, code zero 21 us, segment 1 at 41 us. N side: reset 61 us, code zero 81 us,
* segment 1 at 101 us. Test mode ends at 121 us, and the reset taps close again for transmit.
VTEST test_drive 0 pwl(0 0 10n 0 110n {vdd} 121u {vdd} 121.001u 0)
RTEST test_drive test 1k
VRST rst_drive 0 pwl(0 0 10n 0 110n {vdd} 21u {vdd} 21.001u 0 61u 0 61.001u {vdd} 81u {vdd} 81.001u 0 121u 0 121.001u {vdd})
RRST rst_drive rst 1k
VSELP sel_p_drive 0 pwl(0 0 10n 0 110n {vdd} 61u {vdd} 61.001u 0)
RSELP sel_p_drive sel_p 1k
VSELN sel_n_drive 0 pwl(0 0 61u 0 61.001u {vdd} 121u {vdd} 121.001u 0)
RSELN sel_n_drive sel_n 1k

* code: segment 1 in the test steps, then 1023 from 121 us and 64 from 121.05 us
VSEG seg_drive 0 pwl(0 0 41u 0 41.001u {vdd} 61u {vdd} 61.001u 0 101u 0 101.001u {vdd})
RMSB0 seg_drive msb0 1k
VFULL code_full 0 pwl(0 0 121u 0 121.0002u {vdd} 121.05u {vdd} 121.0502u 0)
RMSB1 code_full msb1 1k
RMSB2 code_full msb2 1k
RMSB3 code_full msb3 1k
RMSB4 code_full msb4 1k
RMSB5 code_full msb5 1k
RMSB6 code_full msb6 1k
RMSB7 code_full msb7 1k
RMSB8 code_full msb8 1k
RMSB9 code_full msb9 1k
RMSB10 code_full msb10 1k
RMSB11 code_full msb11 1k
RMSB12 code_full msb12 1k
RMSB13 code_full msb13 1k
RMSB14 code_full msb14 1k
RLSB0 code_full lsb0 1k
RLSB1 code_full lsb1 1k
RLSB2 code_full lsb2 1k
RLSB3 code_full lsb3 1k
RLSB4 code_full lsb4 1k
RLSB5 code_full lsb5 1k

* core, pins and test load
XDUT vdd 0 ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_core
CPADP top_p 0 0.2p
CPADN top_n 0 0.2p
CTESTOUT testout 0 52p
XNET board_p board_n rfout 0 network
RLOAD rfout 0 50

* board attach: the network is off at sort and on for transmit
VATTACH attach 0 pwl(0 0 121u 0 121.001u 1)
SBOARDP top_p board_p attach 0 board_switch
SBOARDN top_n board_n attach 0 board_switch
.model board_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save v(rfout) v(testout)
.control
set num_threads=1
tran 20n 121.1u
meas tran zero_p find v(testout) at=40.9u
meas tran step_p find v(testout) at=60.9u
meas tran zero_n find v(testout) at=100.9u
meas tran step_n find v(testout) at=120.9u
let test_step_p_mv = (step_p - zero_p)*1e3
let test_step_n_mv = (step_n - zero_n)*1e3
echo "test_step_p_mv = $&test_step_p_mv"
echo "test_step_n_mv = $&test_step_n_mv"
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout)
.endc
.end
