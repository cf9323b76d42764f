| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| prescaler and counter divide by 16, 18 and 20 | at least 1 |  |  |  |  |  | not measured |
