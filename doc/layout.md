# Capacitor array layout

The array is drawn by a Magic Tcl script, layout/cap_array.tcl, which writes build/gds/cap_array.gds. Every capacitor is one unit of cap_mim_m3_1 with a 2.24 um square capm, one MIM device a unit. The units sit on a grid of 26 columns and 18 rows at a pitch of 11.2 um across and 4.2 um up, with wider row gaps where the SUB buses and the screening lines run. The active units fill the inner 24 by 16 positions, and a ring of 84 dummy units, both plates on VSS, surrounds them. The drawn cell is 287.2 by 135.3 um (38,858 um^2).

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
| Shields of the segment wiring | met2 VSS line between every two segment buses and between segment 15 and LSB 0, met1 VSS line between a segment's channel track and each neighbour |
| Bridge bottom plates | a via3 in the corner of the met3 plate, to the TOP track beside it |
| TOP_P, TOP_N | met4 track beside each column, to met3 buses outside the VSS planes |
| SUB_P, SUB_N | met4 track on the side of the column that faces its neighbour of the same half, to a met2 bus in the row gap below (SUB_P) or above (SUB_N) the central block |
| VSS | met3 plane over each group of bottom-plate buses, met3 shield over every channel, met3 lines between the bridge rows and their neighbours, met4 lines between sub-array columns of opposite halves, the met2 and met1 shields above |

Every unit has the same plate, the same via and stub, and a top-plate track along one side at the same distance, so each carries nearly the same wiring parasitic to its own bottom plate: 0.68 to 0.69 fF a unit for the segments, 0.70 to 0.73 fF for LSB 2 to 5, and up to 0.82 fF for the single units of LSB 0 and LSB 1, whose channel tracks cross a SUB bus. The screening keeps the wiring that would upset the carry small. In the final extraction the TOP to LSB plate coupling is 0.15 fF (P) and 0.14 fF (N), SUB_P to SUB_N is 0.06 fF, and SUB of one half couples 0.12 and 0.16 fF to the TOP of the other. Where a TOP track of one half crosses the SUB bus of the other, a VSS patch on met3 lies between them.

## Top-plate load

The wiring on each top plate comes to about 290 fF in the extraction. Of this, 82 fF lies between the units' own plates and switches with them, and 13 to 14 fF joins SUB through the bridge. The rest stays on the top plate in transmit: 182 fF (P) and 178 fF (N) to VSS and the substrate, and 13.5 fF between TOP_P and TOP_N, which counts twice for the differential signal. The schematic had assumed 30 fF, so the network's series coils must be tuned for the extracted load. Note that the network was tuned for the 260 fF of the array before the segment shields, which was 149 fF (P) and 145 fF (N) to VSS and the substrate.

| Wiring on TOP_P, extracted | fF |
| --- | --- |
| To its own segments' bottom plates (0.68 to 0.69 fF a unit) | 82 |
| To VSS (shields, planes, dummy ring) | 111 |
| To the substrate | 72 |
| To TOP_N | 13.5 |
| To SUB_P | 13.2 |

## Bottom-plate coupling

A driver charges the coupling to a line that stays still but not to one that toggles with it. If two bottom-plate wires of different weights run side by side, the load on each line, and with it the phase and amplitude of its weight at 915 MHz, depends on the code. The static weights (array_dnl) do not see this, but the transmit carry (array_rf) does.

Every segment is therefore screened from every other bottom plate. Its bus has a met2 VSS line on either side (0.14 um wide, 0.16 um away), and its channel track has a met1 VSS line on either side, tied at the far end of the channel through a met2 strip to the met3 shield. The combs at the right end of the bus groups tie the met2 lines to the met3 plane. The LSB buses and the LSB tracks of a channel stay side by side without shields. At the carries all LSB lines toggle together, so their mutual coupling costs the drivers nothing there, and a shield would turn it into load that the LSB slices are not sized for.

| Wiring of the bottom plates, extracted | P | N |
| --- | --- | --- |
| Largest coupling between two segments | 1.8 fF | 2.0 fF |
| Largest coupling between a segment and an LSB plate | 1.8 fF | 1.8 fF |
| Largest coupling between two LSB plates (LSB 3 and 4) | 51.7 fF | 54.4 fF |
| Segments, wiring besides TOP | 137 to 152 fF | 139 to 159 fF |
| Segments, wiring a unit, TOP included | 17.8 to 19.7 fF | 18.0 to 20.6 fF |
| LSB 0 to 5, wiring to VSS and substrate | 35, 25, 22, 28, 60, 102 fF | 30, 26, 20, 30, 62, 108 fF |
| LSB group, wiring to everything but itself and SUB | 287 fF | 295 fF |

