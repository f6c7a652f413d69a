# Carrier receiver: carrier ripple in test mode

With TEST gated in the last NAND, the carrier kept switching the NAND's other input and coupled through the gate-drain capacitance of the output devices onto a CK held high by a 1 um PMOS. The slices saw 120 mV peak-to-peak of 915 MHz ripple while the array should have been static.

Fix: TEST gates the clock one stage earlier, in a NOR whose TEST PMOS sits next to its output, so the last stage is an inverter with a static input. The ripple is below 2 mV.
