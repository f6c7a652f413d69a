# Crossed corners

The locked corners pair slow transistors with high resistance and capacitance and fast transistors with low ones, at the supply and temperature that make each slowest or fastest. The ranges also allow crossings that the locked set does not cover. They are run outside CI by `make crossed`, which runs each block's shortest bench at every corner of signoff/crossed/crossed.toml and keeps the logs in build/crossed. Every figure below comes from the schematic netlists of the leaves, with the extracted array wherever a bench includes it. The tables below come from the same runs on commit a61f391, started side by side in one copy for each corner, with the slices as they now stand (pull-up equal to pull-down at tt, doc/failures/model-envelope-inl.md and doc/failures/slice-edge-balance.md).

| Corner | MOS | VDD | Temperature | Resistors and capacitors | vddio |
| --- | --- | --- | --- | --- | --- |
| x_ss_cold_rclow | ss | 1.62 V | -40 C | low | 3.0 V |
| x_ss_hot_rclow | ss | 1.62 V | 125 C | low | 3.0 V |
| x_ff_lowv_hot | ff | 1.62 V | 125 C | low | 3.0 V |
| x_ff_cold_rchigh | ff | 1.98 V | -40 C | high | 3.0 V |
| x_sf_lowv_cold | sf | 1.62 V | -40 C | typical | 3.0 V |
| x_sf_lowv_hot | sf | 1.62 V | 125 C | typical | 3.0 V |
| x_fs_lowv_cold | fs | 1.62 V | -40 C | typical | 3.0 V |
| x_fs_lowv_hot | fs | 1.62 V | 125 C | typical | 3.0 V |

Every crossing now takes vddio at 3.0 V, like the extreme locked corners, because the pad ring's supply is independent of VDD and its lowest value leaves the top-plate protection the least room. The figures below were taken before that change and before the package, the decoupling, the bottom-plate wiring and the fourth protection bank were added, so they describe the earlier circuits. Run `make crossed` again to judge the present design at the crossings.

Slow transistors at 1.62 V and -40 C with high passives are the locked corner ss_cold, so they are not repeated here.

## Test buffer (buffer_ac)

| Corner | Phase margin (deg) | Unity-gain frequency (MHz) | Open-loop gain (dB) |
| --- | --- | --- | --- |
| x_ss_cold_rclow | 74.4 | 1.81 | 69.2 |
| x_ss_hot_rclow | 70.6 | 1.42 | 69.6 |
| x_ff_lowv_hot | 70.5 | 1.39 | 66.1 |
| x_ff_cold_rchigh | 86.9 | 1.37 | 69.3 |
| x_sf_lowv_cold | 82.2 | 1.58 | 68.6 |
| x_sf_lowv_hot | 78.0 | 1.24 | 69.3 |
| x_fs_lowv_cold | 79.4 | 1.52 | 69.1 |
| x_fs_lowv_hot | 76.0 | 1.19 | 62.8 |

## Carrier receiver (rx_startup)

| Corner | Start-up (ns) | Worst late duty (%) | Receiver and distribution (mW) |
| --- | --- | --- | --- |
| x_ss_cold_rclow | 92.3 | 49.9 | 0.72 |
| x_ss_hot_rclow | 73.9 | 49.4 | 0.80 |
| x_ff_lowv_hot | 62.4 | 48.8 | 1.07 |
| x_ff_cold_rchigh | 76.8 | 48.9 | 1.21 |
| x_sf_lowv_cold | 87.9 | 49.6 | 0.72 |
| x_sf_lowv_hot | 70.5 | 49.2 | 0.82 |
| x_fs_lowv_cold | 85.2 | 49.9 | 0.74 |
| x_fs_lowv_hot | 69.5 | 49.2 | 0.92 |

## Test path (settle)

Settling error 10 us after each step into 50 pF, the worst of the reset release, the segment step and the LSB 0 step, with the pin protection and 100 pA of pad leakage on each top plate.

