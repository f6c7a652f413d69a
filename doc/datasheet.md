# Split-array SCPA datasheet

The SCPA is a differential 10-bit switched-capacitor power amplifier for 915 MHz on SKY130. The amplitude code sets how many unit capacitors of each half switch with the carrier, so the envelope at the top plates follows the code. An off-core network of series coils, a lattice balun and an L-match turns the differential top-plate signal into a single-ended output into 50 ohm.

Every figure on this page comes from `signoff run signoff/scpa.toml` in .ci/run on a clean clone (the run of commit ebd0047, whose circuits this landing keeps), unless it names another run. The capacitor array is simulated from its extracted layout and every other block from its schematic netlist, and TOP_P and TOP_N carry their protection. Corners are tt (1.80 V, 25 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C). The slow corners carry high resistance and capacitance, the fast ones low.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDIO | supply | pad ring, 3.0 to 3.6 V, feeds the protection of TOP_P and TOP_N |
| CKIN_P, CKIN_N | in | carrier, 915 MHz, AC-coupled, 0.4 V peak on each pin from a 50 ohm differential source |
| MSB0 to MSB14 | in | thermometer code of the 15 unary segments, from the baseband |
| LSB0 to LSB5 | in | binary code of the sub-array |
| TEST | in | test mode: holds the carrier clocks high and enables the test buffer |
| RST | in | resets the top plates (through 200 kohm) and the sub-array nodes to mid-rail; keep it high in transmit |
| SEL_P, SEL_N | in | connect the buffer to the P or N top plate; keep both low in transmit |
| IBIAS | in | 10 uA into the pin for the test buffer |
| TESTOUT | out | analog test pin, drives 50 pF |
| TOP_P, TOP_N | inout | top plates to the off-core network; each protected by three diode banks in series to VSS and three to VDDIO (0.145 pF at 0.9 V) |

## Operating conditions

| Condition | Min | Max | Unit |
| --- | --- | --- | --- |
| VDD | 1.62 | 1.98 | V |
| VDDIO | 3.0 | 3.6 | V |
| Temperature | -40 | 125 | C |
| TOP_P, TOP_N DC level in transmit, set by the network | 0 | VDD | V |
| TOP_P, TOP_N voltage without conduction in the protection, 125 C | -0.88 | VDDIO + 1.07 | V |
| TOP_P, TOP_N voltage without conduction in the protection, 25 C | -1.37 | over VDDIO + 2 | V |

The network must give the top plates a DC level between 0 and VDD, because the test taps and the select switches sit on them. The network below feeds them from VDD through 50 kohm behind 20 pF DC blocks, which holds them at about 0.91 VDD. A protection bank counts as conducting when it passes 1 uA. doc/pin_protection.md describes the protection, its window at each temperature and its ESD trade-off.

## Transmit

The code is c = 64 m + l, where m segments of the thermometer code are on and l is the binary LSB code. Both halves take the same code, the N half on the opposite carrier phase.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Output power at code 1023 | 9.84 | 7.87 | 8.00 | 10.40 | 10.29 | dBm |
| System efficiency at code 1023 | 30.1 | 26.7 | 29.3 | 28.1 | 25.2 | % |
| DC power at code 1023 | 32.0 | 22.9 | 21.5 | 39.0 | 42.4 | mW |
| Second harmonic at code 1023 | -64.7 | -43.7 | -46.4 | -51.6 | -47.2 | dBc |
| Output power at code 512 | 3.91 | 1.91 | 2.09 | 4.45 | 4.32 | dBm |
| System efficiency at code 512 | 16.70 | 13.56 | 14.98 | 15.89 | 13.98 | % |
| Power step from code 1023 to 64, error against 24.07 dB | 0.07 | 0.11 | 0.02 | 0.07 | 0.02 | dB |
| Receiver and clock distribution, slices idle | 0.97 | 0.80 | 0.72 | 1.22 | 1.82 | mW |
| Supply ramp to a clean carrier clock at the slices | 72 | 78 | 94 | 66 | 52 | ns |

Start every burst from code zero with the carrier running. The transmit figures are taken from such a burst, which steps to code 1023 at 5 ns and to code 512 at 50 ns. The DC power counts the receiver, the driver slices, the switches and the DC feed of the top plates, all from VDD. The specification holds DC power at peak code to 40 mW at the typical corner only. The switch of a segment is about 90 ohm at tt (120 ohm pull-up, 59 ohm pull-down), and the driver slices take 5.95 mW a half at tt beyond the power they deliver to the array (`signoff sim signoff/scpa.toml slice_delay --corner tt`, schematic).

![Output at code 1023, then 512](plots/transmit.png)

### Network

| Element | Value |
| --- | --- |
| DC block at each top plate | 20 pF |
| DC feed of each top plate | 50 kohm from VDD (res_high_po) |
| Series coil at each top plate | 18.4 nH, Q 15 |
| Lattice balun, 72 ohm differential to 72 ohm | 12.5 nH (Q 15) and 2.42 pF arms |
| L-match, 72 ohm to 50 ohm | 1.60 pF shunt, 5.77 nH series (Q 15) |
| Load at the top plates after resonance | 72 ohm differential |

### Swing at the pins and inner nodes

