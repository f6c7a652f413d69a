# Driver slices: LSB weights at 915 MHz

Matching the 50 % delay of the LSB slices to the MSB slice is not enough in transmit. The first LSB 5 switch drove its 254 fF load with BP edges of 84 and 60 ps, so the 915 MHz component of its bottom plate was 2.6 % below that of an MSB segment. The sub-array then stood about 0.9 LSB off at the major carry at tt and 2.1 LSB at the slow corners. A first resizing for power, which sized the switches for delay alone, slowed the BP edges to 100 to 170 ps and made it 2.8 LSB.

The fundamental of every BP was measured in a scratch copy of the slice_delay bench, which the project does not keep. The switches were then sized for their BP edges as well as their delay, which holds every bit within 2 % of the MSB slice and the carry at -0.9 LSB at tt, -2.0 LSB at ss_hot and ss_cold and -0.5 LSB at the fast corners.

This carry is the transmit-mode carry, which the static test-pin DNL does not see. It stays open in signoff/pending under array_rf until a bench measures it from AC weights at 915 MHz.
