| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring frequency, fastest band at the high end of the control window | at least 3.25 | 3.6572 | GHz | slow | 3.6572 | 5.1099 | met on the schematic |
| Doubled-output duty cycle after trim, every mismatch seed | at least 48, at most 52 | 48.5 | % | slow | 48.5 | 51 | met on the schematic |
| Integrated jitter, stretch goal | at most 4 | 1.1684 | ps | typical | 1.1684 | 1.1684 | met on the schematic (stretch) |
| Failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack, routed logic, slow and fast corners, 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Mismatch seeds on which any of the calibration's five loops ran into an end of its range in either order | at most 0 | 2 |  | slow | 1 | 2 | missed on the schematic |
