| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of ICH and IDIS against twice the current into SUM at 18 uA, outputs held where the delay stage's switches put them | at most 5 | 2.5392 | % | slow sample 12 | 0.045064 | 2.5392 | met |
