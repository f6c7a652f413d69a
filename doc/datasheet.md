# Split-array SCPA datasheet

The SCPA is a differential 10-bit switched-capacitor power amplifier for 915 MHz on SKY130. You set the output amplitude with a 10-bit code. Four MSBs drive 15 unary segments of 8 unit capacitors, and six LSBs drive a binary sub-array of 63 units that joins the top plate through a bridge of 9 units. Every cell whose enable is high toggles its bottom plate with the carrier, so the envelope at the top plates follows the code. A network of series coils, a lattice balun and an L-match on the board turns the differential top-plate signal into a single-ended output into 50 ohm. For wafer sort, a DC test mode and the test sequencer scpa_ctrl let the tester read every capacitor weight at an analog test pin.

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

TEST holds both carrier clocks high, enables testbuf and opens top_feed. RST and SEL_P, SEL_N drive the reset and select taps of testsw. The core (scpa_core) contains everything above except scpa_ctrl, the network and the pin protection, and it also contains the supply decoupling (decap) across VDD and VSS. The die netlist (scpa_die) adds the DC feed of the top plates (top_feed), the pads, the pin protection and the pad ring's decoupling. Every testbench of the core instantiates it, with only the sequencer, the probe card, the tester, the package and the board around it.

Unless a table or paragraph names another run, the figures on this page come from the CI run of commit 42de59f, in which .ci/run ran `signoff run signoff/scpa.toml` and `signoff run signoff/cap_array.toml` on a clean clone. In signoff/scpa.toml the capacitor array is simulated from its extracted layout, with the resistance of its bottom-plate wiring computed from the drawing and not extracted, and every other block from its schematic netlist. The transmit testbenches carry the package, the decoupling and the protection of TOP_P and TOP_N. Figures that name an earlier run were taken before the package, the decoupling, the bottom-plate wiring and the fourth protection bank were added, and Results by corner gives every row of the run of commit 42de59f. Figures marked as from the model come from the real-number model, whose parameters the model bench measures on those same netlists at each corner. The corners are tt (1.80 V, 25 C, VDDIO 3.3 V), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C), the last four with VDDIO at 3.0 V. The slow corners carry high resistance and capacitance, the fast ones low.

## Pins

### Core

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | core supply |
| VDDIO | supply | pad ring supply, feeds the protection of TOP_P and TOP_N |
| CKIN_P, CKIN_N | in | carrier at 915 MHz, AC-coupled inside the receiver |
| MSB0 to MSB14 | in | thermometer code of the 15 segments |
| LSB0 to LSB5 | in | binary code of the sub-array |
| TEST | in | sort mode, holds the carrier clocks high, enables the test buffer and opens the DC feed of the top plates |
| RST | in | resets the top plates (through 200 kohm) and the sub-array nodes to VCM, high in transmit |
| SEL_P, SEL_N | in | connect the test buffer to the P or the N top plate, both low in transmit |
| IBIAS | in | bias current of the test buffer, into the pin |
| TESTOUT | out | analog test pin |
| TOP_P, TOP_N | inout | top plates, to the network on the board through one bond wire each |

### Test sequencer

Connect the outputs msb, lsb, test, rst, sel_p and sel_n of scpa_ctrl to the core pins of the same names. In transmit the sequencer passes the baseband code through without a register.

| Pin | Direction | Function |
| --- | --- | --- |
| tck | in | tester clock, one phase for each rising edge |
| reset_n | in | chip reset, asynchronous, active low |
| test_mode | in | sort mode, from the tester |
| msb_code[14:0] | in | thermometer code from the baseband |
| lsb_code[5:0] | in | binary code from the baseband |
| msb[14:0], lsb[5:0] | out | to MSB0 to MSB14 and LSB0 to LSB5 |
| test, rst, sel_p, sel_n | out | to TEST, RST, SEL_P and SEL_N |
| step_side | out | side of the current phase, 0 for P and 1 for N |
| step_weight[4:0] | out | weight of the current phase |
| step_phase[1:0] | out | 0 reset, 1 code zero, 2 weight |
| done | out | high once both sides have run |

## Operating conditions

| Condition | Min | Typical | Max | Unit |
| --- | --- | --- | --- | --- |
| VDD | 1.62 | 1.80 | 1.98 | V |
| VDDIO | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | | 125 | C |
| Carrier on each of CKIN_P and CKIN_N, from a 50 ohm differential source | | 0.4 | | V peak |
| IBIAS while TEST is high | | 10 | | uA |
| TCK | 50 | | 100 | kHz |
| Load on TESTOUT, pad included | | 52 | | pF |
| DC level of TOP_P and TOP_N in transmit | 0 | | VDD | V |
| Leakage into TOP_P or TOP_N besides the protection | | | 100 | pA |
| TOP_P, TOP_N without conduction in the protection, 125 C | -1.16 | | VDDIO + 1.16 | V |
| TOP_P, TOP_N without conduction in the protection, 25 C | -1.83 | | above VDDIO + 2 | V |

Each of TOP_P and TOP_N is protected by four diode banks in series to VSS and four to VDDIO, which adds 0.112 pF at 0.9 V. No junction of the core touches a top plate, so the pin may swing by up to four diode drops beyond either rail before the protection conducts. A bank counts as conducting once it passes 1 uA, which it does at 0.29 V at 125 C. VDD and VDDIO are independent, so the window must hold at every pairing of the two, and it is narrowest with VDDIO at 3.0 V and VDD at 1.98 V. The transmit testbenches keep the top plates inside this window at every corner with the network's capacitors on the die's MIM corner; with fixed board parts the margin at ff_hot falls to 4 mV (Swing at the pins). doc/pin_protection.md gives the window at each temperature and the ESD trade-off of the fourth bank.

