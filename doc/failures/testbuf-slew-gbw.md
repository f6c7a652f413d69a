# Test buffer: slew rate against GBW

A plain low-VT input pair in weak inversion (gm/Id about 22) could not give a GBW of 1.5 MHz together with a slew rate above 1 V/us. The ratio of slew rate to GBW is set by gm/Id of the pair, and running the pair in strong inversion would have lost the input range at ss_cold.

Fix: the tail is split into two 5 uA sources joined by a res_high_po of about 10 kohm. The resistor halves the pair's transconductance without a DC drop, so the Miller capacitor can be smaller for the same GBW and the slew rate rises to 1.4 V/us or more at every corner.
