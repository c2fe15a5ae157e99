# Kvco at the lock point: the regulator's gain from vctrl

The ring runs roughly as f = k (vreg - V_T), and the regulator sets vreg = vcm + 85 mV + G (vctrl - vcm), so Kvco
from vctrl is G times the ring's own slope. These attempts lowered G. All figures come from the schematic
(pre-layout transistors with estimated wire loads).

| Attempt | Regulator | G | Kvco |
|---|---|---|---|
| first cut | one input pair, feedback divider for 0.44 V at vcm | 1.25 | 12.2 to 14.4 GHz/V at tt, 12.5 to 15.1 at ff, -40 C, at the lock point |
| 1 | two pairs around vcm at 4:1, lvt sense devices at twice the density | not recorded | 8.8 GHz/V at band 8 (tt) |
| 2 | equal densities, rvt in the vcm pair, 4:1 | 0.88 at ff | 9.6 (tt) and 12.7 (ff) at band 8 |
| 3 | tails 2:1 | 0.70 | 4.9 (ss) to 10.3 (ff) at band 8 |
| 4 | tails 10:3, as built | 0.81 (0.78 ss, 0.85 ff) | 5.8 (ss) to 12.2 (ff) at band 8, 4.12 to 13.27 GHz/V at the lock point |

Kvco at band 8 is the secant over vcm +/- 25 mV of the ldo testbench, `signoff sim signoff/noscal7.toml ldo --corner
C` (attempts 1 and 2 at tt, 3 and 4 at each corner's own temperature: tt at 25 C, ss at 125 C, ff at -40 C). The
lock-point figures are `kvco_lock_min` and `kvco_lock_max` of the ring testbench, `signoff sim signoff/noscal7.toml
ring --corner C` at -40, 25 and 125 C: the first cut with the ideal capacitor bank, attempt 4 with the
gate-capacitance bank.

Lowering G scales Kvco at every corner alike, so the spread between ss at -40 C and ff at 125 C (3.2 times at the
lock point) stays. Attempt 3 put ss under 6 GHz/V while ff still read 10.3, and attempt 4 is the best balance of the
four, with the lock-point figures of the bank record. G can't also fall at slow and cold alone, because the two
pairs' gm ratio moves by only 0.07 over the corners.