The top plates swing beyond both rails, so you must give them a DC level that leaves room on both sides. The network must hold that level between 0 and VDD, because the test taps and the select switches sit on the top plates. top_feed, on the die at each pad, feeds each top plate from VDD through 200 kohm of the same poly as the reset taps, behind the network's 20 pF DC block. A thick-oxide PMOS at the VDD end of each feed resistor is on while TEST is low and opens the feed at sort. The two resistors alone would set the top plates at 0.756 VDD over the resistor corners and temperature. The transmission gate of each reset tap sits in series with its 200 kohm and is only weakly on near mid-rail, so the feed from VDD raises the level above that ratio, most at the slow, cold corner: 0.780 VDD at tt, 0.765 VDD (1.51 V) at ff_hot, the middle of the protection's window at 125 C and VDDIO 3.0 V, and 0.835 VDD at ss_cold (operating point of the tx testbench, CI run of commit 61ebca8, extracted array, other blocks schematic). By the resistor values alone, the reset taps would pull VCM up to 0.512 VDD in transmit. The level settles with a time constant of about 2.2 us, and a burst's first edges lift it by up to 0.1 V, which then decays.

The test buffer draws about 145 uA while TEST is high (schematic). While TEST is low it is off, draws nothing from VDD and sinks the IBIAS current to VSS.

## Transmit

### Code and carrier

Hold TEST low, RST high and SEL_P and SEL_N low. The sequencer does this while test_mode is low. The code is c = 64 m + l, where m is the number of segments on (MSB0 to MSB(m-1) high) and l is the binary code on LSB0 to LSB5. Both halves take the same code, the N half on the opposite carrier phase. Drive the carrier differentially, 0.4 V peak on each pin from a 50 ohm differential source. The receiver is self-biased and reaches a clean clock at the slices within 94 ns of the supply ramp at every corner.

Start every burst from code zero with the carrier running. After power-up, wait at least 11 us, five of the 2.2 us time constants with which the top plates' DC level settles (Operating conditions), before the first burst. An earlier burst swings the top plates about a level still near ground and drives the protection to VSS into conduction: at tt, with VDD and VDDIO ramped in 10 ns and code 1023 from 30 ns, the top plates' mean from 100 to 145 ns is 0.12 to 0.14 V, they reach -2.37 V, and a bank to VSS takes 0.59 V of forward bias against the 0.46 V at which it passes 1 uA (scratch copy of the tx testbench on the circuits of commit beef071, extracted array, other blocks schematic). The figures below are taken from such a burst in the tx testbench, which steps to code 1023 at 5 ns and to code 512 at 105 ns, with the package, the decoupling and the bottom-plate wiring in. The DC power counts the receiver, the driver slices, the switches and the DC feed of the top plates, all from VDD at the board end of its bond wires. The specification holds DC power at peak code to 40 mW at the typical corner only.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Output power at code 1023 | 10.03 | 8.01 | 8.22 | 10.55 | 10.39 | dBm |
| System efficiency at code 1023 | 29.7 | 26.2 | 29.2 | 27.5 | 24.6 | % |
| DC power at code 1023 | 33.9 | 24.1 | 22.8 | 41.3 | 44.5 | mW |
| Second harmonic at code 1023 | -52.7 | -39.1 | -45.0 | -46.4 | -45.8 | dBc |
| Output power at code 512 | 4.01 | 1.97 | 2.22 | 4.54 | 4.35 | dBm |
| System efficiency at code 512 | 15.39 | 12.33 | 13.85 | 14.60 | 12.73 | % |
| Power step from code 1023 to 64, error against 24.07 dB (whole circuit) | 0.081 | 0.193 | 0.103 | 0.027 | 0.093 | dB |
| Receiver and clock distribution, slices idle | 0.98 | 0.80 | 0.72 | 1.23 | 1.98 | mW |
| Supply ramp to a clean carrier clock at the slices | 72 | 78 | 94 | 66 | 52 | ns |

The table comes from the tx, whole and rx_startup testbenches of the CI run of commit 42de59f (extracted array with the bottom-plate wiring computed from the drawing, other blocks schematic). The power step comes from the whole-circuit testbench, which runs the sequencer in Icarus through d_cosim on the probe card, with TCK at 100 kHz around the two test steps that it reads, and then transmits on the package. Note that the DC power at code 1023 passes 40 mW at the fast corners, where the specification sets no limit.

The final inverter of every slice has its pull-up equal to its pull-down at tt, and the stage before it is sized so that BP rises and falls together (doc/failures/slice-edge-balance.md). The second harmonic still misses its stretch limit of -40 dBc at ss_hot, where the pull-down is the weaker switch (see Envelope against code below). `signoff run` skips the design bench slice_delay, because no row uses it. Run `signoff sim signoff/scpa.toml slice_delay --corner tt` for the delays, edges and power of the slices.

![Output at code 1023, then 512, at tt (CI run of commit 42de59f, extracted array, other blocks schematic)](plots/transmit.png)

The plot shows RFOUT in the tx testbench at tt, drawn by `make plots` from the CI run of commit 42de59f.

The model gives output power and phase at every code, but no DC power, so the system efficiency against code comes from the transistors of the model bench at its five codes. The power and phase curves below come from the model, drawn by `make model-curves`, and doc/model_curves.md names the run that made them and gives the model's figures at each corner. The model's output power follows the transistors within 0.24 dB at codes 1023, 512, 256, 128 and 64 at every corner (row model_agreement, CI run of commit 42de59f). Its phase does not. From code 1023 to 64 the transistors' output phase falls by 6.4 deg at tt and by 13.1 deg at ss_cold, while the model's moves by less than 1.2 deg at any corner (model bench of the same run). doc/failures/model-am-pm.md gives the likely cause. Take the AM-PM plot as the model's and not the chip's.

![Output power against code, model with the transistors at five codes](plots/model_am_am.png)

![System efficiency against code, transistors at five codes](plots/model_efficiency.png)

![Output phase against code, model with the transistors at five codes](plots/model_am_pm.png)

### Network

| Element | Value |
| --- | --- |
| DC block at each top plate | 20 pF |
| DC feed of each top plate, on the die | 200 kohm from VDD (res_high_po) behind a pfet_g5v0d10v5 of 4 by 0.5 um, open while TEST is high |
| Bond wire at each top plate | 1 nH, 0.1 ohm (package) |
| Series coil at each top plate | 17.4 nH, Q 15 |
| Lattice balun, 72 ohm differential to 72 ohm | 12.5 nH (Q 15) and 2.42 pF arms |
| L-match, 72 ohm to 50 ohm | 1.60 pF shunt, 5.77 nH series (Q 15) |
| Load at the top plates after resonance | 72 ohm differential |

