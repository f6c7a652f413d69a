# Driver slices: scaling the LSB slices with their load

The first sizing scaled every device of an LSB slice with its load, the NAND included, up to 2.57 times the MSB slice for LSB 5. Its CK pin reached 8.3 fF against about 3 fF, and the skew to the MSB slice was still 45 ps, because a heavier load can't be matched by scaling once the CK pin is capped.

Fix: every slice keeps the NAND of the MSB slice, with only the EN device widened. LSB 4 and LSB 5 get a NAND 1.15 and 1.4 times larger and a switch smaller than their load ratio. The worst skew is now 0.6 ps at tt (slice_delay).
