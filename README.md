# Split-array SCPA for 915 MHz on SKY130

This is a differential 10-bit split-array switched-capacitor power amplifier (SCPA) on SkyWater SKY130, built for the transmit output of an industrial sensor-node chip. It delivers about 10 dBm at 915 MHz into 50 ohm from one 1.8 V supply (1.62 to 1.98 V, -40 to 125 C), through bond wires and then DC blocks, a lumped balun and an L-match on the board, and its top-plate pins carry their own diode protection on the pad ring's supply. The core carries its own supply decoupling against the inductance of its bond wires. Four MSBs drive 15 unary segments of 8 unit capacitors, and six LSBs drive a binary sub-array that joins the top plate through a 9-unit bridge capacitor. A DC test mode lets a wafer-sort tester read every capacitor weight at an analog test pin, and the test sequencer scpa_ctrl steps through the weights on the tester's clock and passes the baseband code through in transmit.

## Block diagram

```
                          baseband code, TCK, test_mode, reset_n
                                       |
                                       v
                                   scpa_ctrl --> step_side, step_weight, step_phase, done
                          MSB, LSB (EN) |  |  TEST, RST, SEL_P, SEL_N (to rx, testsw, testbuf and top_feed)
                                        v  v
 CKIN_P/N --> rx --CKP/CKN--> 2 x 21 slices --BP--> cap_array --TOP_P/N--+--> bond wire, network (board) --> RFOUT, 50 ohm
                                                       |  SUB_P/N         +--> top_pin (to VSS and VDDIO)
                                                       |                  +--> top_feed (200 kohm from VDD, open while TEST is high)
                                                     testsw --BUFIN--> testbuf --> TESTOUT (50 pF)
                                       VCM (mid-rail)        IBIAS (10 uA) --^
```

TEST holds both carrier clocks high, enables testbuf and opens top_feed. RST, SEL_P and SEL_N drive the reset and select taps of testsw.

| Block | Source | Content |
| --- | --- | --- |
| rx | xschem/rx.sch | two AC-coupled self-biased inverters, cross-coupled pair, TEST gate, clock buffers |
| slice_msb, slice_lsb0 to slice_lsb5 | xschem/slice_*.sch | NAND of CK and EN, tapered chain, inverter switch; the LSB slices are timed with the whole sub-array toggling |
| cap_array | layout/cap_array.tcl, spice/cap_array.spice | both halves of unit MIM capacitors, bridges and trim, common-centroid with a dummy ring, drawn in Magic |
| testsw | xschem/testsw.sch | reset and select taps through 200 kohm poly, thick-oxide SUB reset switches, mid-rail divider |
| top_feed | spice/top_feed.spice | DC feed of each top plate, 200 kohm of poly from VDD behind a thick-oxide PMOS that TEST opens at sort |
| testbuf | xschem/testbuf.sch | two-stage Miller op-amp in unity gain, NMOS low-VT input pair |
| decap | xschem/decap.sch | supply decoupling across VDD and VSS: 200 pF of MOS behind 0.8 ohm and 50 pF of MIM stacked over it |
| array_wiring | spice/array_wiring.spice | resistance of each bottom-plate net of the array, computed from the drawing by layout/wiring.py (generated) |
| scpa_core | spice/scpa_core.spice | the core above the leaves |
| top_pin | spice/top_pin.spice | protection of TOP_P and TOP_N, four diode banks in series to VSS and to VDDIO |
| pad_ring_decap | spice/pad_ring_decap.spice | 100 pF of MIM behind 3.3 ohm from VDDIO to VSS in the pad ring |
| scpa_die | spice/scpa_die.spice | every analog block on the die with its pads: scpa_core, top_feed, top_pin and pad_ring_decap |
| network | spice/network.spice | DC blocks, series coils, lattice balun and L-match, coils of Q 15 (board) |
| package | spice/package.spice | bond wires of 1 nH and 0.1 ohm and the die attach |
| scpa_ctrl | rtl/scpa_ctrl.sv | test sequencer in SystemVerilog on sky130_fd_sc_hd, through the stock OpenROAD flow |
| scpa_model | model/scpa_model.sv | real-number model of envelope amplitude, output power and phase against the code (Icarus) |

