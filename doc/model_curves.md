# Model curves

The real-number model (model/scpa_model.sv) gives the envelope amplitude, output power and output phase at every code. Its parameters come from the blocks at each corner: the array from its extracted layout, the slices, testsw and top_pin from their schematics, and the network from its netlist. The model bench compares it with one transient of the transistors (core, pins with protection and network, the array extracted) at codes 1023, 512, 256, 128 and 64. The row model_agreement holds the worst power error to 0.3 dB.

This page and its plots are written by doc/plots/model_curves.py from runs of `signoff sim signoff/scpa.toml model --corner C` at each corner below on commit e0c6f5f, the runs that `make model-curves` makes, here started side by side. Every curve comes from the model and every point from the transistors of the same run.

## Agreement

| Corner | Worst power error (dB) | Model INL, no mismatch (LSB) | Phase at 64, model (deg) | Phase at 64, transistors (deg) | Result |
| --- | --- | --- | --- | --- | --- |
| tt | 0.097 | -0.96 | -0.33 | -6.50 | met |
| ss_hot | 0.208 | -2.29 | 0.47 | -10.80 | met |
| ss_cold | 0.168 | 1.83 | -1.14 | -13.31 | met |
| ff_cold | 0.060 | 0.80 | -0.46 | -4.00 | met |
| ff_hot | 0.088 | -2.04 | 0.01 | -3.81 | met |

## Output power

| Corner | 1023, model | 1023, transistors | 512, model | 512, transistors | 256, model | 256, transistors | 128, model | 128, transistors | 64, model | 64, transistors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 9.894 | 9.841 | 3.880 | 3.836 | -2.142 | -2.192 | -8.162 | -8.226 | -14.183 | -14.280 |
| ss_hot | 7.943 | 7.842 | 1.912 | 1.820 | -4.120 | -4.230 | -10.145 | -10.285 | -16.168 | -16.376 |
| ss_cold | 8.116 | 8.032 | 2.124 | 2.052 | -3.887 | -3.969 | -9.905 | -10.012 | -15.931 | -16.099 |
| ff_cold | 10.441 | 10.410 | 4.437 | 4.409 | -1.579 | -1.610 | -7.595 | -7.635 | -13.613 | -13.673 |
| ff_hot | 10.324 | 10.268 | 4.289 | 4.239 | -1.744 | -1.797 | -7.767 | -7.830 | -13.787 | -13.875 |

Powers are in dBm into 50 ohm.

## System efficiency

The model gives no DC power, so the efficiency comes from the transistors alone: output power over the power from VDD (receiver, slices and switches) in each code's window of the same transient.

| Corner | 1023 (%) | 512 (%) | 256 (%) | 128 (%) | 64 (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 29.13 | 15.82 | 7.51 | 3.17 | 1.19 |
| ss_hot | 25.67 | 12.70 | 5.70 | 2.35 | 0.87 |
| ss_cold | 28.47 | 14.22 | 6.39 | 2.64 | 0.98 |
| ff_cold | 27.24 | 15.17 | 7.30 | 3.09 | 1.15 |
| ff_hot | 24.35 | 13.20 | 6.14 | 2.50 | 0.89 |

## Plots

![model_am_am](plots/model_am_am.png)
![model_am_pm](plots/model_am_pm.png)
![model_efficiency](plots/model_efficiency.png)
![model_inl](plots/model_inl.png)
