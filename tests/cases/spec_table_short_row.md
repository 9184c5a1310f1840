| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst droop | at most 0.7 | 0.70465 | ss_hot | missed |
