# Split-array SCPA datasheet

The SCPA is a differential 10-bit switched-capacitor power amplifier for 915 MHz on SKY130. The amplitude code sets how many unit capacitors of each half switch with the carrier, so the envelope at the top plates follows the code. An off-core network of series coils, a lattice balun and an L-match turns the differential top-plate signal into a single-ended output into 50 ohm.

Every figure on this page comes from `signoff run signoff/scpa.toml` on the schematic netlists, with estimated wire loads and no extracted layout. Corners are tt (1.80 V, 25 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C). The slow corners carry high resistance and capacitance, the fast ones low.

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
| Output power at code 1023 | 10.00 | 8.04 | 8.10 | 10.41 | 10.33 | dBm |
| System efficiency at code 1023 | 33.6 | 29.6 | 32.5 | 31.1 | 27.2 | % |
| DC power at code 1023 | 29.8 | 21.5 | 19.9 | 35.3 | 39.7 | mW |
| Second harmonic at code 1023 | -54.8 | -43.4 | -41.3 | -52.4 | -47.4 | dBc |
| Output power at code 512 | 4.08 | 2.09 | 2.21 | 4.47 | 4.37 | dBm |
| System efficiency at code 512 | 19.9 | 16.2 | 17.8 | 18.7 | 16.0 | % |
| Power step from code 1023 to 64, error against 24.07 dB | 0.13 | 0.01 | 0.06 | 0.09 | 0.07 | dB |
| Receiver and clock distribution, slices idle | 1.03 | 0.87 | 0.79 | 1.27 | 1.92 | mW |
| Supply ramp to a clean carrier clock at the slices | 72 | 78 | 94 | 66 | 52 | ns |

The DC power counts the receiver, the driver slices and the switches, all from VDD. The specification holds DC power at peak code to 40 mW at the typical corner only. The switch of a segment is about 90 ohm at tt (120 ohm pull-up, 59 ohm pull-down), and the driver slices take 6.3 mW a half at tt and 9.3 mW at ff_hot beyond the power they deliver to the array (`signoff sim signoff/scpa.toml slice_delay`, schematic).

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

### Top-plate swing

The top plates swing beyond both rails around their DC level of about 0.91 VDD. The table gives the extremes of either top plate at code 1023 and the largest forward bias on any bank of the protection, from `signoff sim signoff/scpa.toml tx` on the schematic netlists with the extracted array. No junction of the core touches a top plate, and the test taps reach it through 200 kohm of poly.

| Figure | tt | ss_hot | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- |
| Lowest top-plate voltage | -0.45 | -0.31 | -0.53 | -0.49 | V |
| Highest top-plate voltage | 3.89 | 3.22 | 4.21 | 4.15 | V |
| Largest forward bias on a protection bank | 0.197 | 0.104 | 0.204 | 0.182 | V |
| Forward bias at which a bank to VSS passes 1 uA | 0.46 | 0.29 | 0.56 | 0.29 | V |

ss_cold was not run with the protection.

## Test mode

At wafer sort the network is not attached. Each top plate then sees its array, its two test taps and its pin, about 1.7 pF. With TEST high, the tester steps through three phases for each weight, one phase a period of its clock TCK (50 to 100 kHz):

1. Reset: RST high, every enable low. The top plates go to mid-rail through 200 kohm and the sub-array nodes through their own switches.
2. Code zero: RST low. Read V0 at TESTOUT.
3. Weight: the one enable of the weight under test high. Read V1. The weight is V1 - V0.

Select the side with SEL_P or SEL_N. Each side runs the 15 segments, LSB 0 to 5 and then a null step, in which no enable rises. Subtract the null step's V1 - V0 from every weight of that side, because it holds the droop that leakage into the top plate adds to every phase. The major-carry DNL of segment k is then (W_k - (W_lsb0 + ... + W_lsb5)) / LSB - 1, with the LSB taken as the sum of all 21 weights over 1023.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| Segment step at TESTOUT | 93.1 | 86.2 | 86.0 | 99.0 | 99.1 | mV |
| LSB 0 step at TESTOUT | 1.46 | 1.35 | 1.35 | 1.55 | 1.55 | mV |
| Major-carry DNL, worst of six mismatch samples | 0.18 | 0.18 | 0.18 | 0.19 | 0.19 | LSB |
| Settling error 10 us after a step, 50 pF | 0.36 | 0.33 | 0.30 | 0.40 | 0.62 | uV |
| Buffer phase margin, worse end of the input range | 78.6 | 82.5 | 86.8 | 73.9 | 70.5 | deg |

![Test sequence at the test pin](plots/test_sequence.png)

The DNL and settling figures were taken with 100 pA drawn from each top plate, the most that the pad ring may leak into TOP_P or TOP_N at 125 C. The null step removes its droop, about 1.1 mV a phase. The test buffer draws about 145 uA while TEST is high, and nothing from VDD while TEST is low, when its IBIAS pin is held at VSS (the bench's 10 uA then flows to VSS).

## Plots

The plots are made by doc/plots/make_plots.py (`make plots`) from the waveforms of the last `signoff run signoff/scpa.toml`, at tt on the schematic netlists, and are committed as generated files.
