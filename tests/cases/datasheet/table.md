| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, slow | at most 5 | 4.2 | ns | ss_1v08_0c | 2.1 | 4.2 | met on the schematic |
| phase gap | at least 0 | 15 | ps | ff_1v32_85c | 15 | 40 | met on the schematic |
| model access | at most 15 |  | % |  |  |  | not measured |
