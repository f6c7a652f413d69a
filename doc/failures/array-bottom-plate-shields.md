# Capacitor array: coupled bottom-plate buses make the weights code-dependent in transmit

The first layout ran the 21 bottom-plate buses of each half side by side on met2 at 0.14 um spacing over the whole width, and up to eight met1 tracks side by side in each channel. The extraction (`signoff extract signoff/cap_array.toml`, then `python3 layout/couplings.py`) gave 52 to 54 fF between neighbouring segment buses, 14 fF between segments 1 and 12 through a channel, 46 to 48 fF between LSB 3 and LSB 4, and 71 pairs of bottom plates above 3 fF. A driver charges the coupling to a neighbour that stays still, but not to one that toggles with it, so each segment's edge, and its phasor at 915 MHz, depended on the code. At tt the phase of the output moved from -60.1 degrees at code 64 to -52.2 degrees at code 1023, and the transmit carry at tt was 0.75 LSB.

The next attempt put a VSS line between every two buses and beside every channel track, LSB lines included. It brought every pair below 3.5 fF and passed `signoff run signoff/cap_array.toml`, but the LSB group then carried 735 fF of fixed wiring against 245 fF before. At code 63 all LSB lines toggle together, so their mutual coupling had cost the drivers nothing there, and the LSB slices were sized for that light load. The sub-array lagged a segment by about 14 degrees and read 4 to 9 LSB light.

Fix: only the segment wiring is shielded. A met2 VSS line lies between every two segment buses and between segment 15 and LSB 0, and a met1 VSS line lies between each segment's channel track and its neighbours. The columns moved from 9.2 to 11.2 um pitch to make room, and the trim was sized again. The LSB lines keep their mutual coupling, which is the same at every carry.

| Extracted, P half | Unshielded | Every line shielded | Segments shielded |
| --- | --- | --- | --- |
| Largest coupling between two segments | 53.9 fF | 1.7 fF | 1.8 fF |
| Largest coupling between two LSB plates | 45.8 fF | 2.9 fF | 51.7 fF |
| Segment 1, wiring besides TOP | 115 fF | 149 fF | 140 fF |
| LSB group, wiring outside the group and SUB | 245 fF | 735 fF | 287 fF |
| TOP_P wiring | 260 fF | 302 fF | 292 fF |

| array_rf, extracted array | carry_63_lsb | carry_127_lsb | carry_511_lsb | dnl_lsb | phase_step_deg |
| --- | --- | --- | --- | --- | --- |
| Unshielded, tt | 0.16 | 0.75 | 0.53 | 0.75 | 0.30 |
| Every line shielded, tt | 4.06 | 4.88 | 5.09 | 5.09 | 13.6 |
| Every line shielded, ss_cold | 7.43 | 8.40 | 8.67 | 8.67 | 14.9 |
| Segments shielded, tt | 0.39 | 0.27 | 0.27 | 0.39 | 0.66 |
| Segments shielded, ss_cold | 0.63 | 0.48 | 0.67 | 0.67 | 0.24 |

The carry at ss_cold is still above the 0.5 LSB of array_rf_carry, and the output phase still moves by 10.2 degrees from code 64 to code 1023 there (3.9 degrees at tt, 8.0 degrees at tt before the shields), so part of the code dependence lies outside the bottom-plate wiring. The coupling between LSB bits still makes their load depend on the code below the carries (31 to 32, for example), which no row reads. Shielding those lines too needs LSB slices sized for the fixed load.

The segment shields were then taken out again. Their coupling to VSS is fixed load that every segment driver charges in every carrier period, and the whole signoff run with them (.ci/run on a clean clone) gave 40.4 mW of DC power at tt, against the specification's 40 mW, and 19.3 % system efficiency at ff_hot, against 20 %. The array is back to the unshielded routing, whose transmit carry stays open in signoff/pending. A fix must make the load of each segment independent of its neighbours without adding load that the drivers charge, for example by wider spacing between the segment buses instead of shields.

After the bottom plates were rerouted for low and equal wiring resistance (doc/failures/array-bottom-plate-wiring.md), with the package and the decoupling in, the CI run of commit 5531936 gave a transmit carry of 0.85 LSB at ss_hot (at the carry from 63 to 64) and 0.77 LSB at ss_cold (127 to 128), and 0.27 LSB or less at tt, ff_cold and ff_hot. The rerouting was not aimed at the carry, and the row stays open.
