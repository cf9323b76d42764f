| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| change of up minus down width from no offset to fb 20 ps late | at least 15, at most 25 | 21.19 | ps | ff_low_hot | 21.19 | 21.19 | met on the schematic |
| crossing skew of up against upb in lock | at most 5 | 1.97 | ps | ff_low_hot | 1.97 | 1.97 | met on the schematic |
| crossing skew of dn against dnb in lock | at most 5 | 5.6 | ps | ff_low_hot | 5.6 | 5.6 | missed on the schematic |
