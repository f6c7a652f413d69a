| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output power into 50 ohm through the lumped network | at least 7 | 9.8412 | dBm | tt | 9.8412 | 9.8412 | met on the schematic |