The wiring is not proportional to the weights. A segment carries about 19 fF a unit, while LSB 5 carries 6.5 fF a unit and LSB 0 54 to 61 fF. Every line now sees the same load at every carry, which is what the carry needs, and the LSB slices are sized for the LSB loads as drawn. Between two LSB bits the coupling is still large, so codes below the carries at 63 (31 to 32, for example) still see a code-dependent LSB load. To print the coupling of every pair and each plate's wiring from a fresh extraction, run:

    signoff extract signoff/cap_array.toml
    python3 layout/couplings.py --pairs 20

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
| Reset switch load on SUB at 915 MHz, RST high | 0.67 fF, 46 uS | 0.67 fF, 46 uS |
| Cp (wiring and switch) | 50.9 fF | 57.1 fF |
| SUB to TOP wiring (9 unit parasitics, trim and the rest) | 13.2 fF | 14.1 fF |
| SUB of the other half to TOP | 0.16 fF | 0.12 fF |
| Bridge, MIM and wiring | 116.0 fF | 116.9 fF |
| Trim fingers | 5 of 1.348 um | 4 of 1.961 um |
| Coupling of the fingers, from Magic's area value | about 2.9 fF | about 3.4 fF |

Cp is larger than the 10 fF that the schematic assumed. Most of it is the SUB tracks' and buses' coupling to the VSS shields, which the shields buy with the small couplings above.

## Results

`signoff run signoff/cap_array.toml` passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and holds the row array_dnl. The bench benches/array_dnl.sp steps each of the 21 weights on both halves at once, as the test sequence does, from 0 to VDD through 1 kohm, with the taps, the SUB reset switches (off) and 0.2 pF of pin on the top plates. It reads the weights at the top plates of the extracted array, with 6 fixed-seed mismatch samples at each corner.

| Corner | Worst major-carry DNL (6 samples) |
| --- | --- |
| tt | 0.31 LSB |
| ss_hot | 0.27 LSB |
| ff_cold | 0.36 LSB |

Every sample reads the sub-array heavy, so the DNL is negative. Part of this is the price of setting the trim for transmit: the reset switch loads SUB with about 0.8 fF more in transmit than at sort, worth about 0.06 LSB, and the SUB of the other half adds about 0.09 LSB (P) and 0.07 LSB (N) of sub-array weight at sort, where it steps with the same enable, and takes as much away in transmit, where it swings the other way.

With the extracted array before the segment shields in the whole test path, `signoff sim signoff/scpa.toml linearity --corner tt` (every other block from its schematic) gave a major-carry DNL of 0.28 to 0.33 LSB at the test pin over the 6 samples, with a segment step of 84.0 mV and an LSB 0 step of 1.32 mV. At ff_cold the same run gave 0.33 to 0.39 LSB. The linearity bench was not run again with the shielded array, and the other corners of that row were not run with an extracted array.

The transmit carry is read by `signoff sim signoff/scpa.toml array_rf --corner CORNER`, with the extracted array and every other block from its schematic. The row array_rf_carry allows 0.5 LSB.

| array_rf, extracted array | carry_63_lsb | carry_127_lsb | carry_511_lsb | dnl_lsb | phase_step_deg |
| --- | --- | --- | --- | --- | --- |
| tt, segment shields | 0.39 | 0.27 | 0.27 | 0.39 | 0.66 |
| ss_cold, segment shields | 0.63 | 0.48 | 0.67 | 0.67 | 0.24 |
| tt, before the shields | 0.16 | 0.75 | 0.53 | 0.75 | 0.30 |

The row is met at tt and missed at ss_cold. The phase of the output still moves with the code, by 3.9 degrees from code 64 to code 1023 at tt and by 10.2 degrees at ss_cold, although every segment now sees a fixed wiring load. The other corners of the row (ss_hot, ff_cold, ff_hot) were not run with this array.

## Building

    make layout          # build/gds/cap_array.gds from layout/cap_array.tcl
    make layout-plot     # doc/plots/layout.png
    signoff run signoff/cap_array.toml

## Faults

tests/faults/array_bridge_strap.patch draws the SUB stub for the LSB units only, so the top plates of the bridge units float. LVS catches it.
