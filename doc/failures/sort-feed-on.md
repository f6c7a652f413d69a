# Wafer sort: the top-plate feed stayed on at sort

The DC feed of the top plates, 200 kohm of res_high_po from VDD to each top plate, had no switch. It stayed on the top plates at sort, where the network is not attached and nothing blocks its DC. Once RST opened, each floating top plate (about 2.2 pF) charged towards VDD with a time constant of about 0.44 us, so the step of a weight decayed within about 2 us, long before the tester's reading. On the whole die with the sequencer at TCK 100 kHz (testbench sort at tt on commit 9562fb4, nominal die, extracted array, other blocks schematic) the top plates stood at 1.41 V at the end of the first reset phase instead of VCM, the segment step read 0.6 uV against about 79 mV, and the major-carry DNL read 136.9 LSB.

No testbench showed it, because linearity, settle, testpin_noise and buffer_ac left the feed out, and whole took it off the top plates through ideal switches together with the board until transmit. The feed was placed in a testbench include rather than in a netlist of the die.

Fix: top_feed places a thick-oxide PMOS (pfet_g5v0d10v5, W 4 um, L 0.5 um) at the VDD end of each feed resistor, with its gate on TEST. It is on in transmit and open at sort. Thick oxide keeps its leakage at sort under 20 pA at ff and 125 C, where a 1.8 V PMOS of the same width leaks about 0.1 uA and would lift a floating top plate by about 1 V in a phase. Every analog block on the die is now in spice/scpa_die.spice with its pads, and every testbench of the core instantiates it, with only the sequencer, the probe card, the tester, the package and the board around it. The sort testbench, with the row sort_carry_dnl, runs the sequencer on that die and reads every weight.

With the switch, the CI run of commit 42de59f read a segment step of 79.25 mV and a major-carry DNL of 0.22 LSB at tt in the sort testbench, and at most 0.28 LSB at any corner, with a null step of 0.87 mV at ff_hot. The linearity testbench, on the same die with six mismatch samples a corner, gave at most 0.39 LSB. Output power, efficiency, DC power and the protection's bias in transmit moved by less than 0.01 dB, 0.1 point, 0.1 mW and 2 mV from the CI run of commit 5531936, because the switch adds at most 5.5 kohm to the 200 kohm feed.
