| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst droop, active over passive | at most 0.7 | 0.70465 |  | ss_hot step_offset_ps=312.5 | 0.60931 | 0.70465 | missed on the schematic |
| Sampling edge to switch gate at half the high rail | at most 0.9 | 1.1524 | ns | ss_hot | 1.0119 | 1.1524 | missed on the schematic |
| Slice current at turn-on | at least 15, at most 25 | 15.287 | mA | ss_hot | 15.287 | 24.252 | met on the schematic |
