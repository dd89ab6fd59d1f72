| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias generator from enable to nbias within 2% | at most 200 | 38.594 | ns |
