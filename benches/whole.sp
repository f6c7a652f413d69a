SCPA whole circuit with its sequencer, from supply start-up through test steps to transmit
.param vdd=1.8
.include ../spice/scpa_die.spice
.include pins.spice
.include sequencer.spice

* supply start-up and pad ring at the board end of the bond wires, buffer bias on the die
VDD vdd_board 0 pwl(0 0 10n 0 110n {vdd})
VDDIO vddio_board 0 {vddio}
IBIAS vdd ibias 10u

* carrier from a 50 ohm differential source on the die, on from 150 us
VCKP ckp_source vss sin(0 0.4 915e6 150u 0 0)
VCKN ckn_source vss sin(0 0.4 915e6 150u 0 180)
RCKP ckp_source ckin_p 25
RCKN ckn_source ckin_n 25

* tester: reset, sort mode and TCK
* TCK runs at 100 kHz over the phases that the test steps read, phases 0 to 2 (reset, code zero and segment 1
* of the P side) from 5 us and phases 66 to 68 (the same of the N side) from 105 us. It runs at 1 MHz over
* phases 3 to 65 from 35 us, because nothing reads them and the logic bench checks every one. Sort mode ends
* at 137 us, after the first weight of the N side.
VRESET reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
VMODE mode_source 0 pwl(0 0 2u 0 2.01u {vdd} 137u {vdd} 137.01u 0)
VTCKP tck_source tck_fast pulse(0 {vdd} 5u 10n 10n 4.99u 10u 3)
VTCKF tck_fast tck_n pulse(0 {vdd} 35u 10n 10n 0.49u 1u 63)
VTCKN tck_n 0 pulse(0 {vdd} 105u 10n 10n 4.99u 10u 4)

* baseband code: zero in sort mode, 1023 from 150 us and 64 from 150.05 us
VFULL code_full 0 pwl(0 0 150u 0 150.0002u {vdd} 150.05u {vdd} 150.0502u 0)
VSEG1 code_seg1 0 pwl(0 0 150u 0 150.0002u {vdd})

* sequencer in Icarus and its output cells on the die's rails
XSEQ reset_source mode_source tck_source
+ code_seg1 code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full code_full
+ code_full code_full code_full code_full code_full code_full
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n vdd vss sequencer

* die, package, network and test load
* The nodes vdd, vss and vddio are the die's rails, and the board's ground is 0.
XDIE vdd vss vddio ckin_p ckin_n
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
+ test rst sel_p sel_n ibias testout top_p top_n scpa_die
CTESTOUT testout vss 52p
XPINS vdd vss vddio wire_p wire_n vdd_board vddio_board rfout pins

* probe card at sort
* At wafer sort the tester's needles feed the pads, with the probe card's decoupling at their tips, so the
* bond wires of the supplies are bypassed until the die is taken to the board at 137.5 us.
VPROBE probe 0 pwl(0 1 137.5u 1 137.501u 0)
SPROBEVDD vdd_board vdd probe 0 board_switch
SPROBEVSS vss 0 probe 0 board_switch
SPROBEIO vddio_board vddio probe 0 board_switch

* board attach: the top plates' bond wires and the network are off at sort and on for transmit
* The feed turns on when sort mode ends at 137 us. The board is attached 12.5 us before transmit, nearly six
* time constants of the feed and the DC block, so that the top plates start the burst from their DC level
* as they do in use.
VATTACH attach 0 pwl(0 0 137.5u 0 137.501u 1)
SBOARDP top_p wire_p attach 0 board_switch
SBOARDN top_n wire_n attach 0 board_switch
.model board_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save v(rfout) v(testout) v(top_p) v(top_n)
.save v(vss) v(vddio)
.save v(xdie.xpinp.well_p1) v(xdie.xpinp.well_p2) v(xdie.xpinp.well_p3) v(xdie.xpinp.well_n1) v(xdie.xpinp.well_n2) v(xdie.xpinp.well_n3)
.save v(xdie.xpinn.well_p1) v(xdie.xpinn.well_p2) v(xdie.xpinn.well_p3) v(xdie.xpinn.well_n1) v(xdie.xpinn.well_n2) v(xdie.xpinn.well_n3)
.control
set num_threads=1
* A step of up to 0.5 us carries the slow test phases, and the carrier's own edges set the step in transmit.
tran 20n 150.1u 0 0.5u
meas tran zero_p find v(testout) at=24.9u
meas tran step_p find v(testout) at=34.9u
meas tran zero_n find v(testout) at=124.9u
meas tran step_n find v(testout) at=134.9u
let test_step_p_mv = (step_p - zero_p)*1e3
let test_step_n_mv = (step_n - zero_n)*1e3
echo "test_step_p_mv = $&test_step_p_mv"
echo "test_step_n_mv = $&test_step_n_mv"

