| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias generator from enable to nbias within 2% | at most 200 | 38.594 | ns | ss_cold_high | 38.594 | 38.594 | met on the schematic |
| current of one nbias unit | at least 2.5, at most 10 | 1.2 | uA | ss_cold_high | 1.2 | 1.2 | missed on the schematic |
