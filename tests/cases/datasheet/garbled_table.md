| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, slow | at most 5 | 4.2 | ns | ss_1v08_0c | 2.1 | met on the schematic |
