| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of ICH and IDIS against twice the current into SUM at 18 uA, outputs held where the delay stage's switches put them | at most 5 | 2.6895 | % | slow sample 22 | 0.16276 | 2.6895 | met |