| Corner | x_ss_cold_rclow | x_ss_hot_rclow | x_ff_lowv_hot | x_ff_cold_rchigh | x_sf_lowv_cold | x_sf_lowv_hot | x_fs_lowv_cold | x_fs_lowv_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settle_uv | 0.29 | 0.75 | 1.05 | 0.24 | 0.30 | 0.76 | 0.23 | 1.20 |

## Driver slices (slice_delay)

The design bench has no row. It prints the worst skew of any LSB slice's edge against the MSB slice (skew_worst_ps, dominated by the rise and fall asymmetry of LSB 0 and LSB 1, which carry little weight) and the skew with the whole sub-array toggling (skew_sub_ps), which sets the transmit carry. The switch columns show how the balance of pull-up and pull-down set at tt moves with the corner.

| Corner | skew_worst_ps | skew_sub_ps | MSB delay, rise and fall (ps) | MSB switch, up and down (ohm) |
| --- | --- | --- | --- | --- |
| x_ss_cold_rclow | 51.1 | 5.8 | 345, 340 | 111, 89 |
| x_ss_hot_rclow | 42.5 | 5.7 | 342, 334 | 109, 136 |
| x_ff_lowv_hot | 15.1 | 8.1 | 257, 252 | 91, 115 |
| x_ff_cold_rchigh | 7.8 | 1.3 | 188, 188 | 74, 65 |
| x_sf_lowv_cold | 28.6 | 10.8 | 306, 310 | 111, 79 |
| x_sf_lowv_hot | 20.8 | 8.2 | 292, 294 | 106, 119 |
| x_fs_lowv_cold | 35.7 | 5.8 | 293, 282 | 92, 85 |
| x_fs_lowv_hot | 31.6 | 5.0 | 305, 294 | 95, 130 |

## Transmit (tx)

Code 1023 from a burst that starts at code zero, then code 512, through the pin protection and the network, with the extracted array. The extremes of SUB, the top plates and the protection are taken over the whole burst.

| Corner | Output power (dBm) | System efficiency (%) | DC power (mW) | Second harmonic (dBc) | Efficiency at code 512 (%) | SUB low, high (V) | Top plate low, high (V) | Protection forward bias (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| x_ss_cold_rclow | 8.39 | 27.5 | 25.1 | -48.3 | 15.2 | 0.54, 2.36 | -0.44, 3.57 | 0.19 |
| x_ss_hot_rclow | 8.21 | 25.3 | 26.1 | -43.1 | 13.7 | 0.55, 2.34 | -0.38, 3.36 | 0.13 |
| x_ff_lowv_hot | 8.42 | 25.2 | 27.6 | -43.0 | 13.7 | 0.53, 2.36 | -0.50, 3.45 | 0.17 |
| x_ff_cold_rchigh | 10.14 | 27.2 | 38.0 | -42.5 | 14.0 | 0.69, 3.02 | -0.75, 4.48 | 0.29 |
| x_sf_lowv_cold | 8.94 | 31.0 | 25.3 | -61.6 | 16.9 | 0.52, 2.39 | -0.59, 3.74 | 0.25 |
| x_sf_lowv_hot | 8.78 | 28.2 | 26.7 | -50.8 | 15.2 | 0.54, 2.39 | -0.51, 3.62 | 0.21 |
| x_fs_lowv_cold | 8.89 | 30.1 | 25.7 | -41.4 | 16.3 | 0.58, 2.41 | -0.58, 3.69 | 0.23 |
| x_fs_lowv_hot | 8.65 | 27.3 | 26.9 | -37.7 | 14.5 | 0.58, 2.39 | -0.46, 3.59 | 0.20 |

## What failed

No block stopped working, and every binding row holds at every crossing. The protection stays below the bias at which a bank passes 1 uA (0.29 V at 125 C, 0.56 V at -40 C) at every crossing. Two stretch rows miss there. The second harmonic is -37.7 dBc at x_fs_lowv_hot, against -40 dBc, where the pull-down is the weaker switch and BP falls late. The efficiency at code 512 is 13.7 to 14.5 % at x_ss_hot_rclow, x_ff_lowv_hot, x_ff_cold_rchigh and x_fs_lowv_hot, against 15 %. Both stretch rows miss at the locked corners too and are listed in signoff/pending.
