# Test switches: SUB and tap nodes beyond the device ratings in transmit

RST stays high in transmit, so the SUB reset switches are on while the sub-array node swings with the LSB bottom plates and the top plate. The first SUB switch was a transmission gate of 1.8 V devices (W 0.42 um, L 0.5 um). A tx run at code 1023 put SUB_P between 0.02 and 2.45 V at ff_cold, so the PMOS held 2.45 V from gate to drain against its 1.8 V oxide, and its drain junction was forward biased by 0.47 V in every carrier period. The select taps, which end in the open select switches, followed the top plate through 200 kohm and swung from -0.49 to +0.51 V, which forward biased the NMOS drains there.

Fix: each SUB switch is a single thick-oxide native NMOS (nfet_05v0_nvt, W 0.42 um, L 0.9 um) with its gate on RST. It needs no PMOS, because its threshold is near zero, and it is rated for the whole SUB swing. Its on resistance is 17 to 80 kohm over the corners, and the load that it puts on SUB at 915 MHz differs by 0.8 fF at tt and 1.0 fF at ff_cold between transmit and test mode (AC run of the testsw netlist alone). Each select tap node now has 0.1 pF of MIM to VSS, which holds it within 15 mV of its DC level in transmit and adds 20 ns to the tap's time constant at sort.

The switches also rectify a little, since the on NMOS conducts more while SUB is low than while it is high, and each burst starts with a transient in which SUB and VCM settle to their new levels. With the first 100 kohm divider the VCM time constant was about 53 ns, so a burst dragged VCM from 0.54 to 0.18 V at ss_hot, and SUB reached -0.56 V. The divider is now 20 kohm on each side, which costs 80 uW and settles VCM in about 16 ns.

The tx bench prints the lowest and highest voltage of SUB_P, SUB_N and every tap node over the whole burst, from the start of the carrier, and the project's rows sub_node_low, sub_node_high and tap_excursion hold them at every corner. At tt (`signoff sim signoff/scpa.toml tx --corner tt`, schematic, network DC level 0 V) SUB swings from 0.10 to 2.32 V and the select taps stay within 15 mV of ground.
