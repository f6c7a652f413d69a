# Capacitor array: shielded bottom-plate buses slow the LSB lines

The drawn array runs its 21 bottom-plate buses of each half side by side on met2 at 0.14 um spacing over the whole width, and up to eight met1 tracks side by side in each channel. In the extraction (`signoff extract signoff/cap_array.toml`, then `python3 layout/couplings.py`) neighbouring segment buses couple by 52 to 54 fF, LSB 3 to LSB 4 by 46 to 48 fF, and 71 pairs of bottom plates couple by more than 3 fF. A driver charges the coupling to a neighbour that stays still, but not to one that toggles with it, so each weight's edge, and its phasor at 915 MHz, depends on the code. This is the likely reason why the transmit carry (array_rf) is worse with the extracted array than with the schematic one.

The first fix put a VSS line on met2 between every two buses and a VSS line on met1 on either side of every channel track, tied to the met3 plane through a comb and a wide line outside the last bus. The columns moved to an 11.2 um pitch to make room, and the cell grew to 39,892 um^2. It met the coupling target and passed `signoff run signoff/cap_array.toml` (DRC, LVS, the planted fault, and array_dnl at 0.27 LSB), but it failed in transmit.

| Extracted, P half | Unshielded | Shielded |
| --- | --- | --- |
| Largest coupling between two bottom plates | 53.9 fF | 2.9 fF (3.5 fF on N) |
| Pairs above 3 fF, both halves | 71 | 1 |
| Segment 1, wiring besides TOP | 115 fF | 149 fF |
| LSB 0 to 5, wiring to VSS and substrate | 8.7 to 59 fF | 61 to 199 fF |
| LSB group, wiring outside the group and SUB | 245 fF | 735 fF |
| TOP_P wiring | 260 fF | 302 fF |

| array_rf, schematic blocks with the extracted array | carry_63_lsb | carry_127_lsb | carry_511_lsb | dnl_lsb | phase_step_deg |
| --- | --- | --- | --- | --- | --- |
| Shielded, tt | 4.06 | 4.88 | 5.09 | 5.09 | 13.6 |
| Shielded, ss_cold | 7.43 | 8.40 | 8.67 | 8.67 | 14.9 |

Cause: at code 63 every LSB line toggles at once, so the old couplings among the LSB lines cost their drivers nothing. The shields turn all of that into load to VSS, and the LSB group sees three times the wiring it had, while a segment sees 1.3 times. The LSB slices were sized for the light load of the unshielded layout, so the sub-array lags a segment by about 14 degrees and reads 4 to 9 LSB light. Note that per unit the shielded LSB 4 and LSB 5 lines are lighter than a segment (12 and 7 fF against 19 fF), yet they still lag, because the LSB slices drive less per unit than the segment slices.

The routing went back to the unshielded buses. A code-independent layout needs the LSB slices sized again for the larger fixed load on their lines, or LSB wiring spread far enough apart that it couples little without facing VSS closely. Neither was done here.
