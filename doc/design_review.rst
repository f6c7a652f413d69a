Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand.
Every finding below was shown with a failing case, and the plan was changed. The last column names the
run or test that now covers the case. A row whose run is not built yet names the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.62 V every reading sits at 0.81 V and below the buffer's planned input range, so the gain
       error differs between V0 and V1 and the carry moves by 63 LSB per unit of relative gain error.
     - blocker
     - Reset stays at mid-rail. The buffer's input range reaches VDD/2 - 50 mV to VDD/2 + 150 mV at
       every corner with at least 60 dB of open-loop gain.
     - buffer_ac at every corner, at both ends of the range; linearity and settle at ss_cold and ss_hot
   * - R2
     - SUB was reset through 200 kohm of poly, whose far end floats with SUB in test mode and adds about
       4.5 fF, but drops out at 915 MHz. The test-pin carry differed from the transmit carry by 0.38 LSB.
     - blocker
     - SUB is reset by a minimum switch placed at the array with no resistor (a thick-oxide native
       NMOS, W 0.42 um, L 0.9 um, since T4). Cp counts that switch, and the trim is set for transmit.
     - linearity (test pin); array_dnl and array_rf stand in signoff/pending until the array is drawn
   * - R3
     - With the network attached at sort, its coils return the top plates to ground and LSB 0 shrinks to
       0.1 mV, below the settling band.
     - major
     - The network is off-core and is not attached at sort. Each top plate sees about 1.7 pF.
     - linearity and settle run without the network; whole attaches it only for transmit
   * - R4
     - The whole circuit was run at the typical corner only.
     - major
     - whole runs at every corner, and rows function_typical and function_corners both read it.
     - whole at the five corners
   * - R5
     - At a 10 kHz tester clock the leakage droop between V0 and V1 moved the carry by 0.34 LSB.
     - major
     - TCK is 50 to 100 kHz, linearity runs at 50 kHz, and leakage into a top plate is budgeted.
     - linearity at ss_hot and ff_hot
   * - R6
     - Rerunning 32 test sequences for every configuration and fault overran the CI time.
     - major
     - One sequence is budgeted at 1 CPU-min, linearity runs 6 seeds a corner, and each planted fault
       aims at a short bench.
     - CI wall time recorded in the README, and the CPU time of each testbench in CI time (CPU time by
       testbench), where a linearity run takes 41 CPU-s at tt
   * - R7
     - The worst-corner power left out 1 dB of balun and L-match loss and 0.2 dB of detuning.
     - minor
     - The load was lowered to 140 ohm differential with an 11.4 fF unit, and the coils carry the loss
       of Q 15. Once the 0.2 pF of each TOP pin was counted, it was lowered again to 100 ohm.
     - tx at every corner, with the network's losses in the deck
   * - S1
     - Leakage of the pad protection on TOP_P and TOP_N was not in the sort budget. Each pA droops
       1.7 pF by 12 uV in a 20 us phase, and the carry keeps five such droops, so 13 pA used the whole
       DNL limit.
     - major
     - Each side of the sequence ends with a null step (no enable raised), whose V1 - V0 is subtracted
       from every weight. The datasheet allows 100 pA of pad leakage on each top-plate pin.
     - linearity and settle with 100 pA drawn from each top plate; the sequencer's null step stands in
       signoff/pending until the logic exists
   * - T1
     - TOP_P and TOP_N carried no protection. At ff_cold the top plate swung from -2.6 to +2.6 V around
       0 V, and the kit's analog pad on that pin would conduct from about -0.4 V at 125 C and take
       0.37 pF, about 1.7 dB of output power.
     - major
     - Each pin has three diode banks in series to VSS and three to vddio (0.145 pF). The network blocks
       DC and feeds each top plate from VDD through 50 kohm, which holds it near 0.91 VDD, in the middle
       of the window. The load at the top plates is 72 ohm differential. See doc/pin_protection.md.
     - tx, whole and array_rf carry the protection on vddio at every corner; rows protection_off_hot,
       protection_off_typical and protection_off_cold hold every bank below 1 uA over the whole burst;
       linearity and settle draw its leakage at sort
   * - T2
     - whole printed the test steps of both sides, but no row read them, so a select switch that passed
       nothing still met both rows on the whole circuit.
     - minor
     - Rows test_step_p and test_step_n hold both steps between 60 and 95 mV. The band was set from a
       run with the protection, which gave 78.5 mV at tt.
     - whole at the five corners
   * - T3
     - Output phasors at static codes showed the sub-array leading a segment by 10.4 deg at tt and
       15.8 deg at ss_hot, so the transmit DNL at the carries was +0.48 and +0.43 LSB at tt and +1.04
       and +1.33 LSB at ss_hot, while the test pin read at most 0.19 LSB.
     - major
     - Bench array_rf reads the carries from output phasors in transmit. The LSB slices are timed with
       the whole sub-array toggling, which holds the phase step within 1 deg at every corner. On the
       drawn array, neighbouring segment wires couple 53 fF, so each segment's load depends on its
       neighbours. VSS lines between them cut the carry to 0.39 LSB at tt and 0.67 LSB at ss_cold, but
       cost 8 mW of driver power and broke the DC power and efficiency rows, so they were taken out.
       The carry stays at 0.75 LSB at tt and 1.54 LSB at ss_cold after three recorded attempts.
     - array_rf at the five corners, row array_rf_carry (in signoff/pending with its best figure) and
       stretch row array_rf_phase
   * - T4
     - RST stays high in transmit, so the SUB switches were on while SUB swung from 0.02 to 2.45 V at
       ff_cold. The 1.8 V PMOS held 2.45 V across its oxide and its drain junction was forward biased by
       0.47 V. The select taps swung from -0.49 to +0.51 V into the open select switches.
     - major
     - Each SUB switch is a thick-oxide native NMOS, whose load on SUB differs by 0.8 to 1.0 fF between
       the modes. Each select tap has 0.1 pF of MIM to VSS. The VCM divider is 20 kohm a side, so that
       VCM settles within the first cycles of a burst. See doc/failures/sub-switch-stress.md.
     - tx at every corner over the whole burst, rows sub_node_low, sub_node_high and tap_excursion
   * - U1
     - The locked corners paired vddio with VDD (3.0 V with 1.62 V, 3.6 V with 1.98 V), but the two are
       independent supplies. A tx run at ff, 1.98 V, 125 C with vddio at 3.0 V took TOP_P to 4.256 V and
       forward biased every bank of the vddio stack by 0.419 V against the 0.29 V of protection_off_hot.
       The three-bank window at 125 C, -0.88 V to vddio + 1.07 V, was 4.95 V wide, and the top plates
       swing 4.78 to 4.92 V peak to peak at ff_hot, so no DC level fitted.
     - major
     - Both fast corners take vddio at 3.0 V. Each pin has four banks each way (0.112 pF at 0.9 V,
       clamp at 1 A raised from 10.7 to 14.3 V), which widens the window at 125 C to -1.16 V to
       vddio + 1.16 V on the row's 0.29 V a bank. top_feed feeds each top plate through 200 kohm,
       the tap's own device, which holds it at 0.756 VDD in the middle of that window. tx holds code
       1023 for 100 ns and takes the extremes at the burst's start and at steady state, the top plates'
       from the operating point and the swing about the mean. See doc/pin_protection.md.
     - tx at every corner with vddio at 3.0 V on both fast corners, rows protection_off_hot,
       protection_off_typical, protection_off_cold, sub_node_low and sub_node_high; pin_window for the
       window
   * - U2
     - The array was extracted for capacitance alone, so no bench saw the resistance of its bottom-plate
       wiring: 33 to 47 ohm for a segment against its 88 ohm switch, and up to 99 ohm for LSB 0. With
       75 ohm lumped with each segment and 55 ohm with each LSB bit, tx at ss_hot fell from 7.84 to
       7.51 dBm and from 25.7 to 24.1 % system efficiency, and the resistance differed from segment to
       segment where the test pin sees nothing.
     - major
     - The bottom-plate buses are fed near their middle by met1 risers, and their widths balance the
       segments: 10.3 to 11.6 ohm a segment at tt, within 1.3 ohm of each other. layout/wiring.py
       computes each bit's resistance from the drawing into spice/array_wiring.spice, which scpa_core
       places between the slices and the array, and the model carries it in series with each switch.
       See doc/layout.md.
     - every transmit and sort bench through scpa_core, array_dnl on the rerouted array, and the model
       bench, which prints each bit's switch and wiring resistance
   * - U3
     - The core had no decoupling and every bench tied VDD and VSS to ideal sources at the core. At ff_hot
       and code 1023 the supply current holds 17.2 mA at 1.83 GHz with peaks of 92 mA, so one bond wire
       of 1 nH would put about 0.2 V of ripple on VDD.
     - major
     - The decap leaf places 200 pF of MOS capacitance behind 0.8 ohm with 50 pF of MIM across VDD and
       VSS. The package gives every pin in use a pad and a bond wire of 1 nH and 0.1 ohm, four each on
       VDD and VSS, and the network sits on the board behind the TOP wires. The transmit testbenches
       share one include of the pins, package and network.
     - tx, array_rf and the model bench's transistor run at every corner, and whole in transmit; tx prints
       the bounce of VDD and VSS at the core under row supply_bounce (in signoff/pending, 232.9 mV at
       ff_cold against 200 mV); supply_ac for the resonance
   * - U4
     - The top-plate feed stayed on at sort, so segment steps read 0.6 uV and the DNL 137 LSB.
     - blocker
     - A thick-oxide PMOS on TEST opens the feed at sort.
     - sort on the die netlist, row sort_carry_dnl
   * - U5
     - Documents held protection margin with fixed board capacitors, 0.756 VDD at every corner, bursts
       right after power-up, and bounce taken with the array's substrate on board ground.
     - minor
     - Statements narrowed to the project's runs.
     - scratch tx runs, datasheet
