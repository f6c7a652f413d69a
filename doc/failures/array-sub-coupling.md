# Capacitor array: SUB_P and SUB_N side by side

The first layout ran the SUB_P and SUB_N buses 0.4 um apart in one row gap through the middle of the sub-array block. The extraction gave 12.7 fF between them. The two sub-array nodes swing in opposite directions in transmit, so this coupling counts twice there and once in test mode, and the carry read at the test pin would differ from the transmit carry by about 1 LSB.

Fix: SUB_P has its bus under the block and SUB_N over it, in gaps of their own, and the SUB tracks of each column lie on the side of its neighbour of the same half. Where sub-array columns of opposite halves meet, a met4 VSS line runs between them. The extraction gives 0.04 fF from SUB_P to SUB_N.