## Results

Every figure below comes from .ci/run on a clean clone of commit 42de59f, which ran `make test`, and with it `signoff run signoff/scpa.toml` and `signoff run signoff/cap_array.toml`, and ended in SIGNOFF PASS for signoff/cap_array.toml and SIGNOFF OPEN for signoff/scpa.toml. The commits after it change docs and plots, and gather the sequencer of whole and sort into one include (commit 61ebca8, whose clean run gave every figure the same). In signoff/scpa.toml the capacitor array is simulated from its extracted layout, with the resistance of its bottom-plate wiring computed from the drawing by layout/wiring.py and not extracted, and every other block from its schematic netlist. Every testbench of the core instantiates the die netlist (spice/scpa_die.spice), which carries the pads, the pin protection, the DC feed of the top plates and the decoupling, and the transmit testbenches add the package. The rows envelope_inl and model_agreement come from the real-number model, with its parameters measured on the same netlists at each corner. The row array_dnl comes from signoff/cap_array.toml, on the extracted array alone. The worst value over the five corners is given, and over six fixed-seed mismatch samples a corner where the row has them. doc/datasheet.md gives each corner.

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| Peak output power into 50 ohm | at least 7 dBm | 8.0092 dBm | ss_hot | met |
| System efficiency at peak code | at least 20 % | 24.564 % | ff_hot | met |
| DC power at peak code (typical) | at most 40 mW | 33.906 mW | tt | met |
| Major-carry DNL at the test pin, no trim | at most 0.5 LSB | 0.394 LSB | ff_hot sample 1 | met |
| Test-pin settling 10 us after a step, 50 pF | at most 50 uV | 1.18 uV | ff_hot | met |
| Test buffer phase margin | at least 55 deg | 71.857 deg | ff_hot | met |
| Envelope INL on the model | at most 2 LSB | 4.539 LSB | ss_hot sample 6 | missed |
| Model against transistors, output power | at most 0.3 dB | 0.2438 dB | ss_hot | met |
| Second harmonic (stretch) | at most -40 dBc | -39.113 dBc | ss_hot | missed |
| Efficiency at 6 dB back-off (stretch) | at least 15 % | 12.329 % | ss_hot | missed |
| Whole circuit at tt, power step 1023 to 64 against 24.07 dB | at most 0.5 dB | 0.0813 dB | tt | met |
| Whole circuit at every corner, the same step | at most 0.5 dB | 0.1927 dB | ss_hot | met |
| Receiver start-up to 45 to 55 % duty | at most 1000 ns | 94.434 ns | ss_cold | met |
| Sequencer bench | at most 0 | 0 | logic | met |
| Sequencer reset test | at most 0 | 0 | logic | met |
| Sequencer routing | at most 0 | 0 | flow | met |
| Sequencer setup slack | at least 0 ns | 9.379 ns | flow, slow and fast | met |
| Sequencer hold slack | at least 0 ns | 0.3313 ns | flow, slow and fast | met |
| Leakage rise on the P null step (project) | at least 500, at most 5000 uV | 800.76 uV | ss_cold sample 3 | met |
| Leakage rise on the N null step (project) | at least 500, at most 5000 uV | 803.51 uV | ss_cold sample 3 | met |
| Major-carry DNL read by the sequencer on the die at TCK 100 kHz, no mismatch (project) | at most 0.5 LSB | 0.2764 LSB | ff_hot | met |
| Lowest SUB voltage in a burst (project) | at least -0.3 V | 0.44526 V | ff_hot | met |
| Highest SUB voltage in a burst (project) | at most 5 V | 2.8827 V | ff_cold | met |
| Test taps beyond a rail (project) | at most 0.1 V | 0 V | tt | met |
| Transmit carry DNL (project) | at most 0.5 LSB | 0.8549 LSB | ss_hot | missed |
| Phase step at the major carry (project, stretch) | at least -2, at most 2 deg | -1.393 deg | ss_hot | met |
| Test step of the P side, whole circuit (project) | at least 60, at most 95 mV | 84.201 mV | ff_hot | met |
| Test step of the N side, whole circuit (project) | at least 60, at most 95 mV | 84.617 mV | ff_hot | met |
| Protection bias at 125 C, burst and steady state (project) | at most 0.29 V | 0.25207 V | ff_hot | met |
| Protection bias at 25 C (project) | at most 0.46 V | 0.22739 V | tt | met |
| Protection bias at -40 C (project) | at most 0.56 V | 0.26885 V | ff_cold | met |
| Supply bounce of VDD or VSS at the core (project) | at most 200 mV | 232.9 mV | ff_cold | missed |
| Major-carry DNL of the drawn array, read at its top plates (signoff/cap_array.toml) | at most 0.5 LSB | 0.3781 LSB | ff_cold sample 6 | met |