The series coils resonate with about 2.0 pF at each top plate, which counts the array, its extracted wiring, the pin and its protection. Each coil is 1 nH short of the 18.4 nH that the top plate needs, because the bond wire of its pin comes first. The testbenches build the DC blocks, the balun's arms and the L-match shunt from the kit's MIM capacitor, so these follow the die's capacitor corner, as a board's fixed parts do not. Swing at the pins gives what fixed parts change at ff_hot.

### Package and supply

The network sits on the board, behind the bond wires of TOP_P and TOP_N. The pin protection and the DC feed (top_feed) sit on the die at the TOP_P and TOP_N pads. The die netlist gives every pin in use a pad, and the package model (spice/package.spice) a bond wire of 1 nH and 0.1 ohm, and the testbenches draw the wires one by one without mutual inductance.

| Pin | Bond wires | Pad | Notes |
| --- | --- | --- | --- |
| VDD | 4 | 0.2 pF each | board source at the far end |
| VSS | 4 | | board ground at the far end |
| VDDIO | 1 | 0.2 pF | board source at the far end, 100 pF of decoupling in the pad ring |
| TOP_P, TOP_N | 1 each | 0.2 pF each | to the network on the board |

The testbenches assume that the board holds VDD and VDDIO at the board end of the wires with ideal sources, and that the board's ground is ideal. The carrier, the code, TEST, RST, SEL_P, SEL_N and IBIAS come from blocks on the same die, so they are referred to the die's own VDD and VSS. The die sits on a grounded paddle, which the package model represents as 5.7 pF in series with 10 ohm from VSS to the board's ground (a 2 by 2 mm die on 25 um of epoxy). Replace these figures with those of the real package. The DC power and the system efficiency count the supply current at the board end of the VDD wires.

The core carries its own decoupling (decap), because the switches draw 17.2 mA at 1.83 GHz and 14.7 mA at 3.66 GHz, with peaks of 92 mA, at ff_hot and code 1023 (tx testbench with ideal supplies at the core's pins, circuits of commit b43b6fb). Without decoupling, one wire of 1 nH (11.5 ohm at 1.83 GHz) would put about 0.2 V of ripple on VDD.

| Part of decap | Value | Purpose |
| --- | --- | --- |
| MOS capacitor, nfet_01v8, 256 units of 10 by 10 um | about 200 pF | bulk of the decoupling |
| Damping resistor in series with the MOS capacitor, res_generic_po | 0.8 ohm | damps the package resonance |
| MIM capacitor stacked over the MOS capacitor, 25 units of 31.5 by 31.5 um | 50 pF | carries the edges at 3.66 GHz and above |
| Both together, at 100 MHz, tt (AC run of decap alone, in a deck that the project does not keep) | 251 pF | |
| Area, estimated from the unit pitch (not drawn) | about 29000 um^2 (171 by 170 um), beside 42888 um^2 of the drawn array | |

The decoupling is sized so that the core's own supply (VDD against VSS) stays within 3 % of VDD over a whole burst. With the 0.5 nH of the VDD and VSS wires it resonates well below 1.83 GHz, and the 0.8 ohm holds the Q of that resonance under 2. The pad ring must provide at least 100 pF from VDDIO to VSS, with about 3.3 ohm in series to damp its resonance with the VDDIO wire, because the protection of TOP_P and TOP_N draws 2.6 to 3.4 mA peak of displacement current from VDDIO. The design bench supply_ac gives the impedance of both supplies at the die, with the decoupling and the package alone (the core's own capacitance left out).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Resonance of the core supply | 441 | 456 | 446 | 429 | 438 | MHz |
| Peak impedance of the core supply | 3.03 | 2.84 | 2.96 | 3.28 | 3.10 | ohm |
| Q of that resonance, from its half-power band | 1.65 | 1.48 | 1.62 | 1.85 | 1.70 | |
| Impedance of the core supply at 1.83 GHz | 0.76 | 0.86 | 0.78 | 0.69 | 0.76 | ohm |
| Impedance of the core supply at 3.66 GHz | 0.56 | 0.59 | 0.55 | 0.52 | 0.58 | ohm |
| Resonance of VDDIO at the die | 390 | 397 | 385 | 395 | 400 | MHz |
| Impedance of VDDIO at the die at 915 MHz | 4.02 | 4.26 | 4.00 | 3.99 | 4.20 | ohm |

The figures come from `signoff sim signoff/scpa.toml supply_ac --corner X -j 1` at each corner on the circuits of commit 36b89fa (schematic). `signoff run` skips this design bench, because no row uses it.

The tx testbench prints the bounce of VDD and VSS at the core against the board's ground, peak to peak over the start of the burst (5 to 20 ns, from the step to code 1023) and over the last 40 ns of code 1023, and the extremes of each rail over the whole burst. The row supply_bounce holds the largest of the four peak-to-peak figures to 200 mV at every corner. A dip of 100 mV, if it reached the core's own supply, would cut the swing of the bottom plates by 6 % at 1.62 V (0.54 dB against the 0.84 dB by which ss_hot cleared 7 dBm when the row was set), and a rise of 100 mV at ff would put the 1.8 V devices 5 % above 1.98 V, the top of the supply range, on every cycle. The row misses at ff_cold and stands in signoff/pending. There both rails move together, while VDD against VSS stays within 61 mV.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| VDD bounce at the start of the burst | 135.1 | 89.3 | 93.8 | 232.9 | 173.2 | mV pp |
| VDD bounce in the steady part | 65.3 | 75.5 | 57.7 | 173.5 | 135.9 | mV pp |
| VSS bounce at the start of the burst | 138.5 | 93.2 | 95.2 | 232.6 | 176.9 | mV pp |
| VSS bounce in the steady part | 48.2 | 68.9 | 49.0 | 152.7 | 120.0 | mV pp |
| Highest VDD at the core | 1.852 | 1.652 | 1.653 | 2.066 | 2.043 | V |
| Lowest VDD at the core | 1.717 | 1.563 | 1.559 | 1.833 | 1.870 | V |
| Highest VSS at the core | 0.079 | 0.057 | 0.054 | 0.114 | 0.096 | V |
| Lowest VSS at the core | -0.059 | -0.037 | -0.041 | -0.119 | -0.081 | V |
| Highest VDD against VSS at the core | 1.812 | 1.630 | 1.629 | 1.994 | 1.995 | V |
| Lowest VDD against VSS at the core | 1.764 | 1.592 | 1.590 | 1.933 | 1.932 | V |
| VDDIO bounce on the die over the burst | 134.9 | 95.3 | 91.0 | 223.8 | 169.4 | mV pp |

