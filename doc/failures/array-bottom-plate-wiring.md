# Capacitor array: wider bottom-plate buses coupled to VSS and to the top plates

The bottom-plate buses were 0.3 um of met2, 118 to 222 um long and fed from their left end, so a segment saw 33 to 47 ohm of wiring (layout/wiring.py on the earlier drawing) in series with its 88 ohm switch. The rerouting feeds each bus near the array's centre through a met1 riser and widens the buses of the outer segments to 1.45 to 2.0 um. Three steps of it failed before the drawing in doc/layout.md.

| Step | Cause | Seen in |
| --- | --- | --- |
| Wide buses under the met3 VSS plane | The plane over the bus band faced 1.5 to 2 um of met2 instead of 0.3 um, and the mean capacitance of a bottom plate to VSS and the substrate rose from 28 to 42 fF. That is fixed load that every driver charges each period. | `signoff extract signoff/cap_array.toml`, then `python3 layout/couplings.py` |
| Plane replaced by met3 strips under each TOP track | The TOP tracks still crossed the buses to reach the TOP buses outside, and the LSB plates coupled 4.6 fF straight to TOP (0.14 fF before). The bridge trim then asked for fingers of -0.76 um, and `make trim` stopped. | `make trim` |
| Channel tracks at 0.6 um pitch | The VSS shield over the widened channel came within 0.5 um of the previous column's capm (capm.11 asks 1.34 um) and overlapped a trim pad, which shorted SUB_P to VSS. | `signoff run signoff/cap_array.toml --only drc,lvs` |
| TOP buses next to the first bottom-plate bus | With the TOP buses moved inside, the bus of segment 1 ran 0.7 um beside the TOP bus of the other half and coupled about 4 fF to it. Both halves step together at sort, so segment 1 read 3 LSB heavy, and array_dnl failed at 2.1 to 3.2 LSB. | `signoff run signoff/cap_array.toml` |
| TOP buses of a side 0.5 um apart | Side by side, TOP_P and TOP_N coupled 28.8 fF (15.7 fF before), which counts twice for the differential signal. At ss_hot the tx bench gave 7.58 dBm and 24.4 % system efficiency, against 7.76 dBm and 25.2 % with the buses as in the earlier step. | `signoff sim signoff/scpa.toml tx --corner ss_hot -j 1` |
| Channel tracks under the other half's TOP bus | The met1 tracks of the central columns crossed the TOP bus of the other half, which spans only those columns, and each LSB plate coupled 0.11 to 0.16 fF to it. At sort the sub-array then read about 0.5 LSB heavy, and array_dnl failed at 0.44 to 0.67 LSB. | `signoff run signoff/cap_array.toml` |

Fix: the TOP buses run between the array and the bottom-plate buses, so no TOP track crosses a bottom-plate bus or riser and no plane is needed over the buses. The two TOP buses of a side lie 2.5 um apart, a VSS rail on met3 and a 3.5 um gap separate them from the first bus, and a VSS sheet on met2 lies under the other half's TOP bus and the tracks that run to it, where the channel tracks cross them. TOP_P and TOP_N then couple 14.2 fF, each LSB plate 0.15 fF or less to its own TOP and 0.05 fF or less to the other, and segment 13 0.06 fF to the other half's TOP. The channel tracks stay at 0.5 um pitch and 0.36 um width. `signoff run signoff/cap_array.toml` then passes, with array_dnl at 0.24 to 0.38 LSB.

The rerouting still adds load. In the final extraction a segment's bottom plate has 33.3 fF to VSS and the substrate on average (29.1 fF before) and 121 fF to the other bottom plates (99 fF before), most of it where the risers and channel tracks cross the wider buses.
