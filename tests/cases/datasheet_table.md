| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA -3 dB bandwidth | at least 175 | 235.9 | MHz | ss_hot | 235.9 | 298.7 | met on the schematic |
| Input-referred offset after calibration | at most 2 | 0.5962 | uA | ss_hot imbalance_ua=-8.0 | 0.0008501 | 0.5962 | met on the schematic |
| Input-referred offset after calibration, mismatch run | at most 2 | 0.4726 | uA | tt imbalance_ua=8.0 sample 1 | 0.1035 | 0.4726 | met on the schematic |
| Supply current | at most 5 | 0.9393 | mA | tt | 0.9393 | 0.9393 | met on the schematic |
| Model bandwidth against the transistors | at most 10 |  | % |  |  |  | not measured |
| Input-referred offset after a search 1 us after power-up | at most 2 | 0.1751 | uA | ss_cold | 0.00085 | 0.1751 | met on the schematic |
