# Capacitor array layout

The array is drawn by a Magic Tcl script, layout/cap_array.tcl, which writes build/gds/cap_array.gds. Every capacitor is one unit of cap_mim_m3_1 with a 2.24 um square capm, one MIM device a unit. The units sit on a grid of 26 columns and 18 rows at a pitch of 9.2 um across and 4.2 um up, with wider row gaps where the SUB buses and the screening lines run. The active units fill the inner 24 by 16 positions, and a ring of 84 dummy units, both plates on VSS, surrounds them. The drawn cell is 237.2 by 180.8 um (42,888 um^2), of which the TOP buses, the two bands of bottom-plate buses and their risers take about 55 um of the height.

![Capacitor array: met3 plates and shields, capm, met4 tracks, met1 channels and met2 buses](plots/layout.png)

## Placement

The halves take whole columns in the order P N N P, repeated, which is its own mirror image. Each half has 12 columns of 16 units, and every unit has a partner of the same half and the same weight at the point mirrored through the array's centre. A linear gradient in either direction therefore cancels in every MSB segment, in every LSB bit of two or more units, and in the sub-array of each half (its 63 LSB units and 9 bridge units together).

| Group, each half | Where |
| --- | --- |
| Segments 1 to 12 | the three outer column pairs of the half, each segment in two of them, two units a column |
| Segments 13 to 15 | the central columns, two rows at the bottom and two at the top |
| Bridge, 9 units | the top and bottom rows of the central block, beside the MSB rows |
| LSB 0 and LSB 1 | the rest of those two rows |
| LSB 2 to 5 | the ten rows between, spread by a ruler sequence |

LSB 0 is a single unit and pairs with the ninth bridge unit, so these two groups alone sit off the centre: by 0.09 and 0.61 of a row pitch on the P side. A gradient that changes a unit by g per row pitch then moves the major carry by about 33 g LSB, which is negligible for any gradient of the MIM layer. layout/floorplan.py computes the placement, checks every centroid and writes layout/floorplan.tcl.

## Routing

The capm of every unit faces its floating node, so each met3 bottom plate lands on the driven side. The bridge is the exception the schematic already has: its capm faces SUB and its met3 is TOP.

| Net | Route |
| --- | --- |
| Bottom plates | via2 below the capm, a met2 stub with two via1 cuts and a 0.36 um met1 track in the channel left of the column, to a met2 bus (P buses below the array, N above) |
| Bottom-plate buses | met2, 0.3 to 2.0 um wide at 0.4 um spacing, fed near the array's centre by a 2 um met1 riser that runs out to the port at the cell's edge |
| Bridge bottom plates | a via3 in the corner of the met3 plate, to the TOP track beside it |
| TOP_P, TOP_N | met4 track beside each column, to met3 buses 2.5 um apart between the array and the bottom-plate buses, with a VSS rail on met3 between them and the first bottom-plate bus |
| SUB_P, SUB_N | met4 track on the side of the column that faces its neighbour of the same half, to a met2 bus in the row gap below (SUB_P) or above (SUB_N) the central block |
| VSS | met3 rails along the top and bottom edges of the array and beyond the TOP buses, a met2 sheet under the other half's TOP bus, met3 shield over every channel, met3 lines between the bridge rows and their neighbours, met4 lines between sub-array columns of opposite halves |

Every unit has the same plate, the same via and stub, and a top-plate track along one side at the same distance, so each carries nearly the same wiring parasitic to its own bottom plate: 0.68 to 0.71 fF a unit for the segments, 0.70 to 0.72 fF for LSB 2 to 5, and up to 0.84 fF for the single units of LSB 0 and LSB 1, whose channel tracks cross a SUB bus. The screening keeps the wiring that would upset the carry small. In the final extraction the TOP to LSB plate coupling is 0.14 fF (P) and 0.16 fF (N), SUB_P to SUB_N is 0.06 fF, and SUB of one half couples 0.13 and 0.17 fF to the TOP of the other. Where a TOP track of one half crosses the SUB bus of the other, a VSS patch on met3 lies between them.

## Bottom-plate wiring resistance

