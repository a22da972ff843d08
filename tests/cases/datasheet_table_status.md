| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Routing violations of the logic | at most 0 |  | violations |  |  |  | skipped |
