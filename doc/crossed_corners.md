# Crossed corners

The locked corners pair slow transistors with high resistance and capacitance and fast transistors with low ones, at the supply and temperature that make each slowest or fastest. The ranges also allow crossings that the locked set does not cover. These were run once, outside CI, with `make crossed`, which runs each block's shortest bench at every corner of signoff/crossed/crossed.toml and keeps the logs in build/crossed. Every figure below comes from the schematic netlists of the leaves, with the extracted array wherever a bench includes it.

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