Magic's resistance extraction can fail on a cell with no MOS, so the array is extracted for capacitance alone and the resistance of its bottom-plate wiring is computed from the drawing. layout/wiring.py reads build/gds/cap_array.gds with the klayout module, takes the sheet resistance of met1 to met3 and the resistance of each via1 and via2 cut from the kit's typical res corner, and builds a resistor network from each port to every unit's met3 plate. Each bit is its effective series resistance R_eff = c^T G^-1 c / C^2, with G the conductance matrix with the port grounded and c the unit capacitances at their plates, which is the resistance that the driver sees below the carrier frequency. `make wiring` writes the result into spice/array_wiring.spice, one chain of the kit's metal and via resistor models a net, so that the res corners and the temperature coefficients apply. spice/scpa_core.spice places array_wiring between the slices and the array, so every bench through scpa_core carries it, and the model bench measures it at its corner for the real-number model.

The buses are fed near the array's centre, where the units of a segment lie on both sides, so each half of a bus carries half the current. Their widths are chosen so that the 15 segments see about the same resistance: the segments of the outer columns take buses of 1.45 to 2.0 um, and segments 13 to 15, whose units sit in the central columns, take narrow buses. The risers nearest the centre go to the LSB bits and segments 13 to 15, because the segments of the outer columns see the same resistance wherever their riser stands between their units.

| Bit | Units | R_eff, P (ohm) | R_eff, N (ohm) | Farthest unit, P / N (ohm) | Before the rerouting, P / N (ohm) |
| --- | --- | --- | --- | --- | --- |
| Segment 1 | 8 | 10.77 | 10.67 | 53.2 / 48.8 | 33.9 / 36.2 |
| Segment 2 | 8 | 10.46 | 10.40 | 51.2 / 52.1 | 33.9 / 36.1 |
| Segment 3 | 8 | 10.12 | 10.11 | 43.6 / 44.0 | 33.9 / 36.2 |
| Segment 4 | 8 | 10.18 | 10.17 | 46.0 / 47.2 | 33.9 / 36.2 |
| Segment 5 | 8 | 10.48 | 10.92 | 44.5 / 45.9 | 33.4 / 34.7 |
| Segment 6 | 8 | 10.43 | 10.87 | 50.8 / 51.5 | 33.3 / 34.6 |
| Segment 7 | 8 | 10.37 | 10.80 | 50.0 / 50.2 | 33.1 / 34.5 |
| Segment 8 | 8 | 10.33 | 10.77 | 55.3 / 54.7 | 33.3 / 34.6 |
| Segment 9 | 8 | 10.47 | 10.59 | 52.5 / 54.4 | 38.4 / 37.8 |
| Segment 10 | 8 | 10.42 | 10.54 | 54.5 / 53.6 | 38.4 / 37.8 |
| Segment 11 | 8 | 10.40 | 10.52 | 54.4 / 55.0 | 38.6 / 38.0 |
| Segment 12 | 8 | 10.35 | 10.49 | 50.6 / 51.2 | 38.6 / 38.0 |
| Segment 13 | 8 | 9.66 | 10.42 | 59.1 / 67.1 | 45.8 / 46.1 |
| Segment 14 | 8 | 9.86 | 10.08 | 60.3 / 61.0 | 47.2 / 45.6 |
| Segment 15 | 8 | 9.76 | 9.90 | 62.9 / 65.5 | 45.7 / 45.9 |
| LSB 0 | 1 | 55.55 | 41.43 | 55.6 / 41.4 | 99.1 / 81.0 |
| LSB 1 | 2 | 23.44 | 25.18 | 50.5 / 50.6 | 65.4 / 64.2 |
| LSB 2 | 4 | 23.23 | 22.34 | 58.0 / 52.6 | 56.4 / 59.0 |
| LSB 3 | 8 | 11.14 | 11.33 | 54.4 / 55.1 | 48.5 / 47.0 |
| LSB 4 | 16 | 8.05 | 8.27 | 51.7 / 52.9 | 45.8 / 46.0 |
| LSB 5 | 32 | 6.67 | 6.95 | 49.4 / 51.6 | 45.2 / 44.5 |