Every extreme corner takes the pad ring's supply at 3.0 V, its lowest value, because VDD and VDDIO are independent and that pairing leaves the protection of TOP_P and TOP_N the least room. The protection has four diode banks each way, and the top plates sit at 0.765 VDD (ff_hot) to 0.835 VDD (ss_cold), above the 0.756 VDD of the resistors' ratio, because the reset taps' transmission gates are only weakly on near mid-rail (doc/pin_protection.md). The protection rows are met with the network's capacitors built from the kit's MIM device at the die's corner; with fixed board parts the margin at ff_hot falls from 38 to 4 mV (datasheet, Swing at the pins). At tt each of the 30 segments sees 10.3 to 11.6 ohm of bottom-plate wiring, about 12 % of its 88 ohm switch and within 1.3 ohm of the others, and each LSB bit 6 % of its own switch or less (model bench at tt).

`signoff run signoff/scpa.toml` catches both of its planted faults and ends in SIGNOFF OPEN, because three binding rows and one row of the project's own miss and stay open in signoff/pending:

- envelope_inl: the model's envelope with the run's weights, switches and bottom-plate wiring misses 2 LSB at ss_hot (4.54 LSB), ss_cold (3.65) and ff_hot (3.12), and meets it at tt (1.54) and ff_cold (1.03). The balance of the pull-up and the pull-down moves with temperature, and the wiring resistance in series with every switch adds to the bow (doc/failures/model-envelope-inl.md).
- array_rf_carry: the transmit carry misses 0.5 LSB at ss_hot (0.85 LSB) and ss_cold (0.79), and meets it at tt, ff_cold and ff_hot (doc/failures/array-bottom-plate-shields.md).
- supply_bounce: VDD and VSS at the core move together against the board's ground by up to 233 mV peak to peak at ff_cold at the start of a burst, while the core's own supply stays within 61 mV. The testbenches put the extracted array's substrate on the board's ground instead of the die's VSS, which overstates the bounce (datasheet, Package and supply), and the row stays open until a run of the project's own with the substrate on VSS settles it.

signoff/pending also lists the two stretch rows that miss and the model's DC power, which is not written yet. CI prints signoff/pending after the runs.

`signoff run signoff/cap_array.toml` checks the drawn array's DRC (KLayout and Magic), LVS and extraction, holds the row array_dnl (6 samples at tt, ss_hot and ff_cold), catches its three planted faults and ends in SIGNOFF PASS. The crossed corners (slow transistors with low passives, fast transistors at low supply, and the skewed corners) are in doc/crossed_corners.md, from runs before the package, the decoupling, the bottom-plate wiring and the fourth protection bank were added.

