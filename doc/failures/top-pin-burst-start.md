# Top-plate pins: envelope overshoot at the start of a burst

With the protection and the 72 ohm network, the tx run at ss_hot misses the row sub_node_low. SUB reaches -0.71 V, against the -0.3 V that keeps the drain junction of the SUB switch off. A scratch copy of the tx testbench that wrote SUB and the top plates over time shows where it happens. The top plates overshoot to -0.66 V in the first 5 ns of the burst, while the network's quality factor of about 2.4 builds up the envelope, and SUB follows them through the bridge to -0.70 V. SUB stays below -0.3 V until about 40 ns and then settles at -0.14 V, as the SUB switch restores its DC level to VCM. The top plates themselves stay inside the protection's 1 uA window (-0.88 V at 125 C) throughout.

Most of the undershoot came from how that testbench started the burst. It applied code 1023 from the operating point, with the carrier still at zero, so the LSB bottom plates began at a static level and their average fell by about VDD/2 when the carrier started. SUB follows that average through the 63 LSB units, and the SUB switch needs up to 70 ns to restore it. In use, a burst starts from idle at code zero, with every bottom plate held at VSS, so the average of the LSB bottom plates rises when the code steps up, and SUB starts high.

Fix: the tx testbench starts every burst from code zero with the carrier running and steps to code 1023 at 5 ns, and the datasheet asks for that start. The extremes of SUB, the taps, the top plates and the protection are taken over the whole burst, its start included. At ss_hot SUB then stays between 0.58 and 2.40 V, and no protection bank is forward biased by more than 0.11 V (`signoff sim signoff/scpa.toml tx --corner ss_hot`, schematic netlists with the extracted array). A lower quality factor was not needed.

The datasheet asked for a start from code zero but gave no wait after power-up. The top plates' DC level settles with a time constant of about 2.2 us, so a burst soon after power-up swings them about a level still near ground. A scratch copy of the tx testbench at tt with VDD and VDDIO ramped in 10 ns and code 1023 from 30 ns held the top plates' mean at 0.12 to 0.14 V from 100 to 145 ns, took them to -2.37 V, and forward biased a bank to VSS by 0.59 V against the 0.46 V at which it passes 1 uA (circuits of commit beef071, extracted array, other blocks schematic). The datasheet now asks for at least 11 us, five time constants, between power-up and the first burst.
