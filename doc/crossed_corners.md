# Crossed corners

The locked corners pair slow transistors with high resistance and capacitance and fast transistors with low ones, at the supply and temperature that make each slowest or fastest. The ranges also allow crossings that the locked set does not cover. These were run once, outside CI, with `make crossed`, which runs each block's shortest bench at every corner of signoff/crossed/crossed.toml and keeps the logs in build/crossed. Every figure below comes from the schematic netlists of the leaves, with the extracted array wherever a bench includes it. The buffer and receiver benches ran earlier, before the LSB slices were retimed, so the receiver's clock lines were loaded by the first-cut LSB slices. The tables were committed with commit a2f37d3, before the final inverter of every slice was balanced (doc/failures/model-envelope-inl.md, doc/failures/slice-edge-balance.md), so the slice_delay and tx tables describe the earlier slices, whose segment switch was 120 ohm up and 59 ohm down at tt. The crossed corners have not been run since.

| Corner | MOS | VDD | Temperature | Resistors and capacitors | vddio |
| --- | --- | --- | --- | --- | --- |
| x_ss_cold_rclow | ss | 1.62 V | -40 C | low | 3.0 V |
| x_ss_hot_rclow | ss | 1.62 V | 125 C | low | 3.0 V |
| x_ff_lowv_hot | ff | 1.62 V | 125 C | low | 3.0 V |
| x_ff_cold_rchigh | ff | 1.98 V | -40 C | high | 3.6 V |
| x_sf_lowv_cold | sf | 1.62 V | -40 C | typical | 3.0 V |
| x_sf_lowv_hot | sf | 1.62 V | 125 C | typical | 3.0 V |
| x_fs_lowv_cold | fs | 1.62 V | -40 C | typical | 3.0 V |
| x_fs_lowv_hot | fs | 1.62 V | 125 C | typical | 3.0 V |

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
| x_ff_lowv_hot | 62.4 | 48.8 | 1.03 |
| x_ff_cold_rchigh | 76.8 | 48.9 | 1.21 |
| x_sf_lowv_cold | 87.9 | 49.6 | 0.72 |
| x_sf_lowv_hot | 70.5 | 49.2 | 0.82 |
| x_fs_lowv_cold | 85.2 | 49.9 | 0.74 |
| x_fs_lowv_hot | 69.5 | 49.2 | 0.90 |

## Test path (settle)

Settling error 10 us after each step into 50 pF, the worst of the reset release, the segment step and the LSB 0 step, with the pin protection and 100 pA of pad leakage on each top plate.

| Corner | x_ss_cold_rclow | x_ss_hot_rclow | x_ff_lowv_hot | x_ff_cold_rchigh | x_sf_lowv_cold | x_sf_lowv_hot | x_fs_lowv_cold | x_fs_lowv_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| settle_uv | 0.29 | 0.75 | 1.05 | 0.24 | 0.30 | 0.76 | 0.23 | 1.20 |

## Driver slices (slice_delay)

The design bench has no row. It prints the worst skew of any LSB slice's edge against the MSB slice (skew_worst_ps, dominated by the rise and fall asymmetry of LSB 0 and LSB 1, which carry little weight) and the skew with the whole sub-array toggling (skew_sub_ps), which sets the transmit carry.

| Corner | skew_worst_ps | skew_sub_ps | MSB delay (ps) | MSB switch (ohm) |
| --- | --- | --- | --- | --- |
| x_ss_cold_rclow | 86.9 | 5.7 | 324 | 104 |
| x_ss_hot_rclow | 72.9 | 4.2 | 323 | 119 |
| x_ff_lowv_hot | 31.1 | 6.5 | 242 | 99 |
| x_ff_cold_rchigh | 10.6 | 1.1 | 178 | 72 |
| x_sf_lowv_cold | 56.9 | 9.8 | 287 | 101 |
| x_sf_lowv_hot | 38.7 | 6.6 | 275 | 111 |
| x_fs_lowv_cold | 63.4 | 4.8 | 277 | 90 |
| x_fs_lowv_hot | 54.7 | 3.4 | 289 | 106 |

## Transmit (tx)

Code 1023 from a burst that starts at code zero, then code 512, through the pin protection and the network, with the extracted array. The extremes of SUB, the top plates and the protection are taken over the whole burst, except at x_ss_cold_rclow, which ran before that change and took the top plates and the protection over the peak-code window only.

| Corner | Output power (dBm) | System efficiency (%) | DC power (mW) | Second harmonic (dBc) | Efficiency at code 512 (%) | SUB low, high (V) | Top plate low, high (V) | Protection forward bias (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| x_ss_cold_rclow | 8.36 | 28.2 | 24.3 | -49.3 | 15.9 | 0.52, 2.32 | -0.27, 3.39 | 0.13 |
| x_ss_hot_rclow | 8.23 | 26.3 | 25.3 | -47.3 | 14.6 | 0.54, 2.33 | -0.40, 3.39 | 0.13 |
| x_ff_lowv_hot | 8.45 | 26.2 | 26.7 | -46.4 | 14.5 | 0.51, 2.35 | -0.51, 3.46 | 0.17 |
| x_ff_cold_rchigh | 10.13 | 28.1 | 36.7 | -47.9 | 14.7 | 0.70, 3.01 | -0.74, 4.49 | 0.30 |
| x_sf_lowv_cold | 8.88 | 31.7 | 24.4 | -42.1 | 17.7 | 0.51, 2.37 | -0.58, 3.74 | 0.25 |
| x_sf_lowv_hot | 8.79 | 29.3 | 25.8 | -55.8 | 16.2 | 0.52, 2.37 | -0.55, 3.65 | 0.22 |
| x_fs_lowv_cold | 8.88 | 31.0 | 24.9 | -49.6 | 17.2 | 0.57, 2.40 | -0.59, 3.69 | 0.23 |
| x_fs_lowv_hot | 8.69 | 28.3 | 26.1 | -39.5 | 15.4 | 0.56, 2.37 | -0.46, 3.61 | 0.20 |

## What failed

No block stopped working, and every binding row holds at every crossing. The protection stays below the bias at which a bank passes 1 uA (0.29 V at 125 C, 0.56 V at -40 C) at every crossing. Two stretch rows miss there: the second harmonic is -39.5 dBc at x_fs_lowv_hot, against -40 dBc, and the efficiency at code 512 is 14.5 to 14.7 % at x_ss_hot_rclow, x_ff_lowv_hot and x_ff_cold_rchigh, against 15 %. Both are listed in signoff/pending. The efficiency at code 512 misses at the locked corners too.