The table is layout/wiring.py on the drawing that `make layout` builds from this branch, with drawn widths and the kit's typical sheet and cut resistances. The kit's resistor models also narrow every metal line by its etch bias (0.039 um on met1 and met2 at typical), so in simulation at tt (array_wiring in ngspice with the kit's typical models at 25 C) the segments read 10.3 to 11.6 ohm, 12 to 13 % of their 88 ohm switch, and the 30 segments lie within 1.3 ohm of each other. Each LSB bit's wiring is 6 % of its own switch or less (1,150 ohm for LSB 0 to 128 ohm for LSB 5). The largest resistance from a port to a single unit is 67.1 ohm (segment 13 of the N half). At ss_hot the res corner and 125 C raise every figure by about half.

The rerouting changes the capacitance of the bottom plates, which the drivers charge. The figures are from `signoff extract signoff/cap_array.toml` and `python3 layout/couplings.py`, on the drawing before the rerouting (commit b43b6fb) and on the drawing of the table above, averaged over the 15 segments and the 6 LSB bits of both halves.

| Extracted, fF | Segments before | Segments after | LSB bits before | LSB bits after |
| --- | --- | --- | --- | --- |
| Bottom plate to VSS and the substrate | 29.1 | 33.3 | 25.3 | 23.9 |
| Bottom plate to the other bottom plates | 99.2 | 121.4 | 78.8 | 97.2 |
| Largest coupling between two segments | 54.4 | 58.9 | | |

The capacitance to VSS rises by about 4 fF a segment, mostly from the wider met2 over the substrate. The coupling to the neighbours rises by about 22 fF, where the risers and channel tracks cross the wider buses, and it loads a segment only while its neighbours stay idle.

## Top-plate load

The figures of this section come from the extraction of the drawing before the bottom-plate rerouting (CI run of commit edeb3a4). The TOP buses have since moved between the array and the bottom-plate buses. In the extraction of the rerouted drawing TOP_P has 151 fF to VSS and the substrate (TOP_N 143 fF) and 14.2 fF to TOP_N, against 149 fF and 15.7 fF before.

The wiring on each top plate comes to about 260 fF in the extraction. Of this, 82 fF lies between the units' own plates and switches with them, and 12 fF joins SUB through the bridge. The rest stays on the top plate in transmit: 149 fF (P) and 145 fF (N) to VSS and the substrate, and 15.7 fF between TOP_P and TOP_N, which counts twice for the differential signal. The schematic had assumed 30 fF, so the network's series coils must be tuned for the extracted load.

| Wiring on TOP_P, extracted | fF |
| --- | --- |
| To its own segments' bottom plates (0.68 to 0.71 fF a unit) | 82 |
| To VSS (shields, planes, dummy ring) | 88 |
| To the substrate | 61 |
| To TOP_N | 15.7 |
| To SUB_P | 12.2 |

## Ports

Every port is labelled in the top cell, in the order of the subcircuit cap_array in spice/cap_array.spice.

| Port | Layer | Label |
| --- | --- | --- |
| TOP_P, TOP_N | met3 | left end of the TOP bus on the half's own side (P bottom, N top) |
| SUB_P, SUB_N | met2 | left end of the SUB bus |
| BPM_P1 to BPM_P15, BPL_P0 to BPL_P5 | met1 | end of each riser on the bottom edge of the cell |
| BPM_N1 to BPM_N15, BPL_N0 to BPL_N5 | met1 | end of each riser on the top edge of the cell |

The driver slices are placed beside the array, the P slices below it and the N slices above it. Every bottom-plate port is a 2 um met1 pin on the cell's edge, between x = 82 and 151 um of the cell's 237 um width, and a slice must connect its BP output to its own pin there. The pins lie in this order from left to right:

| Edge | Ports from left to right |
| --- | --- |
| Bottom (P) | BPM_P4, BPM_P2, BPM_P1, BPM_P7, BPM_P5, BPM_P11, BPM_P9, BPL_P1, BPM_P14, BPL_P4, BPL_P5, BPM_P13, BPM_P15, BPL_P3, BPL_P2, BPL_P0, BPM_P10, BPM_P12, BPM_P6, BPM_P8, BPM_P3 |
| Top (N) | BPM_N3, BPM_N1, BPM_N6, BPM_N12, BPM_N10, BPL_N0, BPL_N2, BPL_N3, BPM_N15, BPM_N13, BPL_N5, BPL_N4, BPM_N14, BPL_N1, BPM_N9, BPM_N11, BPM_N5, BPM_N7, BPM_N8, BPM_N2, BPM_N4 |
| VSS | met3 | left side of the dummy ring |

## Bridge trim

One segment equals 64 LSB steps when the bridge is 9 units plus Cp/7, where Cp is everything on SUB besides the LSB units and the bridge. The trim is drawn as metal between SUB and TOP: where a TOP track of a central column crosses its own SUB bus, a met4 finger lies over a met3 pad on the bus. Because the trim and Cp are both wiring, their ratio holds while the MIM corners move. The trim is set for transmit, so Cp includes the load of the SUB reset switch at 915 MHz with RST high.

layout/trim.py reads build/extracted/cap_array.spice, measures one unit and the switch load in an ngspice AC run of build/xschem/testsw.spice at tt, solves for the bridge, and writes the finger length into layout/trim.tcl. It also takes in the direct coupling of the LSB plates to TOP and of the segments to SUB, which act the same way at sort and in transmit. The coupling from the other half's SUB acts the other way in transmit, so trim.py prints it and leaves it out. After a change to the array, run it until the length settles (two or three times):

    make trim && make layout

| Figure, tt, extracted (trim.py on the drawing of the wiring table) | P | N |
| --- | --- | --- |
| Unit (kit model, 2.24 um) | 11.42 fF | 11.42 fF |
| Reset switch load on SUB at 915 MHz, RST high | 0.67 fF, 46 uS | 0.67 fF, 46 uS |
| Cp (wiring and switch) | 47.7 fF | 52.6 fF |
| SUB to TOP wiring (9 unit parasitics, trim and the rest) | 12.6 fF | 13.3 fF |
| SUB of the other half to TOP | 0.16 fF | 0.12 fF |
| Bridge, MIM and wiring | 115.4 fF | 116.1 fF |
| Trim fingers | 5 of 1.115 um | 4 of 1.257 um |
| Coupling of the fingers, from Magic's area value | about 2.5 fF | about 2.2 fF |

Cp is larger than the 10 fF that the schematic assumed. Most of it is the SUB tracks' and buses' coupling to the VSS shields, which the shields buy with the small couplings above.

## Results

`signoff run signoff/cap_array.toml` passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and holds the row array_dnl. The bench benches/array_dnl.sp steps each of the 21 weights on both halves at once, as the test sequence does, from 0 to VDD through 1 kohm, with the taps, the SUB reset switches (off) and 0.2 pF of pin on the top plates. It reads the weights at the top plates of the extracted array, with 6 fixed-seed mismatch samples at each corner.

| Corner | Major-carry DNL (6 samples), rerouted array | Worst before the rerouting |
| --- | --- | --- |
| tt | 0.28 to 0.33 LSB | 0.33 LSB |
| ss_hot | 0.24 to 0.29 LSB | 0.29 LSB |
| ff_cold | 0.33 to 0.38 LSB | 0.38 LSB |

The rerouted figures come from `signoff run signoff/cap_array.toml -j 2` on branch wiring, which ended in SIGNOFF PASS with its three planted faults caught.

Every sample reads the sub-array heavy, so the DNL is negative. Part of this is the price of setting the trim for transmit: the reset switch loads SUB with about 0.8 fF more in transmit than at sort, worth about 0.06 LSB, and the SUB of the other half adds about 0.09 LSB (P) and 0.07 LSB (N) of sub-array weight at sort, where it steps with the same enable, and takes as much away in transmit, where it swings the other way.

With the extracted array in the whole test path and every other block from its schematic, the linearity testbench of the CI run of commit edeb3a4 gives a major-carry DNL of 0.28 to 0.34 LSB at the test pin over the 6 samples at tt, with a segment step of 78.5 mV and an LSB 0 step of 1.23 mV, both with the pin protection on the top plates. Over all five corners the same run gives 0.23 to 0.39 LSB, worst at ff_cold (row major_carry_dnl).

## Building

    make layout          # build/gds/cap_array.gds from layout/cap_array.tcl
    python3 layout/couplings.py   # bottom-plate wiring and the largest couplings, after signoff extract
    make wiring          # spice/array_wiring.spice from the drawing
    make layout-plot     # doc/plots/layout.png
    signoff run signoff/cap_array.toml

## Bottom-plate coupling

Neighbouring segment wires couple about 53 fF (22 fF on the met2 buses and 31 fF on the met1 channel tracks), so the load of a segment driver depends on whether its neighbours toggle, and the transmit carry misses at the slow corners (row array_rf_carry, in signoff/pending). VSS lines between the segment wires cured most of it but added load that the drivers charge every period. doc/failures/array-bottom-plate-shields.md gives the figures of both attempts.

## Faults

tests/faults/array_bridge_strap.patch draws the SUB stub for the LSB units only, so the top plates of the bridge units float. LVS catches it.
