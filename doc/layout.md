# Capacitor array layout

The array is drawn by a Magic Tcl script, layout/cap_array.tcl, which writes build/gds/cap_array.gds. Every capacitor is one unit of cap_mim_m3_1 with a 2.24 um square capm, one MIM device a unit. The units sit on a grid of 26 columns and 18 rows at a pitch of 9.2 um across and 4.2 um up, with wider row gaps where the SUB buses and the screening lines run. The active units fill the inner 24 by 16 positions, and a ring of 84 dummy units, both plates on VSS, surrounds them. The drawn cell is 237.2 by 125.7 um (29,816 um^2).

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
| Bottom plates | via2 below the capm, a met2 stub and a met1 track in the channel left of the column, to a met2 bus (P buses below the array, N above) |
| Bridge bottom plates | a via3 in the corner of the met3 plate, to the TOP track beside it |
| TOP_P, TOP_N | met4 track beside each column, to met3 buses outside the VSS planes |
| SUB_P, SUB_N | met4 track on the side of the column that faces its neighbour of the same half, to a met2 bus in the row gap below (SUB_P) or above (SUB_N) the central block |
| VSS | met3 plane over each group of bottom-plate buses, met3 shield over every channel, met3 lines between the bridge rows and their neighbours, met4 lines between sub-array columns of opposite halves |

Every unit has the same plate, the same via and stub, and a top-plate track along one side at the same distance, so each carries nearly the same wiring parasitic to its own bottom plate: 0.68 to 0.71 fF a unit for the segments, 0.70 to 0.72 fF for LSB 2 to 5, and up to 0.84 fF for the single units of LSB 0 and LSB 1, whose channel tracks cross a SUB bus. The screening keeps the wiring that would upset the carry small. In the final extraction the TOP to LSB plate coupling is 0.14 fF (P) and 0.16 fF (N), SUB_P to SUB_N is 0.06 fF, and SUB of one half couples 0.13 and 0.17 fF to the TOP of the other. Where a TOP track of one half crosses the SUB bus of the other, a VSS patch on met3 lies between them.

## Top-plate load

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
| BPM_P1 to BPM_P15, BPL_P0 to BPL_P5 | met2 | left end of each bus below the array |
| BPM_N1 to BPM_N15, BPL_N0 to BPL_N5 | met2 | left end of each bus above the array |
| VSS | met3 | left side of the dummy ring |

## Bridge trim

One segment equals 64 LSB steps when the bridge is 9 units plus Cp/7, where Cp is everything on SUB besides the LSB units and the bridge. The trim is drawn as metal between SUB and TOP: where a TOP track of a central column crosses its own SUB bus, a met4 finger lies over a met3 pad on the bus. Because the trim and Cp are both wiring, their ratio holds while the MIM corners move. The trim is set for transmit, so Cp includes the load of the SUB reset switch at 915 MHz with RST high.

layout/trim.py reads build/extracted/cap_array.spice, measures one unit and the switch load in an ngspice AC run of build/xschem/testsw.spice at tt, solves for the bridge, and writes the finger length into layout/trim.tcl. It also takes in the direct coupling of the LSB plates to TOP and of the segments to SUB, which act the same way at sort and in transmit. The coupling from the other half's SUB acts the other way in transmit, so trim.py prints it and leaves it out. After a change to the array, run it until the length settles (two or three times):

    make trim && make layout

| Figure, tt, extracted | P | N |
| --- | --- | --- |
| Unit (kit model, 2.24 um) | 11.42 fF | 11.42 fF |
| Reset switch load on SUB at 915 MHz, RST high | 0.70 fF, 58 uS | 0.70 fF, 58 uS |
| Cp (wiring and switch) | 43.5 fF | 48.0 fF |
| SUB to TOP wiring (9 unit parasitics, trim and the rest) | 12.2 fF | 12.8 fF |
| SUB of the other half to TOP | 0.17 fF | 0.13 fF |
| Bridge, MIM and wiring | 115.0 fF | 115.6 fF |
| Trim fingers | 5 of 0.925 um | 4 of 0.977 um |
| Coupling of the fingers, from Magic's area value | about 2.0 fF | about 1.7 fF |

Cp is larger than the 10 fF that the schematic assumed. Most of it is the SUB tracks' and buses' coupling to the VSS shields, which the shields buy with the small couplings above.

## Results

`signoff run signoff/cap_array.toml` passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and holds the row array_dnl. The bench benches/array_dnl.sp steps each of the 21 weights on both halves at once, as the test sequence does, from 0 to VDD through 1 kohm, with the taps, the SUB reset switches (off) and 0.2 pF of pin on the top plates. It reads the weights at the top plates of the extracted array, with 6 fixed-seed mismatch samples at each corner.

| Corner | Worst major-carry DNL (6 samples) |
| --- | --- |
| tt | 0.33 LSB |
| ss_hot | 0.29 LSB |
| ff_cold | 0.38 LSB |

Every sample reads the sub-array heavy, so the DNL is negative. Part of this is the price of setting the trim for transmit: the reset switch loads SUB with about 0.8 fF more in transmit than at sort, worth about 0.06 LSB, and the SUB of the other half adds about 0.09 LSB (P) and 0.07 LSB (N) of sub-array weight at sort, where it steps with the same enable, and takes as much away in transmit, where it swings the other way.

With the extracted array in the whole test path and every other block from its schematic, the linearity testbench of the CI run of commit edeb3a4 gives a major-carry DNL of 0.28 to 0.34 LSB at the test pin over the 6 samples at tt, with a segment step of 78.5 mV and an LSB 0 step of 1.23 mV, both with the pin protection on the top plates. Over all five corners the same run gives 0.23 to 0.39 LSB, worst at ff_cold (row major_carry_dnl).

## Building

    make layout          # build/gds/cap_array.gds from layout/cap_array.tcl
    python3 layout/couplings.py   # bottom-plate wiring and the largest couplings, after signoff extract
    make layout-plot     # doc/plots/layout.png
    signoff run signoff/cap_array.toml

## Bottom-plate coupling

Neighbouring segment wires couple about 53 fF (22 fF on the met2 buses and 31 fF on the met1 channel tracks), so the load of a segment driver depends on whether its neighbours toggle, and the transmit carry misses at the slow corners (row array_rf_carry, in signoff/pending). VSS lines between the segment wires cured most of it but added load that the drivers charge every period. doc/failures/array-bottom-plate-shields.md gives the figures of both attempts.

## Faults

tests/faults/array_bridge_strap.patch draws the SUB stub for the LSB units only, so the top plates of the bridge units float. LVS catches it.
