| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| load switch pair from vout to a bottom plate, worst from 0.4 V to 1.4 V | at most 1500 | 1486.1 | ohm | ss_cold | 436.2 | 1486.1 | met |
| departure of C2/C1 from 1 in the worse pair, nominal, from wiring and fringe of the drawn array | at most 0.3 | 0.1548 | % | ff_hot | 0.1189 | 0.1548 | met |
