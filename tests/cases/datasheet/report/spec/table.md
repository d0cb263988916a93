| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency | at most 4 | 4.25 | GHz | ff | 2.5 | 4.25 | missed on the schematic |
| Least overlap | at least 15 | 20.5 | % | ss | 20.5 | 50 | met on the schematic |
| Least overlap, stretch | at least 30 | 20.5 | % | ss | 20.5 | 50 | missed on the schematic (stretch) |
| Failed logic checks | at most 0 | 0 |  | tt | 0 | 0 | met |
