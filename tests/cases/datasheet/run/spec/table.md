| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fT of the device case | at least 5 | 6.4284 | GHz | ss_hot | 6.4284 | 8.2735 | met |