## Getting started

The project needs ngspice, xschem, Magic, netgen and KLayout, Icarus Verilog, Verilator, Yosys and the OpenROAD flow under $FLOW_HOME, the sky130A PDK under $PDK_ROOT, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the run ends in SIGNOFF OPEN.

Set up and run the transmit bench at the typical corner:

    python3 -m pip install pytest numpy && make tx

Run the tests (the measurement scripts' own tests, then `signoff run` on every configuration in signoff/):

    make test

`make test` took 14 min 41 s of wall time and 103.3 CPU-minutes (102.3 user and 1.0 system) on 8 cores for .ci/run on a clean clone of commit 42de59f with an empty HOME, measured with `/usr/bin/time -v`. On the same machine and day, the tree before the die netlist (commit 4b22b5a) took 13 min 5 s and 87.0 CPU-minutes, 1.19 times the CPU time and 1.12 times the wall time. A later clean run of commit 61ebca8, whose simulations are the same and gave every figure the same, took 12 min 27 s and 86.8 CPU-minutes (86.0 user and 0.9 system), 1.00 and 0.95 times those of commit 4b22b5a, so the cost of the die netlist and the sort testbench lies within the scatter between runs. A clean run of commit 9e85414, which changes documents only, took 15 min 33 s and 108.3 CPU-minutes (107.4 user and 0.9 system) on the same machine later that day, and doc/rows.py writes the same Results by corner from it. The CPU time of the same run varies by a fifth from day to day, so compare commits only side by side. doc/ci_time.md gives the time of each testbench. While you design, `signoff sim signoff/scpa.toml BENCH --corner tt` runs one bench at one corner, and `signoff sim signoff/scpa.toml slice_delay --corner tt` prints the delay match of the slices. `make layout` draws the array into build/gds, `make trim` sizes its bridge trim again from a fresh extraction, `make wiring` computes the bottom-plate wiring resistance again from the drawing into spice/array_wiring.spice, and `make crossed` runs the crossed corners. `make model-curves` runs the model bench at the five corners and redraws doc/model_curves.md and its plots (needs matplotlib), `make model-typical` writes model/scpa_typical.txt from its tt run, and `make model-inl-check` extracts the array of the working copy and checks the model's envelope INL on it against 2 LSB. `make plots` redraws the datasheet plots from the last run and needs matplotlib.

## Benches

| Bench | Deck | Figures |
| --- | --- | --- |
| tx | benches/tx.sp | a burst from code zero: output power, efficiency, DC power and second harmonic at code 1023, efficiency at code 512, extremes of the top plates, SUB, the taps, the feed switches and the protection at the burst's start and at steady state, bounce of VDD and VSS at the core |
| whole | benches/whole.sp | supply start-up, the sequencer in Icarus through d_cosim up to the first test step of the N side on the probe card, with TCK at 100 kHz around the first step of each side and 1 MHz between, then transmit at codes 1023 and 64 on the package and the board |
| linearity | benches/linearity.sp | 42 weights and a null step on each side at TCK 50 kHz, major-carry DNL, envelope INL of the model with those weights |
| sort | benches/sort.sp | the same sequence run by the sequencer in Icarus through d_cosim at TCK 100 kHz, weights and major-carry DNL |
| settle | benches/settle.sp | test-pin settling after the reset release, segment 1 and LSB 0 |
| buffer_ac | benches/buffer_ac.sp | loop gain and phase margin of the test buffer at both ends of its input range |
| rx_startup | benches/rx_startup.sp | supply ramp to a clean clock at the slices, receiver and idle slices alone |
| array_rf | benches/array_rf.sp | output phasors at codes 63 to 1023 in transmit, carry DNL and phase step at the carries |
| array_dnl | benches/array_dnl.sp | weights of the drawn array read statically at its top plates (signoff/cap_array.toml) |
| slice_delay | benches/slice_delay.sp | delay from CK to BP of every slice, alone and with the whole sub-array toggling (design bench, no row) |
| pin_window | benches/pin_window.sp | window, capacitance, leakage and ESD clamp of the top-plate protection alone, one bank and the whole pin (design bench, no row) |
| supply_ac | benches/supply_ac.sp | impedance of VDD and VDDIO at the die through the package, decoupling alone: resonance, Q and the impedance at 1.83 and 3.66 GHz (design bench, no row) |
| testpin_noise | benches/testpin_noise.sp | noise at TESTOUT at sort from .noise, integrated over the tester's band, and the kT/C that RST freezes on the top plate (design bench, no row) |
| logic | benches/logic/run_logic.sh | the test sequencer's testbench around the test-pin model and its reset test, RTL and gates in Icarus |
| flow | flow/run_flow.sh | the test sequencer through the stock OpenROAD flow on sky130hd, routing violations and slack at the slow and fast corners |
| model | benches/model/model.py | model parameters from the blocks, the model over all codes, and the transistors at codes 1023, 512, 256, 128 and 64: output power and phase of both, worst power error |

Every testbench of the core instantiates the die as built (spice/scpa_die.spice), with only the probe card, the tester, the package and the board around it. whole and sort run the sequencer itself with its output cells from one include (benches/sequencer.spice), and the other testbenches hold its outputs at logic levels through 1 kohm. The testbenches tx, whole, array_rf and the transistor run of the model bench take the package, the network and the load from one include (benches/pins.spice), and supply VDD and VDDIO at the board end of the bond wires. At sort the probe card feeds the pads directly and the top plates float. The scripts in benches/post turn the waveforms that the decks write into figures. Their tests are in tests/.

The model bench is a command. It measures the capacitance matrix of the extracted array with an AC run at 915 MHz, the switches and output capacitance of each slice, the loads of testsw, top_pin and top_feed at their bias, and the network's MIMs, all at the corner, and reads the coils from spice/network.spice. It writes the model's parameters and its curve over all 1024 codes (model_parameters.txt, model_curve.csv) to its run folder.

To run the model alone on a parameter file, at every code or at the codes listed one a line in a file:

    iverilog -g2012 -o build/model.vvp model/scpa_model.sv model/scpa_model_tb.sv
    vvp -N build/model.vvp +parameters=model/scpa_typical.txt +codes=all +table=build/model_curve.csv

A parameter file holds one `name half index value` a line (half p, n or - for both), and any parameter that it leaves out keeps the typical value in model/scpa_model.sv. With `weight_segment` and `weight_bit` lines (test-pin weights in volts) the model derives the capacitances of the segments and bits from the weights, and `+weights=FILE` writes the test-pin weights that the parameters give. The table holds these columns:

| Column | Unit | Content |
| --- | --- | --- |
| code | | 0 to 1023 |
| amplitude | V | peak amplitude of the carrier at RFOUT |
| power_dbm | dBm | output power into the load (-inf at code 0) |
| phase_deg | deg | phase of the carrier at RFOUT against the fundamental of a P bottom plate |

## Documents

- doc/datasheet.md: pins, operating conditions, transmit, the sort procedure with its timing and noise, and every row by corner.
- doc/design_review.rst: the findings of the design review and what covers each.
- doc/layout.md: placement, routing, bridge trim and extracted figures of the array.
- doc/pin_protection.md: the protection of the top-plate pins, its window, capacitance and leakage.
- doc/crossed_corners.md: the blocks at the crossed corners.
- doc/sequencer.md: how the test sequencer is built, constrained and verified.
- doc/ci_time.md: the CPU time of CI by testbench, and the solver settings that keep it down.
- doc/model_curves.md: the model against the transistors at each corner, with AM-AM, AM-PM and INL plots.
- doc/failures/: one note for each design failure, with its cause and fix.
