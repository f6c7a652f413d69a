# Capacitor array: TOP wiring beside LSB wiring

With the bridge and SUB fixes in place, the extraction still gave 1.46 fF from TOP_P straight to the LSB bottom plates (0.15, 0.50 and 0.81 fF to LSB 3, 4 and 5). This charge reaches the top plate without the bridge, so the sub-array read about 1 LSB heavy at the major carries. Three places caused it: the met3 plates of the bridge units faced the LSB plates of the next row 1.2 um away, the TOP buses lay 3.5 um from the last bottom-plate buses (those of LSB 3 to 5), and the TOP tracks ran beside the unshielded channels.

Fix: a met3 VSS line fills the row gap between each bridge row and the LSB rows, a met3 VSS shield covers every channel, and a met3 VSS plane covers the bottom-plate buses, with the TOP buses outside it. The extraction gives 0.14 fF (P) and 0.16 fF (N) from TOP to the LSB plates, about 0.1 LSB, which the trim takes into account.
