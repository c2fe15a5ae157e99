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
3. Preset. vctrl for 4.0 GHz is read off the line through the two held points. An alignment run (20 ns, pump
   idle, C1 and C2 at the preset) then reads the free-running frequency, and the preset is moved along the held
   slope by the error. This repeats until the free-running frequency is within 0.3 MHz of 4.0 GHz, for at most
   four alignment runs, and the bench fails if it is not reached. The tuning law is curved, so the line alone
   misses by about 73 MHz and one correction leaves about 1.6 MHz.
4. Release and lock. The lock run is the last alignment deck continued. The override drops and the pump takes
   its code 0.5 ns before the first reference edge, which leads the first regular divider edge by 50 ps. The run
   goes on for 360 ns after the release.

K is set so that the design point (N = 14, 8 GHz/V, code 27 at 1.65 uA, D = 60.8) keeps its code:
K = 27 x 60.8 / (24 x 14) = 4.886. The code then scales as N / Kvco, which holds Icp R1 Kvco / N and with it the
bandwidth. At N = 16 and the nominal gain it gives code 31.

Every deck drives `ck_en` low at the operating point and releases it 0.5 ns into the run, as the controller does
when it leaves reset, so the divider starts from precharge. The supply comes through 1 Ohm with 200 pF of on-chip
decoupling, so the divider's supply coupling shows in the spur. The reference enters through 1 kOhm with 100 ps
edges, and every controller output through 1 kOhm.

## Settling

The phase error is the divider edge minus the reference edge at the detector, one value a reference cycle. We
call the loop settled at the first reference edge from which the means of the two 16-cycle windows ending there
agree within 1 ps, and keep agreeing at every later edge to the end of the run. The second condition matters,
because the two windows on either side of an overshoot peak can have equal means. `settle_ns` counts from the
release. A run whose last two windows differ by more than 1 ps, or which ends less than 350 ns after the
release, is not settled: the bench prints `settled = 0` with both window means and fails.

The lock figures come from the settled part, from the settle edge to the end (at least the last 16 cycles).
`lock_error_ps` is the peak-to-peak error over the last 16 cycles, which is what the lock rows hold.

| Figure | Meaning |
|---|---|
| `alignN_error_mhz` | free-running frequency minus 4.0 GHz in alignment run N |
| `release_band`, `release_code`, `release_n` | controls at the release |
| `release_vctrl_v`, `release_c1_v` | both filter nodes at the release |
| `release_frequency_error_mhz` | free-running error of the last alignment |
| `release_phase_error_ps` | error at the first reference edge |
| `release_time_ns` | release time from the start of the deck |
| `phase_error_NNN_ps` | error at every reference edge after the release |
| `settle_ns`, `settled` | settling as defined above |
| `window_mean_a_ps`, `window_mean_b_ps` | means of the last two 16-cycle windows, earlier first |
| `lock_error_ps`, `lock_mean_ps` | peak-to-peak and mean over the last 16 cycles |
| `vco_cycles_per_ref_min`, `_max`, `f_settled_ghz`, `spur_dbc`, `power_mw` | over the settled part |
| `NAME_cpu_s`, `loop_bench_cpu_s` | CPU time of each deck and of the whole bench |

The release state and the phase-error history are also written to `release_state.json` in the run folder, so the
loop model can start from the same band, code, filter voltages, frequency error and phase error.

## Results

Schematic runs of `signoff sim signoff/noscal7.toml loop --corner C` at each corner, 360 ns after the release. The
initial error is the intended 50 ps less the difference of the reference buffer's delay from the 25 ps that the
bench allows for, so it moves with the corner. Every reference cycle of the settled part holds exactly 16 VCO
cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, code | 5, 16 | 2, 21 | 13, 18 |
| alignment errors (MHz) | 80.666, -0.862, 0.028 | 41.920, -0.039 | 80.481, 0.323, -0.002 |
| release vctrl, C1 (V) | 0.339457, 0.339456 | 0.332403, 0.332217 | 0.360509, 0.360513 |
| initial error (ps) | 43.46 | 30.28 | 52.61 |
| trough (ps) | -15.41 | none | -16.59 |
| settle_ns | 344.5 | 288.5 | 300.5 |
| window means (ps) | -6.043, -5.344 | -7.311, -7.766 | -3.106, -3.326 |
| lock_error_ps | 0.254 | 0.308 | 0.274 |
| f_settled_ghz | 3.99998 | 4.00002 | 4.00002 |
| spur_dbc | -82.97 | -81.04 | -82.05 |
| power_mw | 2.061 | 1.660 | 3.037 |

Note that the tail still moves by 0.016 to 0.020 ps a cycle at the end of every run, which is inside the 1 ps
rule and puts about 0.26 ps of slope into `lock_error_ps`. At ss the error approaches its offset from above without
overshoot, because the release also steps the frequency there (see the design notes).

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
work together, not the settling. The last line is the first all-transistor run, made with a single preset correction and a 210 ns run, before the settling rule above.
