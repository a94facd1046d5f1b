| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rise | at most 150 | 181.25 | ns | slow | 133.5 | 181.25 | missed on the schematic |
| width | at least 20 | 52.1 | ns | slow | 52.1 | 52.1 | not measured |
