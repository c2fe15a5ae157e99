# Loop bench

The loop bench (`noscal7/loop.py`, bench `loop`) runs the whole transistor top level at one corner. It plays the
controller's part, because the controller RTL is not built yet, and it does so in the order the controller will:

1. Band search. With `hold` high and the pump idle (override on, code 0), C1 sits at vcm and the ring runs at
   mid-rail. Each band bit is tried MSB first and kept while the ring stays above N x 250 MHz. The two bands
   around the target are then compared and the nearer one is taken.
2. Two-point gain estimate. `hold` stays high, the override forces the pump continuously, first as UP and then as
   DN, at test code 24, so R1 carries the test current into the held C1 node and vctrl moves about 60 mV each way.
   Each frequency is turned into the count that the counter reads over 128 reference cycles on both edges of
   f/16, and the pump code is round(24 K N / D), with D the difference of the two counts.
3. Preset. vctrl for 4.0 GHz is read off the line through the two held points, then corrected once from the
   free-running frequency of an alignment run (the tuning law is curved, and the line alone missed by 73 MHz).
4. Release and lock. The lock run starts with the override on and the pump at code 0, C1 and C2 preset, and the
   first regular divider edge found by the alignment run. The override drops and the pump takes its code 0.5 ns
   before the first reference edge, which leads that divider edge by 50 ps. The run goes on for 210 ns.

K is set so that the design point (N = 14, 8 GHz/V, code 27 at 1.65 uA, D = 60.8) keeps its code:
K = 27 x 60.8 / (24 x 14) = 4.886. The code then scales as N / Kvco, which holds Icp R1 Kvco / N and with it the
bandwidth. At N = 16 and the nominal gain it gives code 31.

The bench prints every step: the band trials, both held frequencies and vctrl levels, both counts, D and the pump
code, the preset, the release time, the phase error of every reference cycle, and from the last 16 reference cycles
`lock_error_ps` (peak-to-peak), `lock_mean_ps`, the VCO cycles per reference cycle, `spur_dbc` and `power_mw`.
The supply comes through 1 Ohm with 200 pF of on-chip decoupling, so the divider's supply coupling shows in the
spur. The reference enters through 1 kOhm with 100 ps edges, and every controller output through 1 kOhm.

## Bring-up on behavioural stand-ins

The loop was first closed with every block replaced by its stand-in from `benches/behavioural/blocks.sp`, then the
blocks were swapped for their transistors one at a time. Each line is one run of the loop bench at tt with
`--behavioural` naming the blocks that were still stand-ins. The first five runs, with the stand-in ring, started
from the first divider edge, before the release sequence above was added, with a run of 260 ns.

| Transistor blocks | Band | D | Code | Initial error (ps) | lock_error_ps |
|---|---|---|---|---|---|
| none | 16 | 59 | 32 | 64.8 | 2.0 |
| refbuf, pfd | 16 | 59 | 32 | 42.6 | 1.2 |
| + pump | 16 | 61 | 31 | 42.9 | 2.2 |
| + loopfilter, bias | 16 | 62 | 30 | 42.7 | 2.3 |
| + ldo | 16 | 60 | 31 | 43.1 | 2.9 |
| + ring | 6 | 113 | 17 | 275.1 | 19.9 |
| + buffer | 6 | 113 | 17 | -506.8 | 248.7 |
| + divider (every block) | 6 | 113 | 17 | 43.6 | 4.7 |

The stand-in ring has the design gain (8 GHz/V from vctrl), so those runs read D near 61 and code 31. The
transistor ring reads D = 113 (14.7 GHz/V between the held points) and code 17, which keeps the product of code
and gain, and so the bandwidth, within 2% of the stand-in runs. With the transistor ring and the stand-in divider,
the stand-in counted its first cycles differently in the alignment and the lock runs, so the lock runs started
one and two VCO cycles off (275 and -507 ps) and had not settled in 210 ns. These two runs show that the blocks
work together, not the settling. The last line is the all-transistor run that `make loop` repeats.
