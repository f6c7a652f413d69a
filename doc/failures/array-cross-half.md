# Capacitor array: TOP of one half over the SUB bus of the other

The first linearity run on the extracted array (`signoff sim signoff/scpa.toml linearity --corner tt`) gave a major-carry DNL of 0.65 to 0.74 LSB, against 0.13 to 0.21 LSB from array_dnl, which then stepped one half at a time. At sort one enable steps the same weight on both halves, so the SUB node of the N half rises with the P half's LSBs, and every fF from SUB_N to TOP_P adds about 0.55 LSB of sub-array weight on the P side. The extraction gave 0.90 fF from SUB_N to TOP_P and 0.68 fF from SUB_P to TOP_N. Most of it came from the TOP tracks of the bridge columns, which cross the row gap that carries the other half's SUB bus. In transmit the N half runs on the other carrier phase, so the same coupling makes the sub-array light by as much.

Fix: the SUB buses run on met2, the channel shields pass over them unbroken, and where a TOP track crosses the other half's bus, a VSS patch on met3 lies between the two, tied to the nearest channel shield. The extraction gives 0.17 fF (SUB_N to TOP_P) and 0.13 fF (SUB_P to TOP_N), and array_dnl now steps both halves at once, as the test sequence does.
