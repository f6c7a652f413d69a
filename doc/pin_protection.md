# Top-plate pin protection

TOP_P and TOP_N carry the array's top plates off the die, so each pin has ESD protection of its own (subcircuit `top_pin` in spice/top_pin.spice). It is built from the same banks as the kit's analog pad, where one bank is five 50 um^2 diodes. Four banks in series run from the pin to VSS (n+ to pwell diodes) and four to the pad ring's supply vddio (p+ to nwell diodes). The upper three banks to VSS sit in isolated pwells over deep nwell tied to vddio, and the lower three banks to vddio sit in floating nwells.

A stack of four is allowed because no MOS gate or junction of the core touches a top plate. Only MIM plates and the 200 kohm poly test taps do. The stack widens the window in which the pin does not clamp to four diode drops on each side, and it cuts the pin's capacitance to about 30 % of the kit's pad.

VDD and vddio are independent supplies, so the window must hold at every pairing of the two. The narrowest case is vddio at 3.0 V with VDD at 1.98 V and 125 C, where the top plates swing furthest and the stack to vddio has the least room. Every extreme corner of the sign-off takes vddio at 3.0 V for this reason.

## Operating window

A bank counts as conducting once it passes 1 uA, which is under 1e-4 of the top plate's RF current. The design testbench pin_window sweeps `top_pin` alone and gives the pin voltage at which a whole stack passes 1 uA and 10 nA. The diode models have no process corners, so the window depends on temperature and vddio alone. The figures come from `signoff sim signoff/scpa.toml pin_window` at tt, ss_cold and ff_hot, and at ff_hot with vddio at 3.6 V (`--at vddio=3.6`), on commit 86e14ef.

| Temperature | vddio | 1 uA to VSS | 10 nA to VSS | 10 nA to vddio | 1 uA to vddio | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| -40 C | 3.0 | -2.25 | -1.85 | 5.76 | 6.27 | V |
| 25 C | 3.3 | -1.83 | -1.32 | 5.37 | 6.02 | V |
| 125 C | 3.0 | -1.18 | -0.55 | 3.53 | 4.42 | V |
| 125 C | 3.6 | -1.18 | -0.49 | 4.16 | 5.02 | V |

One bank passes 1 uA at these forward biases (pin_window, same runs):

| Temperature | Bank to VSS | Bank to vddio | Unit |
| --- | --- | --- | --- |
| -40 C | 0.56 | 0.82 | V |
| 25 C | 0.46 | 0.68 | V |
| 125 C | 0.29 | 0.36 | V |

The rows protection_off_hot, protection_off_typical and protection_off_cold hold the largest forward bias on any bank of either pin (protection_forward_v in the transmit testbenches) below the lower of the two figures at each temperature. At 125 C and vddio 3.0 V this leaves the top plates a window of -1.16 V to 4.16 V, 5.32 V wide. At ff_hot they swing about 4.8 V peak to peak at code 1023, so their DC level must sit near the middle of that window.

## Network and DC level

The network (spice/network.spice) blocks DC at each top plate with 20 pF, and top_feed (spice/top_feed.spice), on the die, feeds each top plate from VDD through 200 kohm of res_high_po, the same device as the core's reset taps. With the reset taps to VCM, the resistors alone would set the top plates at 0.756 VDD, and because both are the same device that ratio holds over the resistor corners and temperature. The transmission gate of each reset tap sits in series with its 200 kohm and is only weakly on near mid-rail, so the feed from VDD raises the level above the ratio, most at the slow, cold corner: 0.765 VDD (1.51 V) at ff_hot, the middle of the window above, 0.780 VDD at tt and 0.835 VDD at ss_cold (the operating points in the table under Swing in transmit). The DC level stays below VDD, as the test taps and select switches require. By the resistor values alone, the reset taps would pull VCM up to 0.512 VDD in transmit.

A thick-oxide PMOS (pfet_g5v0d10v5, W 4 um, L 0.5 um) sits at the VDD end of each feed resistor with its gate on TEST. In transmit it is on and adds 3.7 kohm at tt, 5.5 kohm at ss and 125 C and 3.4 kohm at ff and 125 C. At sort TEST opens it, because the top plates float there and must hold each weight's step for a whole phase. Off, with its drain at mid-rail, it leaks 0.9 pA at tt and 20 pA at ff and 125 C into the top plate, which adds to the protection's leakage and which the null step removes. A 1.8 V PMOS of the same width would leak about 0.1 uA there. These figures come from DC runs of one switch in a deck that the project does not keep. The swing table below gives the extremes of the switch's drain in a burst.

The DC level settles through 100 kohm and the DC block, with a time constant of about 2.2 us, which sets the wait after power-up that the datasheet gives under Code and carrier. A burst starts from code zero with every bottom plate at VSS, so its first edges lift the average of the top plates by up to 0.1 V, and that lift decays over the next few microseconds. The highest top-plate voltage therefore falls at the start of a burst, and the lowest at steady state.

## Swing in transmit

