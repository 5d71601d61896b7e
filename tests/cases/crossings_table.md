| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| startup_margin | at least 1.5 | 1.3953 |  | ff_cold | 1.3953 | 2.0482 | missed on the schematic |
| core_oxide | at most 1.98 | 1.9125 | V | ff_cold iref=25u rcoil=0.698 rloop=0.1 | 1.7301 | 1.9125 | met on the schematic |
| wake_time | at most 1000 | 412.5 | ns | ss_hot | 233.19 | 412.5 | met |
