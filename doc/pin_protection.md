# Top-plate pin protection

TOP_P and TOP_N carry the array's top plates off the core, so each pin has ESD protection of its own (subcircuit `top_pin` in spice/top_pin.spice). It is built from the same banks as the kit's analog pad, where one bank is five 50 um^2 diodes. Three banks in series run from the pin to VSS (n+ to pwell diodes) and three to the pad ring's supply vddio (p+ to nwell diodes). The upper two banks to VSS sit in isolated pwells over deep nwell tied to vddio, and the lower two banks to vddio sit in floating nwells.

A stack of three is allowed because no MOS gate or junction of the core touches a top plate. Only MIM plates and the 200 kohm poly test taps do. The stack widens the window in which the pin does not clamp to three diode drops on each side, and it cuts the pin's capacitance to about 40 % of the kit's pad.

## Operating window

The top plates swing up to about 2.5 V around their DC level at code 1023 (tx testbench of the CI run of commit edeb3a4), so the network sets that level near VDD (see Network and DC level below). A bank counts as conducting once it passes 1 uA, which is under 1e-4 of the top plate's RF current. The table gives the pin voltage at which a whole stack passes 1 uA and 10 nA, from DC sweeps of `top_pin` alone on the kit's typical models, in decks that the project does not keep. The capacitance and leakage below come from the same decks.

| Temperature | vddio | 1 uA to VSS | 10 nA to VSS | 10 nA to vddio | 1 uA to vddio | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| -40 C | 3.0 to 3.6 | -1.69 | -1.39 | above vddio + 2 | above vddio + 2 | V |
| 25 C | 3.3 | -1.37 | -0.99 | 4.85 | above vddio + 2 | V |
| 125 C | 3.0 | -0.88 | -0.37 | 3.42 | 4.07 | V |
| 125 C | 3.6 | -0.88 | -0.37 | 4.02 | 4.67 | V |

The transmit testbenches print the extremes of both top plates (top_min_v, top_max_v) and the largest forward bias on any bank of either pin (protection_forward_v). That bias must stay below the bias at which one bank passes 1 uA:

| Temperature | Bank to VSS | Bank to vddio | Unit |
| --- | --- | --- | --- |
| -40 C | 0.56 | 0.82 | V |
| 25 C | 0.46 | 0.68 | V |
| 125 C | 0.29 | 0.36 | V |

The tx testbench takes these extremes over the whole burst, from the step to code 1023 onwards, so the overshoot of the envelope at the start of a burst is included. doc/failures/top-pin-burst-start.md describes what that overshoot did to SUB before bursts started from code zero.

The testbenches also print the peak current in the protection's supply legs (protection_peak_ua, from 0 V probes in the testbench). That peak is almost all displacement current of the junctions, 2.6 to 3.4 mA at code 1023 over the five corners (tx testbench of the CI run of commit edeb3a4), and says nothing about conduction.

## Capacitance and leakage

| Figure | Value | Unit |
| --- | --- | --- |
| Capacitance of one pin at 0.9 V, both stacks | 0.145 | pF |
| Same for the kit's analog pad (one bank each way) | 0.36 | pF |
| Leakage into the top plate at 0.9 V, 125 C, vddio 3.0 to 3.6 V | 0.16 | nA |
| Leakage into the top plate at 0.9 V, 25 C | about 2 | pA |

The leakage flows into the top plate, because the reverse current of the p+ to nwell banks grows fastest with temperature. At wafer sort the linearity and settle testbenches carry the protection and add the 100 pA that the datasheet allows for the rest of the pad, in the same direction, so the top plates see at least the larger of the two at every corner. The null step then rises by 0.91 mV a phase at tt and 1.95 mV at ss_hot (`signoff sim signoff/scpa.toml linearity`, schematic netlists with the extracted array), and the major-carry DNL stays at 0.34 LSB or less over the six samples at both corners.

## Network and DC level

The network (spice/network.spice) blocks DC at each top plate with 20 pF, and `network_bias` feeds each top plate from VDD through 50 kohm of res_high_po. Together with the core's reset taps to VCM, this holds the top plates at about 0.91 VDD, near the middle of the window at 125 C. The DC level stays below VDD, as the test taps and select switches require. By the resistor values, the reset taps then pull VCM up to about 0.54 VDD in transmit.

The load at the top plates is 72 ohm differential. This raises the network's quality factor to recover what the protection (0.145 pF) and the extracted wiring of the array (about 0.18 pF) take from the switched share of each top plate, about 1.5 dB together.

## ESD

Every bank in a stack carries the full discharge current, so a stack clamps at about three times the voltage of one bank. On the kit's models the stack holds +10.7 V towards vddio and -11.9 V towards VSS at 1 A, against +3.6 V and -4.0 V for one bank. The diode models are not characterised at these currents, so take those figures as a guide only. During a discharge the clamp voltage appears across the array's MIM dielectric and the poly taps to the substrate. The HBM rating of TOP_P and TOP_N has not been simulated or measured, and it must be qualified on silicon with those two devices as the weakest.

## Model caveats

- The n+ to pwell diodes carry no perimeter. ngspice 45 aborts on the sidewall charge of this model once a junction is 0.1 V forward, so the 102 um sidewall of each diode is folded into its area (63 um^2).
- The junctions of the isolated pwells and floating nwells are left out. The kit's well diodes resolve their current only to about 10 uA in this ngspice, and a stack with them finds no operating point. In silicon these wells add capacitance at the middle nodes of each stack, which shifts more of the swing onto the bank next to the pin, and add leakage. The layout must be extracted and the window checked again.
- Both kinds of diode are taken from the model set's legacy diode cards. Its subcircuit forms scale their series resistance to about 1e-11 ohm, which leaves ngspice unable to resolve leakage-sized currents.
- At 25 C and below the reverse currents lie under the simulator's gmin, so the middle nodes of each stack sit at an even share of its DC voltage. In silicon they settle where the leakage of the banks balances, which can put more of the DC bias on one bank.