The table comes from the tx testbench of the CI run of commit 42de59f (extracted array with the bottom-plate wiring, other blocks schematic). VDD and VSS move mostly together. The figures were taken with the extracted array's substrate node on the simulator's ground, which in the transmit testbenches is the board's ground beyond the bond wires, while the package model puts the die's substrate on VSS. The bottom plates' coupling to the substrate then returns to the board without passing through the VSS wires, which overstates the bounce: a scratch copy of the tx testbench at tt with that node on VSS gave 35 mV peak to peak against 138 mV, with 0.05 dB less output power and the top plates' extremes within 0.03 V (circuits of commit beef071, extracted array, other blocks schematic). The row stays open until a run of the project's own with the substrate on VSS settles it (doc/failures/package-common-mode.md). The core's own supply stays within 3 % of VDD at every corner. The bounce of each rail is largest at ff_cold. When the package and the decoupling were first added (tx on the circuits of commit b9acd46, before the wiring resistance and the fourth protection bank), the output power at code 1023 rose by 0.05 to 0.06 dB and the system efficiency by 0.3 point at tt, ss_hot and ff_hot against ideal supplies at the core's pins, because 1 nH of coil at Q 15 (0.38 ohm of loss) gave way to a wire of 0.1 ohm.

The model takes each bond wire of a top plate into the series coil ahead of it, which is exact, because nothing shunts the node between them. It knows nothing of the supply bounce. With the package, the decoupling and the wiring in the transistor run of the model bench, the model's output power follows the transistors within 0.244 dB at every corner (row model_agreement, CI run of commit 42de59f).

### Swing at the pins

The top plates swing beyond both rails around their DC level. The tx testbench holds code 1023 for 100 ns and gives the extremes over the whole burst, its start included, and at steady state. The top plates' steady extremes are taken from the operating point and the swing about their mean, because their DC level settles over microseconds (doc/pin_protection.md). The test taps reach a top plate through 200 kohm of poly. Each SUB reset switch is a thick-oxide native NMOS, rated for the whole SUB swing, whose drain junction must stay off (SUB above -0.3 V). A protection bank must stay below the bias at which it passes 1 uA, which is 0.29 V at 125 C, 0.46 V at 25 C and 0.56 V at -40 C. VDDIO is 3.0 V at every corner but tt, its lowest value, which leaves the protection the least room.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Lowest top-plate voltage in a burst | -0.91 | -0.67 | -0.54 | -1.07 | -1.01 | V |
| Highest top-plate voltage in a burst | 3.89 | 3.34 | 3.48 | 4.07 | 3.99 | V |
| Lowest top-plate voltage at steady state | -0.84 | -0.53 | -0.48 | -0.92 | -0.87 | V |
| Highest top-plate voltage at steady state | 3.63 | 3.09 | 3.22 | 3.88 | 3.80 | V |
| Largest forward bias on a protection bank in a burst | 0.227 | 0.167 | 0.135 | 0.269 | 0.252 | V |
| Largest forward bias on a protection bank at steady state | 0.210 | 0.133 | 0.120 | 0.231 | 0.216 | V |
| Lowest SUB voltage in a burst | 0.49 | 0.46 | 0.49 | 0.52 | 0.45 | V |
| Lowest SUB voltage over the last 40 ns of code 1023 | 0.53 | 0.52 | 0.54 | 0.55 | 0.52 | V |
| Highest SUB voltage in a burst | 2.65 | 2.39 | 2.40 | 2.88 | 2.86 | V |
| Most that a test tap goes beyond a rail | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | V |
| Feed switch drain above VDD, start of the burst and steady state | 0.037, 0.035 | 0.035, 0.031 | 0.038, 0.034 | 0.026, 0.025 | 0.031, 0.029 | V |
| Feed switch drain below VDD, start of the burst and steady state | 0.055, 0.051 | 0.059, 0.055 | 0.052, 0.051 | 0.043, 0.040 | 0.051, 0.048 | V |

The figures come from the tx testbench of the CI run of commit 42de59f (extracted array, other blocks schematic). SUB restores its DC level with a time constant of up to 160 ns, so it goes on falling in a longer burst: a scratch run that held code 1023 for 500 ns at ss_hot reached 0.42 V at steady state and 0.36 V just after the step to code 512.

The table holds with the network's capacitors on the die's MIM corner (Network). With fixed parts of the Network's values (20, 2.42 and 1.60 pF) and the rest as in tx, the array's lower capacitance at ff_hot detunes the network. The top plates then reach -1.14 V and 4.14 V at the start of a burst, and the largest forward bias on a bank rises from 0.252 to 0.286 V, 4 mV under the 0.29 V at which a bank passes 1 uA, so fixed board parts leave the protection at ff_hot almost no margin before it conducts. Output power and system efficiency still meet their rows there (10.46 dBm, 23.5 %). These figures come from a scratch copy of the tx testbench at ff_hot on the circuits of commit beef071, extracted array, other blocks schematic. The other corners were not run with fixed parts.

### Transmit carry

