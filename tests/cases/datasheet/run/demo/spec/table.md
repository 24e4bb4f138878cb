| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output offset, both modes | at most 1 | 2.15 | mV | ff_hot mode=0 | -0.31 | 2.15 | missed on the schematic |
| Phase margin | at least 60 | 67.2 | deg | ss_cold | 67.2 | 81.3 | met on the schematic |
| Carry DNL, every seed | at most 0.5 | 4.62 | LSB | tt sample 2 | 0.47 | 4.62 | missed on the schematic |
| Worst setup slack | at least 0 | 13.23 | ns | tt | 13.23 | 13.23 | met |