* top-plate extremes over 22 periods at code 1023
let top_die_p = v(top_p) - v(vss)
let top_die_n = v(top_n) - v(vss)
meas tran top_max_p max top_die_p from=150.025u to=150.04904u
meas tran top_min_p min top_die_p from=150.025u to=150.04904u
meas tran top_max_n max top_die_n from=150.025u to=150.04904u
meas tran top_min_n min top_die_n from=150.025u to=150.04904u
let top_max_v = max(top_max_p, top_max_n)
let top_min_v = min(top_min_p, top_min_n)
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"

* largest forward bias on any diode bank
let bank_vss1_p = v(xdie.xpinp.well_p1) - v(top_p)
let bank_vss2_p = v(xdie.xpinp.well_p2) - v(xdie.xpinp.well_p1)
let bank_vss3_p = v(xdie.xpinp.well_p3) - v(xdie.xpinp.well_p2)
let bank_vss4_p = v(vss) - v(xdie.xpinp.well_p3)
let bank_io1_p = v(top_p) - v(xdie.xpinp.well_n1)
let bank_io2_p = v(xdie.xpinp.well_n1) - v(xdie.xpinp.well_n2)
let bank_io3_p = v(xdie.xpinp.well_n2) - v(xdie.xpinp.well_n3)
let bank_io4_p = v(xdie.xpinp.well_n3) - v(vddio)
meas tran vss1_p max bank_vss1_p from=150.025u to=150.04904u
meas tran vss2_p max bank_vss2_p from=150.025u to=150.04904u
meas tran vss3_p max bank_vss3_p from=150.025u to=150.04904u
meas tran vss4_p max bank_vss4_p from=150.025u to=150.04904u
meas tran io1_p max bank_io1_p from=150.025u to=150.04904u
meas tran io2_p max bank_io2_p from=150.025u to=150.04904u
meas tran io3_p max bank_io3_p from=150.025u to=150.04904u
meas tran io4_p max bank_io4_p from=150.025u to=150.04904u
let forward_vss_p = max(max(vss1_p, vss2_p), max(vss3_p, vss4_p))
let forward_io_p = max(max(io1_p, io2_p), max(io3_p, io4_p))
let bank_vss1_n = v(xdie.xpinn.well_p1) - v(top_n)
let bank_vss2_n = v(xdie.xpinn.well_p2) - v(xdie.xpinn.well_p1)
let bank_vss3_n = v(xdie.xpinn.well_p3) - v(xdie.xpinn.well_p2)
let bank_vss4_n = v(vss) - v(xdie.xpinn.well_p3)
let bank_io1_n = v(top_n) - v(xdie.xpinn.well_n1)
let bank_io2_n = v(xdie.xpinn.well_n1) - v(xdie.xpinn.well_n2)
let bank_io3_n = v(xdie.xpinn.well_n2) - v(xdie.xpinn.well_n3)
let bank_io4_n = v(xdie.xpinn.well_n3) - v(vddio)
meas tran vss1_n max bank_vss1_n from=150.025u to=150.04904u
meas tran vss2_n max bank_vss2_n from=150.025u to=150.04904u
meas tran vss3_n max bank_vss3_n from=150.025u to=150.04904u
meas tran vss4_n max bank_vss4_n from=150.025u to=150.04904u
meas tran io1_n max bank_io1_n from=150.025u to=150.04904u
meas tran io2_n max bank_io2_n from=150.025u to=150.04904u
meas tran io3_n max bank_io3_n from=150.025u to=150.04904u
meas tran io4_n max bank_io4_n from=150.025u to=150.04904u
let forward_vss_n = max(max(vss1_n, vss2_n), max(vss3_n, vss4_n))
let forward_io_n = max(max(io1_n, io2_n), max(io3_n, io4_n))
let protection_forward_v = max(max(forward_vss_p, forward_io_p), max(forward_vss_n, forward_io_n))
echo "protection_forward_v = $&protection_forward_v"
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout)
.endc
.end