The testbench array_rf steps the code through 64, 128, 512, 1023, 511, 127 and 63 in one burst and takes the output phasor at each code. The carry DNL is the step of the output magnitude across each carry, less one LSB of abs(V(1023))/1023. The phase step is the phase at code 64 less that at code 63, so a negative value means that the sub-array leads a segment. The project holds the worst carry within 0.5 LSB (row array_rf_carry, listed as open while it misses) and the phase step within 2 deg (stretch row array_rf_phase).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Carry DNL 63 to 64 | -0.18 | -0.85 | -0.04 | 0.08 | -0.16 | LSB |
| Carry DNL 127 to 128 | 0.21 | -0.09 | 0.79 | 0.28 | 0.07 | LSB |
| Carry DNL 511 to 512 | -0.04 | -0.56 | 0.37 | 0.08 | -0.12 | LSB |
| Phase step from code 63 to 64 | 0.12 | -1.39 | 0.02 | 0.28 | -0.41 | deg |

The figures come from the array_rf testbench of the CI run of commit 42de59f (extracted array with the bottom-plate wiring, other blocks schematic, package and decoupling in). The transmit carry misses 0.5 LSB at ss_hot and ss_cold, and the row array_rf_carry stays open in signoff/pending. doc/failures/array-bottom-plate-shields.md records the attempts to close it. Note that the transmit carry can miss 0.5 LSB where the carry read statically at the test pin meets it (at most 0.30 LSB at ss_hot in the same run). The static test therefore does not screen the transmit carry.

### Envelope against code

The output amplitude follows the code closely but not exactly. A selected switch spends half of each period on either rail, while an idle one sits on VSS through its pull-down, so the source resistance of the array changes with the code unless the pull-up equals the pull-down. The slices are balanced at tt, with a segment switch of 88 ohm each way. The NMOS pull-down weakens with temperature much more than the PMOS pull-up, so the balance does not hold at the other corners. At the hot corners the pull-down is the weaker, and the envelope sags below the line at mid-code. At ss_cold the pull-up is the weaker, and the envelope bows above it.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Segment switch, pull-up | 88 | 108 | 109 | 74 | 77 | ohm |
| Segment switch, pull-down | 88 | 134 | 88 | 64 | 96 | ohm |
| Bottom-plate wiring of segment P1, computed from the drawing | 11.4 | 20.1 | 12.9 | 7.1 | 11.4 | ohm |
| Envelope INL, endpoint fit, six mismatch samples (model) | 1.41 to 1.54 | 4.24 to 4.54 | 3.40 to 3.65 | 0.91 to 1.03 | 2.97 to 3.12 | LSB |

The switches and the wiring come from the model bench of the CI run of commit 42de59f, which measures the switches on the slices' schematics and takes the wiring from spice/array_wiring.spice at the corner's temperature and resistor corner. The envelope INL comes from the model with the weights and switch probes of the linearity testbench of the same run (extracted array, other blocks schematic), with each bit's wiring in series with its switch. The specification holds the envelope INL to 2 LSB (row envelope_inl). It misses at ss_hot, ss_cold and ff_hot and stays open in signoff/pending, and doc/failures/model-envelope-inl.md gives the cause and the attempts to close it. doc/model_curves.md compares the model with the transistors at each corner and gives the AM-AM, AM-PM and INL plots, from runs before the wiring and the package were added.

## Wafer sort

At sort the network is not attached and TEST opens the DC feed. Each top plate then sees its array, its wiring, its two test taps, its open feed and its pin with the protection, about 2.2 pF. The tester reads each weight in three phases of TCK. A reset phase sets the top plates to VCM through 200 kohm and the sub-array nodes through their own switches. A code-zero phase releases RST, and you read V0. A weight phase raises the one enable of the weight under test, and you read V1. The weight is V1 - V0. Both readings follow the same reset, so the kT/C noise that RST leaves on the top plate and the offset of the test buffer cancel in the difference.

### Running the sequence

1. Hold reset_n high and TCK low, and raise test_mode. TEST rises at once, RST stays high, and no enable or select is high until the first TCK rising edge.
2. Apply TCK at 50 to 100 kHz. Each rising edge starts the next phase. The P side runs first with SEL_P high, then the N side with SEL_N high.
3. Read TESTOUT at the end of every code-zero phase (V0) and of the weight phase that follows it (V1), just before the next rising edge.
4. After the 132nd phase, the next rising edge sets done, with TEST and RST high and no enable or select. The sequencer stays there whatever TCK does.
5. Lower test_mode to return to transmit. The sequence state clears at once, without a TCK edge.

Change reset_n and test_mode away from a rising TCK edge, because their release is a recovery check against the next edge. A low reset_n or a low test_mode in mid-sequence returns the core pins to transmit.

On each side the weights run in this order.

| step_weight | Weight | Enable in the weight phase |
| --- | --- | --- |
| 0 to 14 | segment 1 to 15 | MSB0 to MSB14 |
| 15 to 20 | LSB 0 to 5 | LSB0 to LSB5 |
| 21 | null step | none |

Each weight takes three phases.

| step_phase | Phase | RST | Enables | You read |
| --- | --- | --- | --- | --- |
| 0 | reset | high | none | |
| 1 | code zero | low | none | V0 at the end |
| 2 | weight | low | the one of the weight, none on the null step | V1 at the end |

### Timing

The sequence has 2 x 22 x 3 = 132 phases. With the first TCK rising edge at t1 and a period T, phase n (0 to 131) runs from t1 + nT to t1 + (n + 1)T. Weight w (step_weight) of side s (0 for P, 1 for N) has its reset phase at n = 66 s + 3 w, so read V0 just before t1 + (n + 2)T and V1 just before t1 + (n + 3)T. Done rises at t1 + 132 T. At 50 kHz with t1 at 10 us, phase n begins at 10 + 20 n us and done rises at 2650 us, as in the linearity testbench, which reads each level 0.1 us before the edge. Every step settles within 50 uV in 10 us into 52 pF (row test_pin_settling, worst 1.2 uV at ff_hot in the CI run of commit 42de59f), so you may read at 100 kHz too. The step pins change once a phase, on the rising edge, so the tester can check that it reads the phase it expects.

### Weights and carry DNL

For each side, compute the weights as follows.

