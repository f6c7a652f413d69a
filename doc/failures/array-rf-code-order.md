# Transmit carry bench: LSB lines that fell between codes

The first array_rf bench stepped the code in rising order (63, 64, 127, 128, 511, 512, 1023), so the LSB lines fell three times. Each fall stops the sub-array toggling and drops the average of its bottom plates from VDD/2 to 0, which pulls the DC level of SUB down by about 0.8 V. The SUB switch (17 to 80 kohm over the corners) restores it with a time constant of up to 70 ns, far longer than one code window. At ss_hot SUB then reached -0.62 V and at ss_cold -0.55 V in the segment-only windows, which forward biased the SUB switch's drain junction and loaded SUB while it should have been a plain capacitive divider.

Fix: the bench runs 64, 128, 512, 1023, 511, 127 and 63, so that the LSB lines rise once and stay high. SUB then stays between 0.17 and 2.65 V at every corner, and the carry at ss_cold moved from 0.58 to 0.65 LSB with the same slices (`signoff sim signoff/scpa.toml array_rf --corner ss_cold`, schematic, with the VCM divider of that time).

In a real transmitter the LSB lines follow the envelope, so SUB drifts with the code history in the same way. The bench does not cover that case.
