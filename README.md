# Split-array SCPA for 915 MHz on SKY130

This is a differential 10-bit split-array switched-capacitor power amplifier (SCPA) on SkyWater SKY130, built for the transmit output of an industrial sensor-node chip. It delivers 10 dBm at 915 MHz into 50 ohm from one 1.8 V supply (1.62 to 1.98 V, -40 to 125 C), through a lumped balun and L-match outside the core. Four MSBs drive 15 unary segments of 8 unit capacitors, and six LSBs drive a binary sub-array that joins the top plate through a 9-unit bridge capacitor. A DC test mode lets a wafer-sort tester read every capacitor weight at an analog test pin.

## Block diagram

```
 CKIN_P/N --> rx --CKP/CKN--> 2 x 21 slices --BP--> cap_array --TOP_P/N--> network (off-core) --> 50 ohm
 MSB[14:0], LSB[5:0] --EN--------^                    |  SUB_P/N
 TEST ------> rx (forces CKP, CKN high)             testsw --BUFIN--> testbuf --> TESTOUT (50 pF)
 RST, SEL_P, SEL_N --> testsw      VCM (mid-rail)      IBIAS (10 uA) --^
```

| Block | Source | Content |
| --- | --- | --- |
| rx | xschem/rx.sch | two AC-coupled self-biased inverters, cross-coupled pair, TEST gate, clock buffers |
| slice_msb, slice_lsb0 to slice_lsb5 | xschem/slice_*.sch | NAND of CK and EN, tapered chain, inverter switch; LSB slices delay-matched to the MSB slice |
| cap_array | spice/cap_array.spice | both halves of unit MIM capacitors (one instance a unit), bridges, dummy ring |
| testsw | xschem/testsw.sch | reset and select taps through 200 kohm poly, SUB reset switches, mid-rail divider |
| testbuf | xschem/testbuf.sch | two-stage Miller op-amp in unity gain, NMOS low-VT input pair |
| scpa_core | spice/scpa_core.spice | the core above the leaves |
| network | spice/network.spice | series coils, lattice balun and L-match, coils of Q 15 (off-core) |

## Results

Every figure below comes from `signoff run signoff/scpa.toml` on the schematic netlists (estimated wire loads, no layout yet). The worst value over the five corners is given, and over six fixed-seed mismatch samples a corner where the row has them. The datasheet in doc/datasheet.md gives each corner.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| Peak output power into 50 ohm | at least 7 dBm | 8.04 dBm | ss_hot |
| System efficiency at peak code | at least 20 % | 27.2 % | ff_hot |
| DC power at peak code (typical) | at most 40 mW | 29.8 mW | tt |
| Major-carry DNL at the test pin, no trim | at most 0.5 LSB | 0.19 LSB | ff_cold, sample 3 |
| Test-pin settling 10 us after a step, 50 pF | at most 50 uV | 0.62 uV | ff_hot |
| Test buffer phase margin | at least 55 deg | 70.5 deg | ff_hot |
| Whole circuit, power step 1023 to 64 against 24.07 dB | at most 0.5 dB | 0.13 dB | tt |
| Receiver start-up to 45 to 55 % duty | at most 1000 ns | 94 ns | ss_cold |
| Second harmonic (stretch) | below -40 dBc | -41.3 dBc | ss_cold |
| Efficiency at 6 dB back-off (stretch) | at least 15 % | 16.0 % | ff_hot |
| Envelope INL on the model | at most 2 LSB | not built | |
| Model against transistors | at most 0.3 dB | not built | |
| Sequencer bench, reset, routing and slack | zero failures, no negative slack | not built | |

At tt the amplifier gives 10.0 dBm at 33.6 % system efficiency from 29.8 mW, a segment step of 93.1 mV at the test pin and 78.6 degrees of buffer phase margin. What is not built or not met is listed in signoff/pending, which CI prints.

## Getting started

The project needs ngspice, xschem, the sky130A PDK under $PDK_ROOT, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the run ends in SIGNOFF OPEN.

Set up and run the transmit bench at the typical corner:

    python3 -m pip install pytest numpy && make tx

Run the tests (the measurement scripts' own tests, then `signoff run` on every configuration in signoff/):

    make test

`make test` took 9 minutes on 8 cores (60 CPU-minutes) when .ci/run last ran on a clean clone. While you design, `signoff sim signoff/scpa.toml BENCH --corner tt` runs one bench at one corner, and `signoff sim signoff/scpa.toml slice_delay --corner tt` prints the delay match of the slices.

## Benches

| Bench | Deck | Figures |
| --- | --- | --- |
| tx | benches/tx.sp | output power, efficiency, DC power and second harmonic at code 1023, efficiency at code 512 |
| whole | benches/whole.sp | supply start-up, the first test step on each side, then transmit at codes 1023 and 64 |
| linearity | benches/linearity.sp | 42 weights and a null step on each side at TCK 50 kHz, major-carry DNL |
| settle | benches/settle.sp | test-pin settling after the reset release, segment 1 and LSB 0 |
| buffer_ac | benches/buffer_ac.sp | loop gain and phase margin of the test buffer at both ends of its input range |
| rx_startup | benches/rx_startup.sp | supply ramp to a clean clock at the slices |
| slice_delay | benches/slice_delay.sp | delay from CK to BP of every slice (design bench, no row) |

The scripts in benches/post turn the waveforms that the decks write into figures. Their tests are in tests/.

## Documents

- doc/datasheet.md: pins, operating conditions, transmit and test-mode figures.
- doc/design_review.rst: the findings of the design review and what covers each.
- doc/failures/: one note for each design failure, with its cause and fix.
