| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| change of up minus down width from no offset to fb 20 ps late | at least 15, at most 25 | 20.8 | ps | sf_low_cold | 20.8 | 20.8 | met on the schematic |
| crossing skew of up against upb in lock | at most 5 | 7.8 | ps | sf_low_cold | 7.8 | 7.8 | missed on the schematic |
| crossing skew of dn against dnb in lock | at most 5 | 4.19 | ps | sf_low_cold | 4.19 | 4.19 | met on the schematic |