1. Take V1 - V0 of each of the 22 steps.
2. Subtract the null step's V1 - V0 from each of the other 21. The null step holds the rise that leakage into the top plate adds to every phase, up to 2.8 mV at 125 C.
3. Take the LSB as the sum of the 21 weights over 1023.
4. The major-carry DNL of segment k is (W_seg k - (W_lsb 0 + ... + W_lsb 5)) / LSB - 1, for k = 1 to 15.

The row major_carry_dnl takes the largest magnitude over both sides and all 15 carries. To draw the static transfer, take the level of code c = 64 m + l as the sum of the first m segment weights and the LSB weights of the bits set in l. The DNL and INL then follow from the endpoint line through codes 0 and 1023.

![Static test-pin transfer at tt (CI run of commit 42de59f, extracted array, other blocks schematic)](plots/linearity.png)

The plot shows DNL and INL against code for the static test-pin transfer of both sides, built from the weights of the 6 fixed-seed mismatch samples at tt in the linearity testbench of the CI run of commit 42de59f (extracted array, other blocks schematic), drawn by `make plots`. It is not the transmit transfer, whose carries the testbench array_rf reads.

The model turns the same weights into the envelope INL, endpoint fit, which the row envelope_inl holds within 2 LSB (see Envelope against code above). The plot below is the model's INL on the nominal extracted array, without mismatch, from `make model-curves`, whose run doc/model_curves.md names.

![Envelope INL against code, model](plots/model_inl.png)

### Test-pin levels

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Segment step at TESTOUT, mean of six mismatch samples, both sides | 79.44 | 73.98 | 74.19 | 83.84 | 83.56 | mV |
| LSB 0 step at TESTOUT, mean of six mismatch samples, both sides | 1.261 | 1.171 | 1.175 | 1.336 | 1.331 | mV |
| Major-carry DNL, worst of six mismatch samples | 0.34 | 0.30 | 0.28 | 0.39 | 0.39 | LSB |
| Leakage rise on the null step (P side, sample 1) | 0.92 | 2.01 | 0.80 | 1.06 | 2.82 | mV |
| Settling error 10 us after a step, 52 pF | 0.28 | 0.62 | 0.24 | 0.30 | 1.18 | uV |
| Buffer phase margin, worse end of the input range | 79.1 | 81.9 | 77.1 | 75.7 | 71.9 | deg |
| First segment step in the whole circuit, P side | 79.3 | 74.4 | 74.1 | 83.6 | 84.2 | mV |
| Major-carry DNL read by the sequencer at TCK 100 kHz (sort, no mismatch) | 0.22 | 0.18 | 0.18 | 0.28 | 0.28 | LSB |
| Segment step read by the sequencer, P side (sort, no mismatch) | 79.25 | 73.83 | 74.05 | 83.61 | 83.33 | mV |
| Leakage rise on the null step at TCK 100 kHz, P side (sort, no mismatch) | 0.008 | 0.61 | 0.006 | 0.006 | 0.87 | mV |

![Test sequence at the test pin, tt, sample 1 (CI run of commit 42de59f, extracted array, other blocks schematic)](plots/test_sequence.png)

The table comes from the linearity, settle, buffer_ac, whole and sort testbenches of the CI run of commit 42de59f (extracted array with the bottom-plate wiring, other blocks schematic). The steps are about 1.5 % larger than before the fourth protection bank, which took 32 fF off each top plate. The plot shows TESTOUT in the linearity testbench at tt, drawn by `make plots` from the same run. The whole-circuit step comes from the sequencer at TCK 100 kHz. buffer_ac takes the buffer's loop gain on the die with its feedback wire whole, from an AC probe into the top plate, which gives the amplifier's gain, and one into the test pad, which gives the share of the output that returns to the input through the input pair and the select tap. On the buffer alone with an ideal 200 kohm source, the loop broken at INN read within 0.3 deg of this method at tt (both on a copy of that deck that the project does not keep), and the margin read 86.8 deg at ss_cold (CI run of commit 5531936) against 77.1 deg on the die. The DNL and settling figures were taken with the protection on each top plate and another 100 pA of pad leakage pushed into it. The protection and the open feed leak into the top plate, about 0.18 nA together at ff_hot, so every phase rises by up to 2.8 mV, which the null step removes. The sort rows come from the die without mismatch and without the pad leakage, so their null step holds the leakage of the protection and the open feed alone. The open feed adds 8 to 12 fF to each top plate at sort (model bench), and the steps are about 0.45 % smaller than without it.

### Noise at the test pin

The transient testbenches are noiseless, so the carry DNL above holds for a noiseless reading. ngspice has no periodic noise analysis, so the figures below are an estimate from .noise on the test path held in its code-zero state (TEST high, SEL_P high, RST low, every enable low). The testbench testpin_noise contains the whole die with the extracted array, the open feed, the pin protection and 0.2 pF of pad on each top plate, the buffer with its 10 uA and 52 pF at TESTOUT. It leaves out the 100 pA of pad leakage, because an ideal source makes no noise. The figures come from `signoff sim signoff/scpa.toml testpin_noise` at every corner on commit 7a496cc, whose circuits are those of commit f70f31f, before the slices were balanced (extracted array, other blocks schematic). `signoff run` skips this design bench, because no row uses it, so the CI run of commit edeb3a4 did not repeat it. On the die of commit ed64af3 at tt, with the feed open, `signoff sim signoff/scpa.toml testpin_noise --corner tt` gives 118.6 uV for an instantaneous sample, 74.7 uV of it from the select tap and 0.22 uV from the feed's resistor, and a top plate of 2.22 pF.

