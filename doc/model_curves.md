# Model curves

The real-number model (model/scpa_model.sv) gives the envelope amplitude, output power and output phase at every code. Its parameters come from the blocks at each corner: the array from its extracted layout, the slices, testsw and top_pin from their schematics, and the network from its netlist. The model bench compares it with one transient of the transistors (core, pins with protection and network, the array extracted) at codes 1023, 512, 256, 128 and 64. The row model_agreement holds the worst power error to 0.3 dB.

This page and its plots are written by doc/plots/model_curves.py from `make model-curves`, which ran `signoff sim signoff/scpa.toml model --corner C` at each corner below on commit e59c208. Every curve comes from the model and every point from the transistors of the same run.

## Agreement

| Corner | Worst power error (dB) | Model INL, no mismatch (LSB) | Phase at 64, model (deg) | Phase at 64, transistors (deg) | Result |
| --- | --- | --- | --- | --- | --- |
| tt | 0.103 | 4.72 | -2.04 | -7.96 | met |
| ss_hot | 0.193 | 3.58 | -2.45 | -12.88 | met |
| ss_cold | 0.207 | 5.39 | -3.61 | -15.99 | met |
| ff_cold | 0.074 | 4.04 | -1.35 | -4.83 | met |
| ff_hot | 0.093 | 2.96 | -1.09 | -4.61 | met |

## Output power

| Corner | 1023, model | 1023, transistors | 512, model | 512, transistors | 256, model | 256, transistors | 128, model | 128, transistors | 64, model | 64, transistors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 9.891 | 9.838 | 3.955 | 3.908 | -2.027 | -2.081 | -8.030 | -8.099 | -14.051 | -14.154 |
| ss_hot | 7.963 | 7.870 | 2.001 | 1.908 | -3.995 | -4.104 | -10.009 | -10.146 | -16.043 | -16.236 |
| ss_cold | 8.096 | 8.005 | 2.171 | 2.088 | -3.806 | -3.904 | -9.811 | -9.942 | -15.841 | -16.047 |
| ff_cold | 10.431 | 10.399 | 4.485 | 4.453 | -1.501 | -1.538 | -7.504 | -7.551 | -13.519 | -13.593 |
| ff_hot | 10.339 | 10.285 | 4.372 | 4.322 | -1.625 | -1.680 | -7.633 | -7.700 | -13.652 | -13.745 |

Powers are in dBm into 50 ohm.

## Plots

![model_am_am](plots/model_am_am.png)
![model_am_pm](plots/model_am_pm.png)
![model_inl](plots/model_inl.png)
