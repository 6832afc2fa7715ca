| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Duty of each single write-clock cycle of wck and wckb, both cycles of a ring period, driven by the ring at the lock points of channels 10 and 13 (the specification's duty limit, per cycle) | at least 48 | 47.5 | % | slow temp=-40.0 | 47.5 | 47.5 | missed on the schematic |
| Duty of each single write-clock cycle of wck and wckb, both cycles of a ring period, driven by the ring at the lock points of channels 10 and 13 (the specification's duty limit, per cycle) | at most 52 | 50.02 | % | slow temp=-40.0 | 50.02 | 50.02 | met on the schematic |
| Rise and fall skew of the doubler and out_buffer, as the averaged duty error of wck or wckb less that of a zero-delay doubler on the same taps (quadrature budget) | at most 0.8 | 0.3483 | ps | slow temp=-40.0 | 0.3483 | 0.3483 | met on the schematic |
| Worst time from an edge of wck to the opposite edge of wckb, driven by the ring (the duty detector's input budget) | at most 0.5 |  | ps |  |  |  | not measured |
