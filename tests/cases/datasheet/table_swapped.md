| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test pin against the selected node | at most 10 | 0.62 | mV | ss_cold | 0.4 | 0.62 | met on the schematic |
| output with no input, less 0.85 V | at most 8 | 0.66 | mV | ff_hot | 0.03 | 0.66 | met |
| model output against the transistors | at most 10 | 4.5 | mV | ff_hot | 0.8 | 4.5 | met |
