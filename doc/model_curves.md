# Model curves

The real-number model (model/scpa_model.sv) gives the envelope amplitude, output power and output phase at every code. Its parameters come from the blocks at each corner: the array from its extracted layout, the slices, testsw and top_pin from their schematics, and the network from its netlist. The model bench compares it with one transient of the transistors (core, pins with protection and network, the array extracted) at codes 1023, 512, 256, 128 and 64. The row model_agreement holds the worst power error to 0.3 dB.

This page and its plots are written by doc/plots/model_curves.py from `make model-curves`, which ran `signoff sim signoff/scpa.toml model --corner C` at each corner below on commit 2ca0f13. Every curve comes from the model and every point from the transistors of the same run.

## Agreement

| Corner | Worst power error (dB) | Model INL, no mismatch (LSB) | Phase at 64, model (deg) | Phase at 64, transistors (deg) | Result |
| --- | --- | --- | --- | --- | --- |
| tt | 0.142 | -0.93 | -0.34 | -6.92 | met |
| ss_hot | 0.292 | -2.29 | 0.47 | -11.36 | met |
| ss_cold | 0.247 | 1.82 | -1.15 | -14.35 | met |
| ff_cold | 0.072 | 0.80 | -0.46 | -4.25 | met |
| ff_hot | 0.111 | -2.04 | 0.02 | -3.96 | met |

## Output power

| Corner | 1023, model | 1023, transistors | 512, model | 512, transistors | 256, model | 256, transistors | 128, model | 128, transistors | 64, model | 64, transistors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 9.894 | 9.825 | 3.880 | 3.810 | -2.142 | -2.223 | -8.162 | -8.263 | -14.184 | -14.325 |
| ss_hot | 7.943 | 7.837 | 1.912 | 1.790 | -4.120 | -4.274 | -10.145 | -10.345 | -16.168 | -16.460 |
| ss_cold | 8.116 | 7.995 | 2.123 | 1.997 | -3.888 | -4.031 | -9.906 | -10.081 | -15.932 | -16.179 |
| ff_cold | 10.442 | 10.409 | 4.438 | 4.405 | -1.578 | -1.616 | -7.594 | -7.643 | -13.612 | -13.684 |
| ff_hot | 10.324 | 10.264 | 4.289 | 4.231 | -1.744 | -1.808 | -7.767 | -7.846 | -13.787 | -13.898 |

Powers are in dBm into 50 ohm.

## Plots

![model_am_am](plots/model_am_am.png)
![model_am_pm](plots/model_am_pm.png)
![model_inl](plots/model_inl.png)