The tx testbench starts each burst from code zero, holds code 1023 for 100 ns and then code 512 for 50 ns. It reads the extremes over the whole burst, which include its start, and over the last 40 ns of code 1023. The top plates' DC level has not settled in that time, so their steady extremes are the extremes of that window less the offset of its mean from the operating point. The bias network is linear and passes no DC at steady state, so the offset is exact, and it divides evenly over the four banks of each stack. The table comes from the tx testbench of the CI run of commit 42de59f (extracted array, other blocks schematic), with vddio at 3.3 V at tt and 3.0 V at every other corner. The drain of each feed switch sits on its well at VDD, so its rise above VDD is that junction's forward bias, and at steady state it stays within the figures of the burst's start.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
| --- | --- | --- | --- | --- | --- | --- |
| DC level of the top plates (operating point) | 1.40 | 1.27 | 1.35 | 1.52 | 1.51 | V |
| Highest top-plate voltage in a burst | 3.89 | 3.34 | 3.48 | 4.07 | 3.99 | V |
| Lowest top-plate voltage in a burst | -0.91 | -0.67 | -0.54 | -1.07 | -1.01 | V |
| Highest top-plate voltage at steady state | 3.63 | 3.09 | 3.22 | 3.88 | 3.80 | V |
| Lowest top-plate voltage at steady state | -0.84 | -0.53 | -0.48 | -0.92 | -0.87 | V |
| Largest forward bias on a bank in a burst | 0.227 | 0.167 | 0.135 | 0.269 | 0.252 | V |
| Largest forward bias on a bank at steady state | 0.210 | 0.133 | 0.120 | 0.231 | 0.216 | V |
| Limit of that bias (1 uA in one bank) | 0.46 | 0.29 | 0.56 | 0.56 | 0.29 | V |
| Feed switch drain above VDD, start of the burst | 0.037 | 0.035 | 0.038 | 0.026 | 0.031 | V |
| Feed switch drain below VDD, start of the burst | 0.055 | 0.059 | 0.052 | 0.043 | 0.051 | V |

The largest bias falls at the start of a burst, where the envelope overshoots and its first edges lift the top plates' DC level. At ff_hot it leaves 38 mV a bank below the limit, and at steady state 74 mV. That margin holds because the testbenches build the network's capacitors from the kit's MIM device, which follows the die's capacitor corner. With fixed board parts it falls to 4 mV (datasheet, Swing at the pins).

Two scratch copies of the tx testbench that held code 1023 for 500 ns, at ss_hot and ff_cold on the circuits of commit 5531936, gave the same steady extremes of the top plates within 1 mV and the same largest bias within 0.1 mV, although the offset they removed had fallen from 57 to 49 mV. In those runs SUB went on falling after the first 100 ns, to a lowest value of 0.42 V at ss_hot and 0.51 V at ff_cold over the last 40 ns of code 1023 (0.52 and 0.55 V in tx), and to 0.36 V at ss_hot just after the step to code 512. Its limit is -0.3 V.

## Capacitance, leakage and ESD

A fourth bank in each stack lowers the pin's capacitance by about a fifth and raises the voltage at which the stack clamps a discharge by a third. The table compares the two stacks at the same bias, from pin_window at tt with the pin at 0.9 V (`--at top_level=0.9`) on commit 86e14ef and, for three banks, on the protection of the commit before it.

| Figure | Three banks | Four banks | Unit |
| --- | --- | --- | --- |
| Capacitance of one pin at 0.9 V, 915 MHz | 144 | 112 | fF |
| Clamp voltage at 1 A towards vddio, supplies at 0 V | 10.7 | 14.3 | V |
| Clamp voltage at 1 A towards VSS | -11.9 | -15.8 | V |
| Window at 125 C, vddio 3.0 V, 1 uA a stack | -0.88 to 4.07 | -1.18 to 4.42 | V |

The 32 fF saved on each pin is about 1.5 % of the 2 pF that the series coils resonate with. Together with the lighter DC feed of 200 kohm it raised the output power from 10.25 to 10.37 dBm at ff_hot and from 7.84 to 8.04 dBm at ss_hot (tx at those corners on commit 86e14ef, before the package and the wiring resistance were added, extracted array and schematic blocks). During a discharge the clamp voltage appears across the array's MIM dielectric and the poly taps to the substrate, so the fourth bank costs ESD robustness. The diode models are not characterised at these currents, so take the clamp voltages as a guide only. The HBM rating of TOP_P and TOP_N has not been simulated or measured, and it must be qualified on silicon with the MIM dielectric and the poly taps as the weakest devices.

| Figure | Value | Unit |
| --- | --- | --- |
| Capacitance of one pin at 0.756 VDD, the resistors' ratio, 125 C | 108 to 129 | fF |
| Leakage into the top plate at 0.756 VDD, 125 C, vddio 3.0 to 3.6 V | 0.11 to 0.15 | nA |
| Leakage into the top plate at 0.756 VDD, 25 C | under 1 | pA |

The leakage flows into the top plate, because the reverse current of the p+ to nwell banks grows fastest with temperature. At wafer sort every sort testbench carries the protection and the open feed on the die, and linearity and settle add the 100 pA that the datasheet allows for the rest of the pad, in the same direction, so the top plates see at least the larger of the two at every corner. The null step removes the rise that this leakage causes in each phase.

## Model caveats

- The n+ to pwell diodes carry no perimeter. ngspice 45 aborts on the sidewall charge of this model once a junction is 0.1 V forward, so the 102 um sidewall of each diode is folded into its area (63 um^2).
- The junctions of the isolated pwells and floating nwells are left out. The kit's well diodes resolve their current only to about 10 uA in this ngspice, and a stack with them finds no operating point. In silicon these wells add capacitance at the middle nodes of each stack, which shifts more of the swing onto the bank next to the pin, and add leakage. The layout must be extracted and the window checked again.
- Both kinds of diode are taken from the model set's legacy diode cards. Its subcircuit forms scale their series resistance to about 1e-11 ohm, which leaves ngspice unable to resolve leakage-sized currents.
- At 25 C and below the reverse currents lie under the simulator's gmin, so the middle nodes of each stack sit at an even share of its DC voltage. In silicon they settle where the leakage of the banks balances, which can put more of the DC bias on one bank.
