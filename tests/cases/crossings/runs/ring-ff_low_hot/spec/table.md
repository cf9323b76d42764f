| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the fastest band, over the usable control range | at least 1.05 | 1.71 | GHz | ff_low_hot | 1.71 | 1.71 | met on the schematic |
