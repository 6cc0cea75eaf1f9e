| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest non-overlap gap at the switch gates | at least 0.5 | 1.6037 | ns | ff_1v0_125_bcs | 1.6037 | 2.3919 | met on the schematic |
| model THD against transistor THD, same tone and corner | at most 3 |  | dB |  |  |  | not measured |