The output noise is integrated from 1 kHz, below which the difference of two readings 20 us apart cancels most of it. Two upper bounds are given. An instantaneous sample takes everything the buffer passes, so that band runs to 100 MHz, well past the buffer's closed-loop bandwidth into 52 pF. A reading averaged over the last 10 us of a 20 us phase has a noise bandwidth of 50 kHz.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Closed-loop bandwidth of the buffer into 52 pF | 1640 | 1177 | 1357 | 2249 | 1886 | kHz |
| Noise density at TESTOUT at 10 kHz | 97 | 129 | 207 | 85 | 124 | nV/rtHz |
| Noise at TESTOUT, 1 kHz to 100 MHz (instantaneous sample) | 119 | 137 | 187 | 107 | 137 | uV rms |
| Noise at TESTOUT, 1 kHz to 50 kHz (reading averaged over 10 us) | 19.5 | 29.7 | 42.7 | 16.9 | 31.3 | uV rms |
| Share of the select tap's 200 kohm in the instantaneous noise | 75 | 81 | 42 | 70 | 87 | uV rms |
| Top-plate capacitance at sort | 2.24 | 2.58 | 2.57 | 1.94 | 1.95 | pF |
| kT/C frozen on the top plate by RST, from that capacitance | 42.9 | 46.2 | 35.4 | 40.7 | 53.1 | uV rms |
| The same from .noise in the reset state, 10 Hz to 100 MHz | 44.4 | 47.4 | 32.0 | 42.6 | 55.7 | uV rms |
| Carry DNL noise, instantaneous readings | 0.77 | 0.95 | 1.31 | 0.66 | 0.85 | LSB rms |
| Carry DNL noise, readings averaged over 10 us | 0.13 | 0.21 | 0.30 | 0.10 | 0.19 | LSB rms |

Each weight is the difference of two readings less the null step's difference, so a segment's carry DNL takes its own step, the six LSB steps and five times the null step. With a reading noise of v rms, the carry DNL therefore has a noise of 8 v / LSB rms. The last two rows use the LSB of each corner, the segment step over 64 (1.23 mV at tt, 1.14 mV at the slow corners and 1.29 mV at the fast ones). The noiseless carry DNL leaves 0.11 LSB to the limit at ff_hot (0.39 LSB in the CI run of commit 42de59f), so average every reading over at least the last 10 us of its phase at 50 kHz, and repeat the sequence N times and average the weights, which divides the noise by the square root of N. At ss_cold, 9 sequences bring the noise to 0.10 LSB rms.

The kT/C noise that RST freezes on the top plate does not reach the weights, because V0 and V1 follow the same reset and the sequencer never resets between them. The null step has its own reset, whose kT/C cancels in its own difference.

The select tap's 200 kohm is the largest single source at every corner but ss_cold, and the bias reference and the input pair of the buffer come next. At ss_cold the transmission gates of the select and reset taps sit in weak inversion at mid-rail of 1.62 V, and their channels take over. In a scratch deck that the project does not keep, the pair of one tap measured 3.7 Mohm there (gates at 1.62 V and 0 V, channel at 0.81 V). The kit's MOS noise model also reads below 4kT/R at zero drain voltage in that state. Integrated on 1 pF, the tap NMOS gave 48.9 uV and the tap PMOS 47.3 uV, against the 56.7 uV of kT/C. This is why the .noise figure of the reset state lies under kT/C at ss_cold. Take the capacitance row as the kT/C at that corner, and the reading noise at ss_cold as a lower estimate. A copy of the testbench printed every device's share at each corner, and every poly resistor made noise and no share was negative.

### Sort testbenches

The sort testbench runs scpa_ctrl in Icarus through d_cosim on the whole die at TCK 100 kHz, the fastest clock above, and reads every level 0.1 us before the next rising edge. The row sort_carry_dnl holds the major-carry DNL of its weights, on the die without mismatch, to 0.5 LSB at every corner. The linearity and settle testbenches drive the die's logic pins with the sequence above at 50 kHz, from sources behind 1 kohm in place of the sequencer, and linearity runs six mismatch samples at every corner.

## Results by corner

The tables below are written by doc/rows.py from the spec/table.md and spec/values.csv that signoff leaves after a run, and each names its runs and the commit of the tree. The figures in place come from the CI run of commit 42de59f, in which .ci/run ran `signoff run` on both configurations on a clean clone. In the Netlist column signoff writes schematic whenever any block of the run comes from its schematic. In every testbench that contains the capacitor array, the array is the extraction of its drawn layout, because signoff/scpa.toml gives its layout, and every other block is its schematic netlist. The word layout marks the extracted array alone (signoff/cap_array.toml), and configured marks the logic benches, which run the sequencer's RTL and gate-level netlist. The rows envelope_inl and model_agreement come from the real-number model, with its parameters measured on those netlists. To write the tables again after a run, give doc/rows.py its spec folders:

    python3 doc/rows.py build/signoff/scpa/spec build/signoff/cap_array/spec

<!-- rows: begin, written by doc/rows.py -->

Rows of signoff/scpa.toml, with the tree at commit 42de59f. A cell with mismatch samples gives the least and greatest of them. A blank cell is a corner that the row or the run leaves out. The runs were:

