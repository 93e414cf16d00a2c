| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error after trim | at most 3 | 8.4 | ps | tt | 0.6 | 8.4 | not met |
| power | at most 6 | 0.876 | mW | tt | 0.876 | 0.876 | met |
