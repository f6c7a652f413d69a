| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output power into 50 ohm through the lumped network | at least 7 | 7.8694 | dBm | ss_hot | 7.8694 | 10.402 | met on the schematic |
| Major-carry DNL from the weights read at the test pin, no trim | at most 0.5 | 0.3875 | LSB | ff_cold sample 2 | 0.2092 | 0.3875 | met on the schematic |
| Envelope INL, endpoint fit, on the model with the mismatch run's weights | at most 2 |  | LSB |  |  |  | not measured |
| System efficiency at code 512 (6 dB back-off) | at least 15 | 13.558 | % | ss_hot | 13.558 | 16.7 | missed on the schematic |
| DC power at peak code | at most 40 | 32.045 | mW | tt | 32.045 | 32.045 | met on the schematic |