- `signoff run signoff/scpa.toml`

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| Peak output power into 50 ohm through the lumped network | at least 7 | 10.03 | 8.009 | 8.224 | 10.55 | 10.39 | dBm | schematic | met on the schematic |
| System efficiency at peak code, drivers and receiver counted | at least 20 | 29.71 | 26.21 | 29.19 | 27.51 | 24.56 | % | schematic | met on the schematic |
| DC power at peak code | at most 40 | 33.91 |  |  |  |  | mW | schematic | met on the schematic |
| Major-carry DNL from the weights read at the test pin, no trim | at most 0.5 | 0.2486 to 0.3405 | 0.2101 to 0.2968 | 0.2064 to 0.2846 | 0.3003 to 0.3938 | 0.3023 to 0.3942 | LSB | schematic | met on the schematic |
| Test-pin settling error 10 us after each step, 50 pF load | at most 50 | 0.279 | 0.623 | 0.24 | 0.302 | 1.18 | uV | schematic | met on the schematic |
| Test buffer phase margin in unity gain, 50 pF load | at least 55 | 79.13 | 81.85 | 77.13 | 75.72 | 71.86 | deg | schematic | met on the schematic |
| Envelope INL, endpoint fit, on the model with the mismatch run's weights | at most 2 | 1.409 to 1.537 | 4.236 to 4.539 | 3.402 to 3.653 | 0.908 to 1.032 | 2.973 to 3.117 | LSB | schematic | missed on the schematic |
| Model against transistors, output power at codes 1023, 512, 256, 128 and 64 | at most 0.3 | 0.1136 | 0.2438 | 0.2001 | 0.064 | 0.0948 | dB | schematic | met on the schematic |
| Second harmonic at peak code (stretch) | at most -40 | -52.7 | -39.11 | -45.03 | -46.4 | -45.85 | dBc | schematic | missed on the schematic (stretch) |
| System efficiency at code 512 (6 dB back-off) (stretch) | at least 15 | 15.39 | 12.33 | 13.85 | 14.6 | 12.73 | % | schematic | missed on the schematic (stretch) |
| Whole circuit with its logic at the typical corner, power step from code 1023 to 64 against 24.07 dB | at most 0.5 | 0.0813 |  |  |  |  | dB | schematic | met on the schematic |
| Whole circuit with its logic at every corner, power step from code 1023 to 64 against 24.07 dB | at most 0.5 | 0.0813 | 0.1927 | 0.1031 | 0.027 | 0.0932 | dB | schematic | met on the schematic |
| Supply ramp to a carrier clock of 45 to 55 % duty at the slices | at most 1000 | 72.09 | 78.15 | 94.43 | 66.02 | 52 | ns | schematic | met on the schematic |
| Self-checking bench of the control logic around the model | at most 0 | 0 |  |  |  |  |  | configured | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  |  |  | configured | met |
| Routing violations of the control logic after the stock flow | at most 0 | 0 |  |  |  |  |  | configured | met |
| Worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 9.379 |  |  |  |  | ns | configured | met |
| Worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.3313 |  |  |  |  | ns | configured | met |
| Leakage rise on the null step of the P side, protection and 100 pA of pad leakage (project) | at least 500, at most 5000 | 921.8 to 922.6 | 1999 to 2006 | 800.8 to 801.6 | 1058 to 1059 | 2759 to 2823 | uV | schematic | met on the schematic |
| Leakage rise on the null step of the N side, protection and 100 pA of pad leakage (project) | at least 500, at most 5000 | 925.2 to 925.8 | 2005 to 2011 | 803.5 to 804.1 | 1062 to 1063 | 2769 to 2821 | uV | schematic | met on the schematic |
| Major-carry DNL from the weights that the sequencer reads on the whole die at TCK 100 kHz (project) | at most 0.5 | 0.2239 | 0.1812 | 0.1831 | 0.2752 | 0.2764 | LSB | schematic | met on the schematic |
| Lowest voltage of SUB_P and SUB_N in a burst, SUB switch drain junction off (project) | at least -0.3 | 0.4893 | 0.4558 | 0.4901 | 0.5214 | 0.4453 | V | schematic | met on the schematic |
| Highest voltage of SUB_P and SUB_N in a burst, within the thick-oxide switch rating (project) | at most 5 | 2.648 | 2.389 | 2.403 | 2.883 | 2.86 | V | schematic | met on the schematic |
| Most that a test tap node goes beyond either rail in a burst (project) | at most 0.1 | 0 | 0 | 0 | 0 | 0 | V | schematic | met on the schematic |
| Worst magnitude DNL of the output phasor at the carries 63, 127 and 511 in transmit (project) | at most 0.5 | 0.212 | 0.8549 | 0.7854 | 0.2787 | 0.1581 | LSB | schematic | missed on the schematic |
| Phase of one segment against the sub-array at 915 MHz, code 63 to 64 (project, stretch) | at least -2, at most 2 | 0.116 | -1.393 | 0.017 | 0.281 | -0.407 | deg | schematic | met on the schematic (stretch) |
| First segment step of the P side at the test pin in the whole circuit (project) | at least 60, at most 95 | 79.26 | 74.43 | 74.06 | 83.61 | 84.2 | mV | schematic | met on the schematic |
| First segment step of the N side at the test pin in the whole circuit (project) | at least 60, at most 95 | 79.6 | 74.71 | 74.31 | 84.02 | 84.62 | mV | schematic | met on the schematic |
| Largest forward bias on any protection bank at peak code, 125 C (project) | at most 0.29 |  | 0.1674 |  |  | 0.2521 | V | schematic | met on the schematic |
| Largest forward bias on any protection bank at peak code, 25 C (project) | at most 0.46 | 0.2274 |  |  |  |  | V | schematic | met on the schematic |
| Largest forward bias on any protection bank at peak code, -40 C (project) | at most 0.56 |  |  | 0.1348 | 0.2689 |  | V | schematic | met on the schematic |
| Largest peak-to-peak bounce of VDD or VSS at the core in a burst, four bond wires each, decoupling on (project) | at most 200 | 138.5 | 93.19 | 95.2 | 232.9 | 176.9 | mV | schematic | missed on the schematic |

Rows of signoff/cap_array.toml, with the tree at commit 42de59f. A cell with mismatch samples gives the least and greatest of them. A blank cell is a corner that the row or the run leaves out. The runs were:

- `signoff run signoff/cap_array.toml`

| Row | Limit | tt | ss_hot | ff_cold | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Major-carry DNL of the drawn array, read statically at its top plates, both halves | at most 0.5 | 0.2802 to 0.327 | 0.239 to 0.2877 | 0.3339 to 0.3781 | LSB | layout | met |

<!-- rows: end -->

## Layout

The array is 237.2 by 180.8 um (42888 um^2), drawn by layout/cap_array.tcl in Magic. The decoupling (decap) is not drawn yet, and its area of about 29000 um^2 is an estimate from its unit pitch. doc/layout.md describes the array's placement, routing and bridge trim.

![Capacitor array](plots/layout.png)

## Plots

`make plots` draws the layout plot with doc/plots/layout_plot.py and the others with doc/plots/make_plots.py, from the waveforms and weights of the last `signoff run signoff/scpa.toml`. To draw them from another run, pass its spec folder with --run in PLOTS, or single bench folders with --tx and --linearity. The plots committed with this page were drawn from the CI run of commit 42de59f as below, where CLONE is the clean clone that .ci/run used:

    make plots PLOTS="--run CLONE/build/signoff/scpa/spec"

The layout plot comes from the layout of the same commit. The model plots come from `make model-curves`, whose run doc/model_curves.md names. Every plot is committed as a generated file together with its generator.