The top plates swing beyond both rails around their DC level of about 0.91 VDD. The table gives the extremes of either top plate over a whole burst, its start included, the largest forward bias on any bank of the protection, and the extremes of the sub-array nodes and the test taps. No junction of the core touches a top plate, and the test taps reach it through 200 kohm of poly. Each SUB reset switch is a thick-oxide native NMOS, rated for the whole SUB swing, whose drain junction must stay off (SUB above -0.3 V). A protection bank must stay below the bias at which it passes 1 uA: 0.29 V at 125 C, 0.46 V at 25 C and 0.56 V at -40 C.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Lowest top-plate voltage in a burst | -0.59 | -0.36 | -0.31 | -0.72 | -0.67 | V |
| Highest top-plate voltage in a burst | 4.09 | 3.53 | 3.59 | 4.35 | 4.28 | V |
| Largest forward bias on a protection bank | 0.263 | 0.178 | 0.198 | 0.249 | 0.226 | V |
| Lowest SUB voltage in a burst | 0.60 | 0.58 | 0.58 | 0.62 | 0.62 | V |
| Highest SUB voltage in a burst | 2.66 | 2.40 | 2.40 | 2.91 | 2.89 | V |
| Most that a test tap goes beyond a rail | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | V |

### Transmit carry

The bench array_rf steps the code through 64, 128, 512, 1023, 511, 127 and 63 in one burst and takes the output phasor at each code. The carry DNL is the step of the output magnitude across each carry, less one LSB of |V(1023)|/1023. The phase step is the phase at code 64 less that at code 63, so a negative value means that the sub-array leads a segment. The project holds the worst carry within 0.5 LSB (row array_rf_carry, listed in signoff/pending while it misses) and the phase step within 2 deg (stretch row array_rf_phase).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Carry DNL 63 to 64 | 0.16 | 0.33 | 0.29 | 0.13 | 0.15 | LSB |
| Carry DNL 127 to 128 | 0.75 | 1.34 | 1.54 | 0.50 | 0.55 | LSB |
| Carry DNL 511 to 512 | 0.53 | 1.12 | 1.25 | 0.33 | 0.42 | LSB |
| Phase step from code 63 to 64 | 0.30 | -0.63 | -0.16 | 0.23 | 0.23 | deg |

### Envelope against code

The output amplitude follows the code with a bow. A selected switch spends half of each period on either rail and so is weaker than an idle one, which sits on VSS through its pull-down, and the source resistance of the array rises with the code. On the model with the extracted array and no mismatch, the envelope lies 3.0 to 5.4 LSB above the line from code 0 to 1023 near mid-code over the five corners, and the transistors' output phase falls by 4.6 to 16.0 deg from code 1023 to code 64 (`make model-curves` at commit e59c208). The specification holds the envelope INL to 2 LSB (row envelope_inl, listed in signoff/pending while it misses). doc/model_curves.md compares the real-number model with the transistors at each corner and gives the AM-AM, AM-PM and INL plots.

## Test mode

At wafer sort the network is not attached. Each top plate then sees its array, its wiring, its two test taps and its pin with the protection, about 2.1 pF. With TEST high, the tester steps through three phases for each weight, one phase a period of its clock TCK (50 to 100 kHz):

1. Reset: RST high, every enable low. The top plates go to mid-rail through 200 kohm and the sub-array nodes through their own switches.
2. Code zero: RST low. Read V0 at TESTOUT.
3. Weight: the one enable of the weight under test high. Read V1. The weight is V1 - V0.

Select the side with SEL_P or SEL_N. Each side runs the 15 segments, LSB 0 to 5 and then a null step, in which no enable rises. Subtract the null step's V1 - V0 from every weight of that side, because it holds the shift that leakage into the top plate adds to every phase. The major-carry DNL of segment k is then (W_k - (W_lsb0 + ... + W_lsb5)) / LSB - 1, with the LSB taken as the sum of all 21 weights over 1023.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Segment step at TESTOUT | 78.6 | 73.2 | 73.4 | 82.9 | 82.6 | mV |
| LSB 0 step at TESTOUT | 1.23 | 1.15 | 1.15 | 1.30 | 1.30 | mV |
| Major-carry DNL, worst of six mismatch samples | 0.34 | 0.29 | 0.29 | 0.39 | 0.39 | LSB |
| Leakage rise on the null step (P side) | 0.91 | 1.95 | 0.79 | 1.06 | 2.58 | mV |
| Settling error 10 us after a step, 50 pF | 0.28 | 0.61 | 0.24 | 0.30 | 1.10 | uV |
| Buffer phase margin, worse end of the input range | 78.6 | 82.5 | 86.8 | 73.9 | 70.5 | deg |
| First segment step in the whole circuit, P side | 78.5 | 74.3 | 73.4 | 82.9 | 84.2 | mV |

![Test sequence at the test pin](plots/test_sequence.png)

The DNL and settling figures were taken with the protection on each top plate and another 100 pA of pad leakage pushed into it, the most that the rest of the pad ring may add. The protection leaks into the top plate, about 0.16 nA at 125 C, so every phase rises by up to 2.6 mV, which the null step removes. The test buffer draws about 145 uA while TEST is high, and nothing from VDD while TEST is low, when its IBIAS pin is held at VSS (the bench's 10 uA then flows to VSS).

The drawn array alone is held by signoff/cap_array.toml, whose row array_dnl reads the 42 weights statically at the top plates of the extracted array, with 6 fixed-seed mismatch samples at tt, ss_hot and ff_cold. doc/layout.md gives its figures.

## Layout

The array is 237.2 by 125.7 um, drawn by layout/cap_array.tcl in Magic. doc/layout.md describes its placement, routing and bridge trim.

![Capacitor array](plots/layout.png)

## Plots

The transmit and test-sequence plots are made by doc/plots/make_plots.py (`make plots`) from the waveforms of the last `signoff run signoff/scpa.toml`, at tt with the extracted array, and the layout plot by doc/plots/layout_plot.py (`make layout-plot`). All three are committed as generated files.
