| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| WAKE after burst start at -56 dBm, transistors | - | - | - | - | - | - | met |
| offset at the comparator of each mismatch sample | - | - | - | - | - | - | met |
| wake threshold from its typical value, model, mean and 3 sigma | - | - | - | - | - | - | met |
| offset at the comparator, sigma | - | - | - | - | - | - | met |
| supply current while listening, typical | - | - | - | - | - | - | met |
| bias current within 5% of its started operating point, from enable | - | - | - | - | - | - | missed (nothing at ss_n20C_1v62) |
| VS_SIG - VS_REF at -56 dBm, detector core alone, every corner | - | - | - | - | - | - | stretch missed |
| WAKE pulses with no input, mismatch at every corner | - | - | - | - | - | - | stretch missed |
