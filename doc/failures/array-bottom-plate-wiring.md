# Capacitor array: wider bottom-plate buses coupled to VSS and to the top plates

The bottom-plate buses were 0.3 um of met2, 118 to 222 um long and fed from their left end, so a segment saw 33 to 47 ohm of wiring (layout/wiring.py on the earlier drawing) in series with its 88 ohm switch. The rerouting feeds each bus near the array's centre through a met1 riser and widens the buses of the outer segments to 1.45 to 2.0 um. Three steps of it failed before the drawing in doc/layout.md.

| Step | Cause | Seen in |
| --- | --- | --- |
| Wide buses under the met3 VSS plane | The plane over the bus band faced 1.5 to 2 um of met2 instead of 0.3 um, and the mean capacitance of a bottom plate to VSS and the substrate rose from 28 to 42 fF. That is fixed load that every driver charges each period. | `signoff extract signoff/cap_array.toml`, then `python3 layout/couplings.py` |
| Plane replaced by met3 strips under each TOP track | The TOP tracks still crossed the buses to reach the TOP buses outside, and the LSB plates coupled 4.6 fF straight to TOP (0.14 fF before). The bridge trim then asked for fingers of -0.76 um, and `make trim` stopped. | `make trim` |
| Channel tracks at 0.6 um pitch | The VSS shield over the widened channel came within 0.5 um of the previous column's capm (capm.11 asks 1.34 um) and overlapped a trim pad, which shorted SUB_P to VSS. | `signoff run signoff/cap_array.toml --only drc,lvs` |
| TOP buses next to the first bottom-plate bus | With the TOP buses moved inside, the bus of segment 1 ran 0.7 um beside the TOP bus of the other half and coupled about 4 fF to it. Both halves step together at sort, so segment 1 read 3 LSB heavy, and array_dnl failed at 2.1 to 3.2 LSB. | `signoff run signoff/cap_array.toml` |
| Channel tracks under the other half's TOP bus | The met1 tracks of the central columns crossed the TOP bus of the other half, which spans only those columns, and each LSB plate coupled 0.11 to 0.16 fF to it. At sort the sub-array then read about 0.5 LSB heavy, and array_dnl failed at 0.44 to 0.67 LSB. | `signoff run signoff/cap_array.toml` |

Fix: the TOP buses run between the array and the bottom-plate buses, so no TOP track crosses a bottom-plate bus or riser and no plane is needed over the buses. A 1.5 um VSS rail on met3 and a 6.5 um gap separate the TOP buses from the first bus, and a VSS sheet on met2 lies between the channel tracks and the TOP buses that they cross. Each LSB plate then couples 0.01 to 0.05 fF to either TOP, and segment 13 0.06 fF to the other half's TOP. The channel tracks stay at 0.5 um pitch and 0.36 um width. `signoff run signoff/cap_array.toml` then passes, with array_dnl at 0.23 to 0.37 LSB.

The rerouting still adds load. In the final extraction a segment's bottom plate has 32.5 fF to VSS and the substrate on average (29.1 fF before) and 120 fF to the other bottom plates (99 fF before), most of it where the risers and channel tracks cross the wider buses.
