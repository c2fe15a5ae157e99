| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached | at most 3 | 1.8 | GHz | ff temp=125 | 1.1 | 1.8 | met on the schematic |
| closed-loop -3 dB bandwidth after calibration, N = 12 | at least 7.5, at most 12.5 | 12.2 | MHz | ff | 8.0 | 12.2 | met on the schematic |
| random jitter at 3.5 GHz | at most 4 | 2.0 | ps | ss | 1.0 | 2.0 | met on the schematic |
| supply power at 4.0 GHz, transistors | at most 20 | 1.0 | mW | tt | 1.0 | 1.0 | met on the schematic |
| smallest slope of f(vctrl) at the lock point | at least 6 | 3.5 | GHz/V | ff temp=125 | 3.5 | 9.0 | missed on the schematic |
