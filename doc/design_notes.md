# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic (pre-layout
transistors with estimated wire loads) unless a line says otherwise.

## Run time

**The regression budget.** The whole `signoff run`, with the layout flow and the four planted faults, must cost at
most 200 CPU minutes, so that CI lands within 120 minutes on a two-core machine, and at most 40 minutes of wall time
on eight cores. `make test` times the run and prints the CPU minutes of every bench at every corner from the run
folders it leaves, and of every planted fault from the run that signoff makes in its copy (`noscal7/cputime.py`). A
command bench gives its own printed CPU time. A deck bench gives the time from its command file to its newest file,
which is the CPU time of its single ngspice thread when the machine runs no more jobs than it has cores.

**The CI run of 08c8002 is within the budget.** `.ci/run` on a clean clone with an empty HOME, on eight cores with
nothing else running, took 40.8 minutes of wall time and 183.4 CPU minutes for the whole `signoff run`, with the
fractional mode's first part (the divider's fractional bench, the fractional model runs and the larger controller).
It passed 63 of 65 rows, the two open ones being the out-of-reach Kvco rows at 3.767 and 13.33 GHz/V, and all four
planted faults. By their own folders the benches with the flow took 163.5 and the faults 20.0.

| Bench | Variants | tt | ss | ff | All, 08c8002 (CPU min) | All, 10adf97 (CPU min) | All, 64f36eb (CPU min) |
|---|---|---|---|---|---|---|---|
| loop | 4 | 19.6 | 11.3 | 15.8 | 46.7 | 56.6 | 50.1 |
| ring | 15 | 13.9 | 13.7 | 14.1 | 41.7 | 50.2 | 45.0 |
| model | 6 | 9.0 | 8.8 | 10.1 | 27.9 | 33.6 | 30.8 |
| flow | 1 | 13.7 | | | 13.7 | 15.6 | 14.2 |
| buffer_mismatch | 3 | 2.8 | 2.7 | 3.9 | 9.4 | 11.8 | 10.8 |
| divider_frac | 3 | 2.3 | 2.4 | 2.6 | 7.4 | 8.7 | 7.2 |
| vctrl_offset | 3 | 1.8 | 1.8 | 1.8 | 5.4 | 6.5 | 5.5 |
| ldo | 10 | 1.3 | 1.4 | 1.8 | 4.5 | 5.5 | 4.6 |
| buffer | 15 | 0.8 | 0.8 | 0.7 | 2.3 | 2.6 | 2.3 |
| loopfilter | 3 | 0.4 | 0.6 | 0.4 | 1.4 | 1.6 | 1.4 |
| logic | 1 | 1.3 | | | 1.3 | 1.4 | 1.3 |
| bias | 9 | 0.4 | 0.3 | 0.3 | 1.1 | 1.2 | 1.1 |
| pump | 3 | 0.2 | 0.2 | 0.2 | 0.7 | 0.9 | 0.8 |
| fault `crossing_bound_ns` (flow bench) | 1 | | | | 17.1 | 17.7 | 17.4 |
| fault `even_count` (logic bench) | 1 | | | | 1.2 | 1.3 | 1.6 |
| fault `pump_up_switch_fins` (pump bench) | 3 | | | | 0.8 | 0.8 | 1.0 |
| fault `pump_weight32_half` (pump bench) | 3 | | | | 0.8 | 0.9 | 0.9 |
| Whole run | | | | | 183.4 | 214.9 | 194.6 |

The CI run of c056a51, whose change from 08c8002 only shares the rawfile reader between two post scripts, met the
same 63 of 65 rows and all four faults in 41.2 minutes of wall time and 192.2 CPU minutes for the whole run (benches
174.3, faults 19.0). Every bench read 5 to 10% more CPU with the same decks (ring 45.6, loop 49.6, model 29.6), with a
single fractional divider run at ss, about 2.4 CPU minutes on one core, beside it for its first minutes. The two runs
bound what this machine's speed does to the same work, and the second leaves 7.8 CPU minutes of the budget.

**The CI run of 10adf97 was over the budget by 14.9 CPU minutes, on the same decks.** Its change from c056a51 is in
the documents and the open list alone. `.ci/run` on a clean clone with an empty HOME, on eight cores with nothing
else running, took 45.9 minutes of wall time and 214.9 CPU minutes for the whole `signoff run` (benches 196.3 and
faults 20.7 by their own folders; the second last column above, whose tt, ss and ff columns are those of 08c8002). It
passed the same 63 of 65 rows, with the Kvco rows at the same 3.767 and 13.33 GHz/V, and all four faults. The three
largest benches read 20 to 21% more CPU than at 08c8002 (ring 50.2, loop 56.6, model 33.6) and the other benches 8 to
29%, while the faults, which run after the benches, read 0 to 8% more. The CI run of 64f36eb, whose change from
10adf97 is again in the documents and the open list alone, met the same rows and faults in 42.8 minutes of wall time
and 194.6 CPU minutes (benches 175.1 and faults 20.9, the last column above). The same work has now cost 183.4, 192.2,
214.9 and 194.6 CPU minutes and 40.8 to 45.9 minutes of wall time on this machine, so the budget of 200 CPU minutes
and 40 minutes of wall time is not held with the present decks. It stands in the open list (`ci_cpu_budget`) until
cuts leave room for this machine's spread.

An earlier CI run of 648002b, with the ring testbench's gate load raised to the divider's 25 fins, stopped in the ring
bench at ss, -40 C (Ring and band bank); its benches took 181.5 CPU minutes before the buffer testbench took the
divider's gate load, and it was stopped during the faults.

**The CI run of c977a9d was over the budget by 3.3 CPU minutes.** `.ci/run` on a clean clone with an empty HOME,
on eight cores with only light unit-test and single-deck jobs beside it, took 42.0 minutes of wall time and 203.3 CPU
minutes for the whole `signoff run`. By their own folders (printed times and file times, not the same measure as the
run's) the benches with the flow took 176.4 and the faults 31.1. It passed the same 50 of 52 rows as the loaded run
of d41104d, with the two open Kvco rows at the same 3.767 and 13.33 GHz/V, so that run's 249.2 CPU minutes were
inflated by about a fifth, not by a half as estimated there. Against the quiet run of d26c01a (174.4 for the run),
the additions are the auto-zeroed offset transient (5.3), the loop bench's bias-fed pump and measured reference
placement, and the model bench's offset relock runs. The cuts that bring the run back under 200, with the fractional
mode's first part added, are in the next paragraphs.

**The fractional mode's cost and the cuts that pay for it.** The first part of the fractional mode adds the
divider's fractional bench (about 2 CPU minutes a corner), the model bench's fractional runs (66 to 79 CPU seconds
a corner, left out of the doubled-wire variant), a larger controller for the flow and for the planted SDC fault
(796 against about 630 CPU seconds for the flow bench), and a divider of 298 transistors in place of 180 wherever a
deck runs it whole (the buffer bench went from 84 to 116 CPU seconds at tt). Four cuts pay for it, and no row,
corner, variant, temperature, seed or fault was dropped for any of them:
- The planted fault `pump_weight32_half` reran the model bench at three corners (15.9 CPU minutes). It now aims at
  the pump's carry DNL, a row of the pump bench (Planted faults, below), which costs about 15 CPU seconds a corner.
- The buffer testbench, and with it the duty-mismatch samples, holds the divider as its clock gate with its 25
  clock fins as gate load, as the ring testbench does. The whole divider tripled the deck's run time and moved no
  duty cycle by more than 0.001 points at tt in any of the buffer bench's five variants (154 against 51 CPU seconds),
  and the worst mismatch samples read 51.898%, 51.725% and 52.222% at tt, ss and ff both ways (doc/mismatch.md).
  The mismatch bench took 3.5 CPU minutes at tt and 5.2 at ff at 6e6a711. The loop bench's ten transistor cycles
  still run the whole divider clocked behind the buffer.
- The characterisation and the duty-mismatch samples spend less time on operating points. Most characterisation
  and jitter decks failed Newton's direct start and found their operating point by gmin stepping, and the ring's
  bias-point noise deck did that 32 times. They now use source stepping, which found the same points in a tenth of
  the time or less (20.3 s against 1.9 s for the 32 points of the noise deck at tt). A deck whose source stepping
  fails runs again as written, with gmin stepping. That happened on band 17's tuning curve at ff, so the tuning
  curves keep gmin stepping, which costs them 0.2 s either way. The noise tables gave the same white and flicker
  sums within 3e-8, the pump's sweeps the same currents within 4 ppm, and the band sweep's frequencies moved by at
  most 7e-5. The duty-mismatch bench solves its deck without mismatch once a corner and gives every sample those
  node voltages as a nodeset, so 21 of 30 samples at tt and 23 at ss converge directly and the rest fall back on
  gmin stepping as before. Their operating points took 38.3 s before and 6.7 s after at tt.
- The ring's kick run steps at 3 ps. The kicked and the quiet copy share every time step, so the step's error falls
  on both alike. Against 2 ps at tt, 3 ps moved the rms ISF by 0.06%, the thermal and flicker coefficients by 0.13%
  and 0.25%, and the phase noise by less than 0.01 dB, and the run took 51 s against 71 s. At 4 ps the negative
  kicks missed the ISF by 120% of the rms shift, against the 15% the check allows.

With the characterisation's cuts the model bench's row figures moved only by one step of the controller's gain
count here and there (relock 3.332 to 3.200 us at ss with code 36 for 37, 3.204 to 3.328 us at ff, jitter 0.963 to
0.979 ps at ff, where the estimate's own calibration came one code lower), and the loop bench's only by the gain
count D (74 for 75 at tt, same code) and the agreement at ss (13.74 to 13.73%). These are the one-step flips that
the bands' tens of ppm already give (Controller around the model). Two cuts were tried and dropped. Ending the
settling run at 400 ns in place of 460 ns after the release still counts as settled at tt, but the last two window
means then differ by 0.215 ps against 0.054 ps and `lock_error_ps` reads 0.093 against 0.014 ps, because the tail is
still closing. Source stepping in the LDO deck failed at a later operating point and fell back on ngspice's
transient operating point, which is slower.

| Bench | Variants | tt | ss | ff | All, c977a9d (CPU min) |
|---|---|---|---|---|---|
| ring | 15 | 14.4 | 14.4 | 14.7 | 43.5 |
| loop | 4 | 19.4 | 10.3 | 13.7 | 43.4 |
| model | 6 | 10.9 | 9.8 | 11.9 | 32.6 |
| buffer_mismatch | 3 | 7.6 | 7.0 | 9.8 | 24.4 |
| flow | 1 | 10.5 | | | 10.5 |
| ldo | 10 | 2.5 | 2.2 | 2.8 | 7.5 |
| buffer | 15 | 1.9 | 1.8 | 1.8 | 5.5 |
| vctrl_offset | 3 | 1.8 | 1.8 | 1.8 | 5.3 |
| bias | 9 | 0.4 | 0.6 | 0.7 | 1.6 |
| pump | 3 | 0.4 | 0.4 | 0.3 | 1.1 |
| logic | 1 | 1.0 | | | 1.0 |
| fault `pump_weight32_half` | 3 | | | | 15.9 |
| fault `crossing_bound_ns` | 1 | | | | 13.1 |
| fault `even_count` | 1 | | | | 1.1 |
| fault `pump_up_switch_fins` | 3 | | | | 1.0 |

The CI run of d26c01a (`.ci/run` on a clean clone with an empty HOME, on eight cores, nothing else running) is the
first with the flow and the faults. It took 33 minutes 22 s of wall time and 175.0 CPU minutes for the whole
`.ci/run`, of which `signoff run` took 174.4. The table gives that run beside the three earlier runs of the issue
before the flow. Those ran the same decks as each other and printed identical figures, yet their CPU time grew from
run to run on this virtual machine, whose speed varies (the unit tests alone took 28 s in the first and 47 s in the
third). On the ring bench, whose decks did not change, the run of d26c01a sits near the slowest of them.

| Bench | Variants | tt | ss | ff | All, d26c01a (CPU min) | a104500 | eaf1ee4 | fa2de7a | From |
|---|---|---|---|---|---|---|---|---|---|
| ring | 15 | 15.0 | 14.3 | 16.0 | 45.3 | 46.3 | 40.6 | 36.1 | file times |
| loop | 4 | 16.1 | 7.2 | 9.7 | 32.9 | 43.5 | 41.3 | 34.1 | printed |
| model | 6 | 10.2 | 8.8 | 10.7 | 29.8 | 31.8 | 31.9 | 24.6 | printed |
| buffer_mismatch | 3 | 6.9 | 6.5 | 8.5 | 22.0 | 27.5 | 24.2 | 23.2 | printed |
| flow | 1 | 10.9 | | | 10.9 | | | | printed |
| buffer | 15 | 1.6 | 1.6 | 1.8 | 5.0 | 7.0 | 5.8 | 3.9 | file times |
| ldo | 10 | 1.2 | 1.2 | 1.5 | 4.0 | 6.2 | 5.1 | 4.7 | file times |
| vctrl_offset | 3 | 0.8 | 0.7 | 0.8 | 2.3 | 3.2 | 2.4 | 2.4 | printed |
| logic | 1 | 0.8 | | | 0.8 | 0.7 | 0.6 | 0.6 | printed |
| bias | 9 | 0.2 | 0.2 | 0.1 | 0.5 | 0.6 | 0.6 | 0.6 | file times |
| pump | 3 | 0.1 | 0.1 | 0.1 | 0.4 | | | | file times |
| Benches | 70 | | | | 153.8 | 166.9 | 152.5 | 130.2 | |
| fault `pump_weight32_half` (model bench, tt, ss, ff) | 3 | | | | 11.5 | | | | printed |
| fault `crossing_bound_ns` (flow bench) | 1 | | | | 9.2 | | | | printed |
| fault `even_count` (logic bench) | 1 | | | | 0.7 | | | | printed |
| fault `pump_up_switch_fins` (pump bench, tt, ss, ff) | 3 | | | | 0.4 | | | | file times |
| Whole run | | | | | 175.5 | 209, estimate | 192, estimate | 167, estimate | |

The loop bench's tt column holds its normal and its doubled-wire variant. The earlier runs' loop column also holds
the transistor calibration at tt, which has left CI (below), and their flow and fault figures were estimates from a
trial flow. The CI run of ca6dd8b, whose later commit changed only documents and `signoff/pending`, printed the same figures
in 32 minutes 54 s and 161.7 CPU minutes for the whole `.ci/run` (benches 135.9, flow included, faults 27.1), with a
second task using up to four cores during its faults. The CI run of d50f401, with the modes, the datasheet and the crossings' documents, took 33 minutes 33 s and
169.0 CPU minutes (benches 145.0, faults 23.3) with identical figures. The whole run of d26c01a is 12% under the
budget. The same decks cost 28% more in the slowest of the earlier
runs than in the fastest, so a slow machine can take up most of that margin, and the table is to be read again
after each landing. The faults run in parallel at the end of the run, two cores each on eight cores, and took 551 s of wall time, set by
the model fault's three corners.

**The transistor calibration left CI.** At tt with normal wires the loop bench also ran the band search and the
two-point estimate on the whole transistor top, five 12 ns trials and two 24 ns held runs that took 313 CPU seconds
in the CI run of f51d2df, although no row reads their band and code. They now run in a bench of their own,
`loop_calibration` (`make loop-calibration`, at tt), which `signoff run` leaves out because no row names it, and
the loop bench takes only the model's calibration at every corner (`doc/loop.md`). At commit 04eb944, `signoff sim
signoff/noscal7.toml loop --corner tt -j 1 --at wire_scale=1.0` printed every other line of that CI run's tt
variant unchanged, from the band sweep to the last phase error (lock_error_ps 0.034 ps, agreement_pct 2.83%,
spur_dbc -87.40 dBc, power_mw 2.943 mW), and took 462 CPU seconds against 882 s in that CI run. The decks that the
two runs share also moved (the settling run took 144 s against 187 s, the ten transistor cycles 101 s against
195 s), so the saving that belongs to the change is the calibration's own 275 to 313 s, about 5 CPU minutes of a
whole run. The calibration bench at tt found band 10 and code 30 on transistors, as before, in 358 CPU seconds.

The run before this work, the CI run of e3df42f, took 206 CPU minutes and 32 minutes, and one of 75329c3 before it
442 CPU minutes and 78 minutes. The paragraphs below give the change of each bench with its own runs (the ring
bench sweeps the bands at each control level, the loop bench takes its band and code from the model's calibration,
the model bench measures one tuning curve first and only those its locks end on, the bias bench runs each
temperature once at a 1 ns step, and the ldo, buffer and duty-mismatch decks take 50 steps a cycle or the buffer
deck's 2 ps). No row, corner, temperature, sample or wire scale was dropped: the CI runs of fa2de7a and eaf1ee4 judged the same
48 rows as the run of e3df42f, with the same 39 met, and the two runs printed identical figures.

The first lock run at tt (about 220 ns of the whole transistor top at a 4 ps maximum step) took 493 CPU seconds in
`make loop` alone on the machine, and the whole loop bench 844 s. At ff, with 2 ps steps, the whole bench took
1660 s. A 2 ps step costs 4.4 s a nanosecond against about 2 s at 4 ps, and the ring's frequency agreed within 0.03%
between the two.

**The settled lock run on the whole transistor top took 38 to 51 CPU minutes a corner.** With the two-pair
regulator, the gate-capacitance bank and the 460 ns run that the settling rule needs, the lock run alone took
2261 s at tt, and the whole bench 3044 s (51 minutes) at tt and about 30 at ss. That is over the 30 minutes a corner
at which the specification's two-run scheme takes over, at every corner, so the loop bench now uses it everywhere.
The settling run replaces the regulator, ring, buffer and divider by a fitted block, and ten reference cycles run on
the whole transistor top. The whole bench now takes 1045 s at tt, 1087 s at ss and 1418 s at ff (3 ps steps), of
which the settling run takes about 245 s and the ten transistor cycles 153 to 200 s (`signoff sim
signoff/noscal7.toml loop`, each corner, three benches sharing the eight cores). The settling run could not take
a longer step: at 10 and 20 ps it stopped at the release with "time step too small" at vdd.

CPU time of the model bench: the characterisation took 705 s at tt, 525 s at ss and 874 s at ff in the runs
that met the model rows at every corner (`signoff sim signoff/noscal7.toml model`, each corner, on the same loaded
machine), and the two calibrations, the two bandwidth sweeps and the relock about one more minute. The bench now
prints its whole CPU time as `model_bench_cpu_s`. The logic bench took 46 s of wall time.

The whole `.ci/run` of the previous landing took 4629 s (77 minutes) of wall time, with the whole transistor lock
run at every corner and the ring bench at 15 to 20 minutes a variant. With the two-run scheme and the faster ring
bench, `.ci/run` on a clean clone with an empty HOME took 42 minutes 50 s of wall time and 259 CPU minutes on the
eight cores, inside the 45-minute aim and over the specification's 30. The ff loop bench (about 24 minutes, 3 ps
steps) started late in signoff's pool and set the end of the run.

**The divider load costs the ring bench four times its run time.** Bands 0 and 31 at tt, 25 C took 22 s without
the divider on ck_div and 84 s with it, and their ten frequencies agreed to five digits, because the buffer runs
from vdd and shields the ring from the divider. The whole ring bench with the ideal bank took 25 minutes of wall time at
tt, 25 C and 36 at ff, -40 C with its 3 ps step, on the shared machine. The gate-capacitance bank adds 70 devices,
and the bench took 31 minutes at ss, -40 C, so its limit is now 45 minutes.

**A divider held by its clock enable cost as much.** With L8 the divider's only load on ck_div is its clock gate,
so the ring bench first held the whole divider with ck_en low. The tt run still took about 45 s a band, because the
matrix, not the switching, sets the time. The clock gate is now its own subcircuit (`divider_clock`), and the ring
bench instantiates it with the 21 clock fins of the chain behind it as gate load, at about 20 s a band. The buffer
bench keeps the whole divider, clocked.

**The ring bench spent two thirds of its time waiting for levels to settle.** Each band ran 13.9 ns of settling
and 2.85 ns times (1 + 0.075 code) of windows at a 4 ps step (3 ps below 0 C), so a variant took 10 to 17 CPU
minutes. We read the waveforms of bands 0, 15 and 30 at ss and ff, -40 C and of bands 0 and 31 at ss, 25 C and
ss, 125 C, and changed four things:

- The windows hold about 1.8 periods of the slowest case (ss, -40 C) in place of 2.6 to 4.
- Below 0 C a vctrl step settles within 1.2 ns at ss and ff, so the levels settle for 3.0, 1.2, 1.0, 0.9 and
  0.7 ns. The regulator is much slower at ss and 125 C (band 31 is still 0.06% off 2.5 ns after a step), so at 25
  and 125 C they settle for 3.3, 2.5, 2.5, 2.4 and 2.3 ns, close to the old 3.3, 2.5, 2.8, 2.8 and 2.5 ns. Even
  so, the first level of band 31 at ss, 125 C still moves by about 0.05% across its window, in the old deck as in
  the new one.
- The frequency error of the step grows as (step x frequency) squared, about 3 ppm for each (ps GHz) squared
  (bands 0, 15 and 30 at ff, -40 C, run at 2, 3 and 6 ps). Band 0 keeps its step, and slower bands take longer
  ones: 4 ps from band 12 and 6 ps from band 28 below 0 C, 6 ps from band 20 above. No frequency moves by more
  than about 0.1% for it.
- The band runs find their operating point by source stepping (251 Newton iterations against 1201 for gmin
  stepping, and the same node voltages within 5 uV at ff, -40 C). It converged in all 32 bands at every corner
  and temperature, with and without doubled wires. The band runs also use reltol = 1e-2, which saves 7% of the
  iterations and moved no frequency by more than 34 ppm at ff, -40 C.

We tried and dropped a 6 ps step in every band (band 0 read 0.55% low at ff, -40 C against 3 ps) and a 4 ps step
in every band below 0 C (about 0.17% low at band 0, scaling the 2 and 3 ps runs by the square law, too close to
the 0.2% that we allowed). A faster solver cannot help, because the device evaluations take 92% of the
analysis time. One continuous transient over all bands was not built. We estimate that it would save only the
first level's extra settling after the operating point, about 0.8 ns a band at 25 and 125 C, because a band step
would need the same settling as a vctrl step.

The CPU times below are for the ring testbench on the schematic. The runs were made with `signoff sim
signoff/noscal7.toml ring --corner C --at temp=T` on the shared machine, and the user time was read while they
ran. For the two rows marked "same time", the decks that signoff wrote for the old and the new bench were run
by hand side by side, so that both met the same load. Separate runs of the same decks took up to 25% more. The
new tt, 25 C run with doubled wires is also the deck that signoff wrote, run by hand.

| Corner, temperature | Wires | Before (s) | After (s) | Ratio |
|---|---|---|---|---|
| tt, 25 C, same time | 1x | 634 | 450 | 1.41 |
| tt, 25 C | 2x | 657 | 395 | 1.66 |
| ff, -40 C, same time | 1x | 755 | 342 | 2.21 |
| ff, -40 C | 2x | 995 | 393 | 2.53 |
| ss, 125 C | 1x | 790 | 493 | 1.60 |
| ss, -40 C | 1x | not run | 276 | |

The ss, 125 C run was made before the pushing reference run was added (see Ring and band bank), which costs
about 10 s more. The time is halved below 0 C only. At 25 and 125 C the settling at ss sets the length of every
level, and the bench runs about 1.4 to 1.7 times faster.

On the same runs, no frequency moved by more than 0.092% (band 0 at vcm + 0.1 V, ff, -40 C, doubled wires), no
Kvco figure by more than 0.26% (`kvco_lock_max`, same run), the smallest overlap by at most 1.3 MHz (0.14%, ff,
-40 C), the largest band step by at most 0.02 points (7.558 to 7.578% at tt, 25 C) and the lock offsets by at
most 0.22 mV. No band picked for a target changed. The pushing figure moved by far more, because the old one was
mostly drift: 0.0015 to 0.0031 %/% at tt, 25 C, 0.0031 to 0.0031 with doubled wires, 0.035 to 0.0078 at ff,
-40 C, 0.037 to 0.0082 with doubled wires, and -0.0047 to -0.0079 at ss, 125 C (the last from the pushing runs
of the new deck alone). At ss, -40 C the new deck reads 0.0036 %/%. At ss, 125 C a higher vdd slows the ring in
both decks. The ring testbench's time-out stays at 45 minutes, because no whole CI run was made with the new
deck.

**The ring bench now sweeps the bands at each control level.** Each band used to run a transient of its own
through five vctrl levels, and most of its time went to the operating point and to settling after each vctrl
step. Now each run holds vctrl at one level and steps through a group of bands that share a time step, one slot
a band. Every band runs at vcm - 0.1 V, vcm and vcm + 0.1 V. The control script then picks the bands nearest
3.0, 3.5 and 4.0 GHz at mid-rail, as the search does, and runs them at vcm - 75 mV with band 0 and at vcm + 75 mV
with band 31, so the lock slope keeps its five levels and the offset cover rows keep their bands. The time steps
are those of the old deck, and the pushing runs are unchanged. `kvco_min` and `kvco_max` feed no row and now
cover only the bands that run at vcm + 75 mV. The post script reads the band code of every window from the five
bit columns.

We read the settling from hand runs that held one level and switched single bits on and off every 4 ns, at ss,
125 C, ss, -40 C and ff, -40 C:

- A bit switched on came within 0.03% in 0.4 to 2.8 ns, the longest for bit 4 at ss, 125 C and vcm - 0.1 V,
  and in half that time or less from vcm upwards.
- A bit switched off settles more slowly, because its bank node rises through the one-fin hold device while the
  ring still drives the capacitor. Bit 2 took 2.2 to 2.5 ns and bits 3 and 4 took 3 to 4 ns. Within a group the
  bands follow a Gray code, which never switches bits 3 and 4 off, and each slot settles for the slowest bit it
  moves. The ring charges the bank node cycle by cycle, so a bit switched off also waits three periods of the
  slowest case (1.7 windows).
- From the operating point the first band at vcm - 0.1 V was still 0.09% fast after 3.3 ns at ss, 125 C and
  0.11% fast after 3.0 ns at ss, -40 C, which is what the old deck read there. It came within 0.03% at about
  4.3 ns at both, so the first slot at vcm - 0.1 V and vcm - 75 mV settles for 4.5 ns. At vcm and above it
  settles for 3.3 ns, and 2.0 ns below 0 C.

In the new runs no window's last period differs from its first by more than 0.04%, and the ten above 0.02% are
bands 0 to 4 at 6 to 10 GHz, many periods after their band change, where a period spans only 25 to 45 time steps.
The CPU times below are the ngspice user times of `signoff sim signoff/noscal7.toml ring --corner tt,ss,ff -j 3`
at 4e45b94 (before) and 1b57c50 (after), schematic, read while the runs went on the shared machine. The whole
bench took 4775 s of user time before and 2368 s after (50%). The same deck varied by up to 30% from run to run
(the previous state of the new deck took 158, 203 and 138 s at ff, -40 C), so the last two rows are the decks that
signoff wrote, run by hand side by side.

| Corner, temperature | Wires | Before (s) | After (s) | Ratio |
|---|---|---|---|---|
| tt, -40 C | 1x | 265 | 149 | 0.56 |
| tt, 25 C | 1x | 321 | 143 | 0.45 |
| tt, 125 C | 1x | 319 | 139 | 0.44 |
| ss, -40 C | 1x | 287 | 164 | 0.57 |
| ss, 25 C | 1x | 359 | 156 | 0.43 |
| ss, 125 C | 1x | 353 | 147 | 0.42 |
| ff, -40 C | 1x | 290 | 167 | 0.58 |
| ff, 25 C | 1x | 392 | 157 | 0.40 |
| ff, 125 C | 1x | 387 | 152 | 0.39 |
| tt, -40 C | 2x | 289 | 167 | 0.58 |
| tt, 125 C | 2x | 308 | 154 | 0.50 |
| ss, -40 C | 2x | 256 | 162 | 0.63 |
| ss, 125 C | 2x | 317 | 146 | 0.46 |
| ff, -40 C | 2x | 275 | 176 | 0.64 |
| ff, 125 C | 2x | 333 | 169 | 0.51 |
| ff, -40 C, same time | 1x | 254 | 173 | 0.68 |
| ss, 125 C, same time | 1x | 300 | 144 | 0.48 |

Counted in time points, which the load does not move, the new deck takes 0.50 of the old one at 25 and 125 C and
0.67 below 0 C (ngspice's data rows at tt, 25 C, ss, 125 C, ff, 25 C, ss, -40 C and ff, -40 C). The saving is
smallest below 0 C, where the old deck's levels settled for only 0.7 to 3.0 ns and its bands 0 to 9 ran at 3 ps,
and where the new deck's first slot at vcm - 0.1 V needs 4.5 ns in each of four groups of bands. Every row's
verdict is the same at every variant, the lock and pushing bands are the same, and the pushing figures are equal.
The range and mid-rail figures moved by at most 0.17%, the smallest overlap by at most 1.4 MHz (0.23%) and the
lock slopes by at most 0.43% (5.842 to 5.817 GHz/V at ss, 125 C with doubled wires). The larger moves are where
the old deck read a level that had not settled. Band 0 at vcm - 75 mV at ss, -40 C read 4.5022 GHz in the old
deck, 1.2 ns after a 25 mV step, and 4.5091 GHz in the new one, and a hand run that held it for 10 ns settled at
4.5087 GHz. At ss, 125 C the old deck read vcm - 0.1 V 0.05 to 0.1% fast, and the lock slopes follow those levels.

Three things went wrong on the way. The first full run let bit 0 settle for 0.6 ns after it went off, the time
read on bands 0 to 2. In bands 20 to 30 at vcm - 0.1 V that is less than one period, and their windows still
moved by up to 0.1% at ss, 25 C and ss, 125 C, so a bit switched off now also waits three periods. A pwl source
altered from the control script (`alter @vb4[pwl] = [ ... ]`) stayed at zero in a trial deck without an error,
so the band bits are pwl sources of parameters, which `alterparam` sets before a `reset`, as the vctrl levels
were before. `signoff sim ... ring --at temp=25` also ran
the doubled-wire variant at 25 C, because the wire rows keep their own `wire_scale`, so single variants need
`--at wire_scale=1` as well.

**The lock run at tt did not settle in 360 ns on the two-pair regulator.** The last two 16-cycle window means were
-8.62 and -7.24 ps apart by 1.38 ps, and the means a window apart closed by 3.2, 4.0 and 2.2 ps before that, which
is a decay of about 110 ns. One more window brings the pair under 1 ps, so the lock run now lasts 460 ns after the
release at every corner. The cost is about 28% more CPU time in the lock run.

The CI run of 9a27f5c, with the jitter estimate in every model run, the mismatch benches and the doubled-wire
model and lock rows added, took 75 minutes 47 seconds and 477 CPU minutes on a clean clone (8 cores). The three
`buffer_mismatch` runs took 25 to 31 CPU minutes each, the loop bench 1544 s at tt and 2060 s at ff, and the
jitter part of a model run about 200 CPU seconds.

The CI run of e3df42f, with the divider reset, the regulator's noise repair, the bank's hold devices, the settled
pushing runs and k_target = 90, took 32 minutes 18 seconds of wall time and 206 CPU minutes (12325 s user and 28 s
system for the whole `.ci/run`) on a clean clone with an empty HOME on eight cores, and ended SIGNOFF OPEN. The run
before it, of 5fffb84, took 38 minutes and 231 CPU minutes and ended SIGNOFF FAIL on two operating points at -40 C
and the ring noise's flicker check (Ring and band bank, and Crossings). The whole run is still over the 160
CPU-minute share that the regression budget leaves before the flow and the faults. The CI run of 86b0ec4, which
changed only documents, took 41 minutes 27 seconds and 224 CPU minutes while four model bench runs of the crossings
shared the machine, and ended SIGNOFF OPEN on the same items.

CPU time by bench before the regression work. The command benches print their own (`loop_bench_cpu_s`, `model_bench_cpu_s`, `cpu_minutes`),
read from the CI run of e3df42f. signoff prints no time for a deck bench, so those come from separate `signoff sim
signoff/noscal7.toml BENCH --corner C` runs timed with `/usr/bin/time` on the shared machine while the changes were
made, which can read up to 40% apart between runs of the same deck.

| Bench | tt | ss | ff | Before the changes | Source |
|---|---|---|---|---|---|
| loop | 679 s (645 s, 2x wires) | 625 s | 982 s | 1381 s at tt | CI run |
| model | 340 s (400 s) | 346 s (348 s) | 488 s (501 s) | 838 s at tt | CI run |
| buffer_mismatch | 12.2 min | 12.2 min | 12.9 min | 25 to 31 min | CI run |
| vctrl_offset | 47 s | 43 s | 52 s | 42, 38 and 37 s | CI run |
| ring, each variant | 238 to 347 s | 209 to 347 s | 218 to 360 s | 253 s at ss, 25 C | separate runs |
| ldo | 160 s | 153 s | 187 s | 97 s at ss, 125 C alone (98 s after) | separate runs |
| bias | 125 s | 96 s | 90 s | 94, 84 and 82 s | separate runs |
| divider (no rows, not in CI) | 305 s | 299 s | 297 s | 281, 288 and 275 s | separate runs |
| logic | 41 s | | | 46 s | separate run |

Three benches grew by more than a fifth somewhere. The ring bench takes 17% more a variant side by side at ss,
25 C (296 s against 253 s), for the 30 hold devices and the second pushing run from its own operating point, and
the looser band-run tolerances came after that measurement. The bias bench takes 33% more at tt, because its
cold-start copy now carries the regulator with a ring stand-in and checks that it regulates at the first band
trial (the bypass of M4). The offset bench takes up to 40% more at ff for the 37 operating points of the
linearised sigma. The loop and model benches take half their earlier time, most of it from the looser tolerances
of the oscillator decks (the loop bench read 845 s at tt with the default tolerances in the run of 5fffb84), and the
duty-mismatch bench lost its retries.

**The bias bench runs no variant twice, at an eighth of its CPU time.** The row `vcm_cold_start` ran at each
corner's own temperature and `ilsb_r1_spread` at -40 and 125 C, so signoff ran nine variants, of which ss, 125 C
and ff, -40 C ran twice. Both rows now run at -40, 25 and 125 C, which is still nine variants but none repeated,
and both rows are judged at all nine. The transient's maximum step went from 100 ps to 1 ns. Against the 100 ps
runs, at all nine variants, no voltage a figure is read from moved by more than 0.2 uV, no time by more than
0.05 ns and `vcm_rout_ohm` by at most 0.002 Ohm. A 2 ns step moved `vcm_slew_ns` by 0.16 ns at ff, -40 C, more
than the old step, and was not taken. The 4.2 us schedule stays. The vdd/2 reference settles with a time constant
of 1 us times res_scale and cap_scale, so a run ending at 3.0 us, with the load steps and the settled cold-start
reads 1.2 us earlier, moved `vcm_error_first_trial_mv` from 0.0571 to 0.0409 mV and `vcm_rout_ohm` by 0.1% at
ss, 125 C, for about 1 s a variant.

The times below are user plus system time of `signoff sim signoff/noscal7.toml bias --corner C -j 1` under
`/usr/bin/time`, each running three variants on the schematic, at 4ac8a49 before and 0932d48 after, on the shared
machine. The decks that signoff wrote took 25 to 36 s a variant before and 2.7 to 4.5 s after when run by hand.

| Corner | Before (s) | After (s) |
|---|---|---|
| tt | 93.6 | 9.4 |
| ss | 92.4 | 12.9 |
| ff | 113.6 | 13.2 |
| All three | 299.6 | 35.4 |

The two rows at 0932d48 from the same runs, all met:

| Corner, temperature | `vcm_error_first_trial_mv` (at most 5) | `ir1_ratio` (0.75 to 1.25) |
|---|---|---|
| tt, -40 C | 0.0366 | 0.9927 |
| tt, 25 C | 0.0359 | 0.9988 |
| tt, 125 C | 0.0352 | 1.0139 |
| ss, -40 C | 0.0579 | 0.9373 |
| ss, 25 C | 0.0576 | 0.9421 |
| ss, 125 C | 0.0571 | 0.9554 |
| ff, -40 C | 0.0141 | 1.0465 |
| ff, 25 C | 0.0131 | 1.0532 |
| ff, 125 C | 0.0118 | 1.0692 |

**The loop bench spent a third of its time on a calibration the model could do.** Every corner ran the band search
and the two-point estimate on the whole transistor top, five 12 ns trials and two 24 ns runs that took 284 s at tt
on the loaded machine, and then three alignment runs, because the line through the two held points missed 4.0 GHz
by about 60 MHz. The bench now characterises the blocks lightly at the corner and takes its band and code from the
controller RTL calibrating the model (`doc/loop.md`). The light characterisation measures every band at vcm and
one tuning curve, that of the nearer band of the pair around 4.0 GHz, because the other's curve goes unused unless
the calibration ends there. It took 115 to 159 s, of which the band sweep over all 32 bands took 65 to 100 s. The
preset read off the model's curve misses by 2.4 to 4.4 MHz, so two alignment runs now reach the 0.3 MHz. At tt
with normal wires the transistor search and estimate still run, to show the technique on transistors, so that
variant pays for both and takes longer than before.

| Variant | Before, CI run of e3df42f (s) | Before, same machine (s) | After (s) |
|---|---|---|---|
| tt | 679 | 777 | 813 |
| tt, doubled wires | 645 | 936 | 540 |
| ss | 625 | not run | 468 |
| ff | 982 | not run | 632 |

The "same machine" column is the bench of 4ac8a49 run beside the new one, and "after" is commit 8e94da7 (`signoff
sim signoff/noscal7.toml loop --corner C`). Both ran on the shared machine under a load that moved the CPU time
of the same deck by up to 30% between runs (the five band trials read 160 s before and 193 s after).

The settling run could not take a longer step at every corner. At 5 ps it ran clean at tt and ss with a fifth
fewer time points, and moved lock_error_ps, spur_dbc and agreement_pct by 0.007 ps, 0.15 dB and 0.02 points at tt
and by 0.008 ps, 0.03 dB and 0.19 points at ss, less than the ss figures moved between the CI run and this one
(0.013 ps, 0.5 dB and 0.37 points). At ff it stopped 6.5 ns
after the release with "time step too small" at vdd, and at 4 ps 2.5 ns after it, and at 6 ps the tt run stopped
75 ns after the release. So the settling run keeps the corner's step, 4 ps and 3 ps at ff.

**The ldo bench spent most of a run in its transient.** A hand run of the tt deck with `rusage` took 84 s, 69 s of
them in the 30 ns transient at 2 ps with the ring running and most of the rest in the operating points of the AC
and noise runs. The transient now steps at 3.5 ps, which keeps 50 steps a cycle up to 5.7 GHz (band 8 reads at
most 5.6 GHz, at ff and -40 C), and stops at 26 ns, because the dropout falls between 22.2 and 23.5 ns in every
variant. In the seven variants run both ways the phase margin moved by at most 0.008 deg, the noise by at most
0.007%, f_mid by 0.07%, Kvco by 0.27% and the dropout by 0.06 mV. Every ldo row now names its temperatures, so ss
no longer runs the same variant twice (folders `ss` and `ss_temp_125`), and the phase margin is judged at -40, 25
and 125 C at every corner. The lowest of the six new points is 75.9 deg at tt and -40 C. A whole run now takes 10
variants of the bench instead of 7.

**The buffer deck steps at 2 ps and stops at 6.5 ns.** In all 15 variants its duty cycle read 0.002 to 0.016
points higher than at 1 ps, the most at ff and -40 C with doubled wires (50.811% against 50.796%). Ten cycles after
3 ns end by 6.5 ns for rings down to 3.1 GHz, and the slowest variant runs at 3.47 GHz (3.42 GHz at the
crossings).

**The duty-mismatch bench takes the buffer deck's step at tt and ss and 1.5 ps at ff.** Its 3 ns of settling stays,
because single cycles still move by up to 0.05 points between 3 and 4.4 ns at tt (seed 11). Against 1 ps, the 2 ps
step moved single samples by at most 0.020 points of duty at tt and 0.007 at ss, but by up to 0.041 points at ff
(seed 20), where the rings run at up to 5.3 GHz. At 1.5 ps no ff sample moved by more than 0.013 points. Source
stepping found the operating point in a quarter of the Newton iterations of gmin stepping, but met a NaN from the
device model at ff (seed 3), so gmin stepping stays.

| Corner | Duty cycle, 30 samples, before | After | Worst seed |
|---|---|---|---|
| tt, 25 C | 49.237 to 51.887% | 49.242 to 51.898% | 8 |
| ss, 125 C | 48.750 to 51.718% | 48.757 to 51.723% | 20 |
| ff, -40 C | 49.615 to 52.215% | 49.619 to 52.223% | 8 |

The CPU times below are from `signoff sim signoff/noscal7.toml BENCH --corner C -j 2` (the ldo and buffer runs
before the change at tt with `-j 1`) on the schematic, before at 4e45b94 and after at 7022719 (178c554 for
buffer_mismatch at ff). The ldo run before the change at ff already had the new temperatures of the rows, with the
old deck. The deck benches were timed with `/usr/bin/time` and the mismatch bench prints its own `cpu_minutes`.
Other work shared the machine (load average 7 to 10 on eight cores), so the last column runs one old and one new
deck by hand at the same time.

| Bench | Corner | Before | After | Same time, before and after |
|---|---|---|---|---|
| ldo, a variant | tt | 57 s | 23 s | 60.5 and 26.3 s (25 C) |
| ldo, a variant | ss | 66 s | 27 s | 64.2 and 34.6 s (125 C) |
| ldo, a variant | ff | 62 s | 26 s | 48.5 and 27.6 s (-40 C) |
| buffer, 5 variants | tt | 236 s | 74 s | 40.1 and 25.8 s (25 C) |
| buffer, 5 variants | ss | 216 s | 100 s | |
| buffer, 5 variants | ff | 230 s | 137 s | 37.1 and 18.9 s (-40 C) |
| buffer_mismatch | tt | 13.95 min | 8.45 min | 27.4 and 15.0 s (seed 8) |
| buffer_mismatch | ss | 12.81 min | 6.53 min | 24.6 and 17.2 s (seed 20) |
| buffer_mismatch | ff | 15.25 min | 8.80 min | 28.8 and 20.5 s (seed 8) |

The ldo bench's share of a whole run goes from 7 variants and about 430 s to 10 variants and 250 to 320 s (the
second figure from the same-time ratios), the buffer bench's from about 11 to about 5 minutes, and the
duty-mismatch bench's from 42 to 24 minutes.

**The model bench measures three tuning curves a variant instead of nine to twelve.** The characterisation
measures the curve of the band nearest 3.5 GHz at vcm and gives every other band that curve scaled to its own
mid-rail frequency, which is exact at vcm, where the band search reads. The bench then runs the calibrations at
N = 12, 14 and 16 and the relock, measures the curve of each band they end on that holds a scaled curve, and runs
them all again, so no row comes from a scaled curve of the band that the loop locks on. The band sweep now settles
0.5 ns for each flipped bit instead of 1 ns, which leaves close to a nanosecond over the slowest settling seen (ss,
doubled wires), and runs bands 16 to 31 in a second deck at 50 steps a cycle of band 15's frequency (6.0 ps at tt,
7.1 ps at ss, 5.1 ps at ff). Its mid-rail frequencies moved by at most 0.016 % in bands 0 to 15 and 0.07 % in bands
16 to 31. The jitter estimate is unchanged.

The CPU times below are `model_bench_cpu_s` of `signoff sim signoff/noscal7.toml model --corner C -j 1`, before on
4ac8a49 and after on 0d1d27a, one run at a time on the shared machine (model figures).

| Corner | Before | After | Characterisation, before and after | Bands at N = 12, 16, the relock and N = 14 |
|---|---|---|---|---|
| tt | 438 s (451 s, 2x wires) | 256 s (292 s) | 303 s to 100 s (323 s to 107 s) | 17, 10, 10, 13 |
| ss | 499 s (427 s) | 262 s (255 s) | 358 s to 87 s (303 s to 106 s) | 13, 7, 7, 10 |
| ff | 557 s (551 s) | 311 s (313 s) | 420 s to 119 s (437 s to 129 s) | 22, 14, 14, 17 |

The six variants took 48.7 CPU minutes before and 28.2 after, against 40.4 in the CI run of e3df42f. Every row kept
its verdict, and the bands picked did not change. Most figures came out the same to the last printed digit, the
bandwidth at N = 12 at tt 1 kHz apart. Where one moved, the controller's gain count or the lock detector came out one
step apart, and the baseline model does the same when every band is moved by 30 to 100 ppm, far inside the accuracy
of the tuning decks. The bandwidth at N = 12 read 10.039 MHz against 10.309 MHz at ss (code 37 for 38), 10.577
against 10.271 at ff and 10.173 against 10.474 at ff with doubled wires, and at N = 16 10.216 against 9.937 at ss.
Each is what the baseline model's swept response gives at the new code. The jitter at tt with doubled wires read
1.206 ps against 1.222 ps (code 31 for 30), and the relock at tt 3.236 us against 3.104 us, one 132 ns window of the
lock detector later.

## Release run

The CI run of d41104d (`.ci/run` on a clean clone with an empty HOME) ended SIGNOFF OPEN: lock passed, spec met 50
of 52 rows, and faults caught 4 of 4. The two rows not met are `kvco_lock_low` (3.767 GHz/V at ff, 125 C) and
`kvco_lock_high` (13.33 GHz/V at ss, -40 C), and both now carry their three records as `out_of_reach`
(`doc/records/kvco_*.md`). The offset row that blocked the release run of 7261aa5 (74.08 mV) reads 53.19, 50.95 and
55.60 mV at tt, ss and ff on the auto-zeroed buffer. `signoff/pending` holds those two rows, the stretch row
`supply_pushing_settled` (printed, gating nothing) and the tool row `crossing_passives`, whose passive-crossing runs
are made outside signoff by `make crossings`. The README's results table, the datasheet and the three plots come
from that run.

`signoff run signoff/noscal7.toml --release -j 8` ran once on a clean clone of d41104d with an empty HOME, beside
the CI run of the same commit. It took 58.1 minutes of wall time and 257.7 CPU minutes under that load. Its output
ended with lock PASS, spec OPEN with 50 of 52 rows (the two Kvco rows, out of reach), faults PASS with 4 of 4 caught,
and the last line `SIGNOFF OPEN noscal7 (not signed off): 2 passed; open: spec; not applicable: logic, liberty,
arcs, reference, rebuilt, goals`. So the release bars let the out-of-reach rows stand, and nothing failed, but the
run is not signed off while they are open. Its figures are those of the CI run.

The release run before this one (7261aa5, SIGNOFF FAIL, 46 of 49 rows) was blocked by the offset row and the two
Kvco rows, none of which then carried `out_of_reach`.

## Open against the plan

**Kvco at the lock point is 3.77 to 13.33 GHz/V** on the built regulator, against the plan's 6 to 12 (ring
bench at 2f75a27). The first regulator (gain 1.25 from vctrl) gave 12 to 15 GHz/V, the two-pair regulator (gain
0.81) and the gate-capacitance bank brought the upper end down, and the spread between slow and cold and fast and
hot stayed. A regulator whose hold point follows the ring's threshold met both rows in its trial, but meeting the
noise and offset rows with it would take 1.5 to 3 mW more and two auto-zeroed pairs, so the regulator stays as
built and both rows carry their three records as out of reach (see Kvco at the lock point below). The gain
calibration carries the spread. The ring bench prints the slope where the band that the search picks meets 3.0,
3.5 and 4.0 GHz (`kvco_lock_min`, `kvco_lock_max`).

**Band step is 8.1 to 9.5% at band 0** over the corners, falling to about 2% at band 31, against the plan's 8%.
With 4% steps the bank could not cover 3.0 and 4.0 GHz at mid-rail at both ss and ff, because the ring's speed
spreads by 1.4 to 1.5 times between them, and the cover at the measured vctrl offset took the step at band 0 from
7 to 7.9% up to its present value (see Ring and band bank). The band search takes the nearer of the two bands
around the target, so the residual stays within half a step, inside the 8% band check. Four project rows hold the
mid-rail cover at every corner and temperature, two of them with vctrl 75 mV off mid-rail.

## Ring and band bank

**Level measurements could borrow edges from the next level.** The ring bench timed each vctrl level with
`meas ... cross=N td=T` and no upper bound, so a stalled or slow level took its crossings from the next one, and a
failed measure kept the previous band's value. The deck now writes each band's waveform and the window of every
level, and the bench's post script (`python3 -m noscal7.benchpost ring`) times whole periods of v(n1) - v(n2)
inside each window. It fails the run when a window holds less than one period, goes three quarters of a period
without a crossing at either end, has a half period off by more than a quarter period, or swings less than 50 mV,
and it checks that vctrl sits on the level meant for the window. The buffer bench's duty and power are timed the
same way over ten cycles. A short record in which the ring stops for one level must fail (tests/cases), and so
must a whole synthetic run folder with one stalled band.

**Supply pushing read the ring's drift.** The pushing run compared two windows 3 ns apart, the second after vdd
steps up by 1%. At tt, 25 C the ring drifts by about -30 ppm over that time with vdd held (band 13), while the
step moves it by about +20 ppm, so the figure was mostly drift. The drift is largest in band 0 and nearly zero in
band 31, which points at the nodes that the open bank switches leave floating (see the hold devices below). The
run also kept the vctrl corners of band 31, and one of them fell inside the second window and moved the figure
from 0.0017 to 0.0031 %/% at tt, 25 C with doubled wires. The windows now hold five to ten periods, the vctrl
corners lie past the stop time, and a run without the step gives the drift that the stepped figure is divided by.

**Pushing read 2.6 ns after the step missed the path through vcm.** The supply reaches vreg through vcm = vdd/2,
and the regulator's vcm filter has a time constant of 200 to 290 ns, so the stepped run saw only the fast paths
and printed 0.0078 %/% at ff, -40 C against the stretch limit of 0.1 %/%. Waiting microseconds in one transient
would cost hours, so the bench now runs the pushing band (the band nearest 3.5 GHz) twice, each from its own
operating point, once at vdd and once at 1.01 vdd. vctrl sits at vdd/2 of the nominal supply in both runs, the
level that vcm takes at vdd, because in the loop the filter and pump hold vctrl while vcm follows the supply.
`pushing_pct_per_pct` compares the first windows of the two runs, and that is the stretch row's figure. The run
at vdd still steps to 1.01 vdd between its windows. Its ratio, divided by the drift of the run at 1.01 vdd, is
printed as `pushing_fast_pct_per_pct`, which is the figure for supply noise above the loop bandwidth, and the
drift itself is printed as `drift_ppm`. Both figures are in the table below. The settled figure misses the
stretch limit at every corner and temperature, close to the 0.22 %/% that an operating-point estimate at tt gave.
Lowering vcm's share of vreg (a gain from vctrl nearer 1, or a reference for the regulator that does not follow
the supply) is the repair, and it is not made here. The tests build a synthetic run folder that must read
0.22 %/% settled, 0.05 %/% fast and -300 ppm of drift, and a folder whose raised run is missing, garbled, at the
wrong supply or stepped must fail.

**Bank nodes floated with their switch open.** An open switch left its bank node with no DC path, so the node sat
where leakage put it at the operating point and then charged from the ring's swing. In a 20 ns run of band 0 at ss,
-40 C and vcm - 0.1 V (a sizing deck that is not kept in the project), bn4 rose from 0 to 0.08 V and bp4 fell from
0.34 to 0.25 V, and the frequency crept up by about 0.1% between 4 and 18 ns, still 80 ppm from its end value after
16 ns. Each switched node now has a one-fin hold device that is on exactly when its switch is off: a PMOS from bn
to vreg gated by the band bit, and an NMOS from bp to vss gated by its inverse. Both take the node to the level that
keeps its MOS capacitor out of inversion over the ring's swing, and a single fin is weak enough that the node still
floats at the ring frequency. In the same deck the frequency then stays within 35 ppm of its end value from 7 ns on.
Before that the held nodes are still settling from their operating-point level, because one fin at ss, -40 C with vreg
at 0.33 V is only just on. The bench's drift between the pushing windows (band nearest 3.5 GHz, windows 3.3 ns and
about 9 ns after the operating point) compares as follows. The figures before come from the bench's run without the
step on the old bank (`signoff sim signoff/noscal7.toml ring --corner tt`), the figures after are the printed
`drift_ppm` (run at 1.01 vdd). The rows at ss and ff, 25 C come from `signoff sim signoff/noscal7.toml ring --corner C
--at temp=25 --at wire_scale=1.0` on the old bank, where the pushing band was band 9 at ss and 16 at ff (band 10 and
16 now).

| Corner, temperature | Wires | Drift before (ppm) | Drift after (ppm) |
|---|---|---|---|
| tt, -40 C | 1x | +377.1 | -5.8 |
| tt, 25 C | 1x | -12.1 | -11.3 |
| tt, 125 C | 1x | +0.8 | -5.7 |
| tt, -40 C | 2x | +396.8 | -0.9 |
| tt, 125 C | 2x | +0.1 | -9.0 |
| ss, 25 C | 1x | -14.0 | -33.8 |
| ff, 25 C | 1x | -3.8 | -3.0 |

The hold devices remove the drift at tt, -40 C, where the floating nodes moved the pushing band most. At 25 and
125 C the drift was small before, and it stays within -34 to +3 ppm over every corner and temperature (table
below), largest at ss. That part remains with every bank node held, so it comes from elsewhere, most likely the
regulator, which is slowest at ss. We have not traced it.

Sharing one switched node between the three ring nodes of a bit would have saved 40 devices, but the shared node
stays still at the ring frequency, because the three phases cancel on it, so every open unit loads its ring node
in full. Band 0 fell from 4.5 to 2.0 GHz at ss, -40 C and vcm - 75 mV in the sizing deck, and the nodes stay
separate.

**No operating point in band 29 at ss, -40 C.** With the hold devices in place, source stepping met a NaN from
the device model in band 29 at ss, -40 C and vcm - 0.1 V, and gmin stepping failed as well. The band runs now use
abstol = 100 pA and vntol = 10 uV, which are far below reltol's share of the ring's currents and voltages. All 32
bands then found their operating point at every corner and temperature, and the ff, -40 C figures agreed with the
run before the change to four digits.

**No operating point in band 16 at -40 C after the regulator's repair.** The clean-clone CI run of 5fffb84, the
first with the bank's hold devices and the regulator's doubled pairs together, lost band 16 at ss, -40 C in the ring
testbench (both wire scales) and in the characterisation's tuning deck and the loop bench's band deck at ff, -40 C.
Every stepping method met the same NaN from the device model as band 29 had, and the transient operating point
stopped at "timestep too small". Band 16 is the first band with only the largest bit on. A copy of the failing band
run passed with abstol and vntol at 1 nA and 100 uV, with reltol back at 1e-3, with gmin stepping at the default
tolerances, and with a transient operating point from a supply ramp. The band runs now take 1 nA and 100 uV, and
all 32 bands at ss, -40 C passed with both wire scales (copies of that run's decks). The characterisation's oscillator
decks and the loop bench's decks, which kept ngspice's defaults, now take 100 pA and 10 uV, with which the failing
tuning and band decks at ff, -40 C ran.

**Time step too small at ff and -40 C.** With the divider loading ck_div, the ring bench stopped in band 0 at
2.5 ns and in band 31 at 3.6 ns at a 4 ps step, the Newton overflow in a divider cell that the loop bench met. At
3 ps all 33 transients ran clean at ff, -40 C, so the bench steps at 3 ps below 0 C and puts the level ends on a
12 ps grid, a multiple of both steps. With only the clock gate on ck_div, the slower bands now run at 4 and 6 ps
below 0 C (see Run time) and ran clean at ff and ss, -40 C.

**Offset cover missed at both ends with the ideal bank.** With vctrl 60 mV off mid-rail (three sigma of the vcm and
LDO input offset), band 0 read 3.88 GHz at ss, 125 C against at least 4.4, and band 31 read 3.30 GHz at ff, -40 C
against at most 2.7 (first regulator, real bias). The bank's ideal capacitors move 20% with the passive corner on
top of the ring's own spread, so band 31 ran 1.53 times faster at ff, -40 C than at tt while band 0 ran only 1.18
times faster. No 5-bit bank with steps of at most 8% spans that. The bank is now gate capacitance like the base
load, an NMOS switched to vss and a PMOS switched to vreg on each node and bit, so every band moves with the ring
(band 31 1.17 and band 0 1.20 times faster at ff, -40 C than at tt). The PMOS switches get the code inverted by small
inverters on vreg. The gate-capacitance bank also lowers Kvco in the upper bands, because its capacitance grows with
vreg. The base load went from 2200 to 1350 fins and the unit is 178 fins.

**Offset cover at ss, -40 C.** At ss, -40 C the ring is steepest (about 19 GHz/V at band 0 on the new regulator),
so band 0 at vcm - 60 mV was the tightest figure. On the first regulator it read 3.85 GHz with the gate-capacitance
bank. On the new regulator, with the base load at 1350 fins, it read 4.48 GHz against 4.4, and band 31 at
vcm + 60 mV read 2.62 GHz at ff, -40 C against 2.7.

**Kvco at the lock point spans 5.6 to 13.3 GHz/V.** Over 3.0 to 4.0 GHz it reads 9.5 to 13.3 GHz/V at ss, -40 C,
5.6 to 7.3 at ss, 125 C and 6.4 to 9.4 at ff, -40 C, against 6 to 12. The band that the search picks for 4.0 GHz
at ss, -40 C (band 7) is the steep end, and the band for 3.0 GHz at ss, 125 C (band 13) the flat end. With the
ideal bank on the first regulator it was 12.2 to 14.4 at tt and 12.5 to 15.1 at ff, -40 C. The spread now comes
from the ring's own temperature dependence at ss, which the bank moves little. It stays open on the built
regulator (see Kvco at the lock point).

**The bank's hold devices lose to the open switches when hot (review P2).** The netlist's comment said that each
hold device keeps its unit's capacitor out of inversion. At ss, 125 C that is false. With every bit off and vreg
at 0.43 V, an operating point of the ring alone (by hand) puts the bp node of the open 2016-fin PMOS switch at
0.415 V, that of the 1008-fin one at 0.390 V and that of the 126-fin one at 35 mV, and the bn node of the largest
NMOS unit at 0.186 V instead of vreg. The one-fin hold loses to the open slvt switch's leakage, about 17 uA for the
largest, and band 0 runs 0.7% slower than with rvt switches (review P2). The comment now says so, and says why the
hold stays weak. A node held hard to its rail stays still at the ring frequency, so its open unit loads the ring in
full, and holding the nodes hard to the rails took band 0 from 7.84 to 4.17 GHz. The devices are unchanged. At ss,
125 C the ring bench reads band 0 at 6.611 GHz at vcm and 5.533 GHz at vcm - 75 mV, band 31 at 1.743 GHz at vcm
and 1.959 GHz at vcm + 75 mV, and 7.840 GHz at the top of band 0. The cover rows at ss are worst at 6.530 GHz
(25 C) and 4.509 GHz (-40 C), as in the CI run of d50f401 (`signoff sim signoff/noscal7.toml ring --corner ss -j 1`
at 2f75a27, schematic, 1099 CPU s for the five variants).

**Band changes of several bits stopped runs.** With the auto-zeroed bias block, the ring bench at tt, 25 C stopped
with a time step too small in a band run at vcm + 75 mV, 9 ps into the change from band 18 to band 31. The stop
named the first node of the netlist, as a NaN from the device model does, and it came just after many bank nodes
that had floated above vreg were pulled down in one step. A copy of that run stopped in the same place alone, and
so did 6 of 24 copies with other pairs of bands, levels and switch times, and 4 of 24 with the bias block of
818c108. So the hazard is in the bank's large changes, and the new bias block only moved the time steps onto it.
With the band code switched in 40 ps instead of 20 ps none of the 24 copies stopped, and every variant of the ring
bench ran at tt, ss and ff (`signoff sim signoff/noscal7.toml ring --corner C -j 1` at 2f75a27, schematic, 1118,
1099 and 1128 CPU s). The windows start 0.4 ns or more after each change, so the slower edge moves no window.

Against runs of 818c108 at tt, -40 C, tt, 125 C and ss, 25 C (`--at temp=T --at wire_scale=1.0`, 221, 181 and
179 CPU s), every band's frequency at every level moved by at most 0.03% at tt and 0.15% at ss, 25 C, Kvco at the
lock point by at most 0.06%, and the settled pushing by +0.3% and +0.02% at tt and +1.3% at ss, 25 C (0.2187 to
0.2214 %/%). The fast pushing and the drift between the windows, which are a few ppm, moved by up to 19% and 28%.
Every row's worst figure at tt is that of the CI run of d50f401 to within 0.06%.

**The ring testbench stopped at ss, -40 C with the divider's new gate load.** The ring testbench stands in for the
divider with its clock gate and the clock fins behind it as gate load. When the program register raised those fins
from 21 to 25, the load was raised to match, and in the CI run of 648002b the run at ss, -40 C stopped on a time step
too small at vreg 3.1 ns in, with normal and doubled wires, which left twelve rows without a value. Every other
variant read its range, overlap, mid-rail and Kvco figures as the run of c977a9d with 21 fins did, to the four
digits of its table. The load is back at 21 fins, the deck of that run, and the four fins of the register's load
flip-flop, which sit behind the gate, are left out of this testbench. The duty-mismatch samples carry all 25.

## Kvco at the lock point

Kvco from vctrl is the regulator's gain G times the ring's slope at the lock band. At a lock frequency f it is G S
f, with S = d(ln f)/d(vreg), so 6 to 12 GHz/V over 3.0 to 4.0 GHz needs G S between 2.0 and 3.0 per volt at every
corner and temperature, a spread of 1.5 at most. The fixed-supply ring deck (`ring_vreg`) runs bands 0, 12 and 31 on
an ideal vreg source from 0.36 to 0.60 V, and each regulator beside it with a ring of its own. For band 12 at the
built regulator's vreg at vcm it gives the following (`signoff sim signoff/noscal7.toml ring_vreg --corner tt -j 1`
and `--corner ss,ff --at temp=-40,125 -j 2`, schematic):

| Corner | vreg at vcm | G | S | G S |
|---|---|---|---|---|
| tt, 25 C | 0.432 V | 0.795 | 2.79 /V | 2.22 /V |
| ss, -40 C | 0.412 V | 0.825 | 4.07 /V | 3.36 /V |
| ss, 125 C | 0.424 V | 0.746 | 2.55 /V | 1.90 /V |
| ff, -40 C | 0.445 V | 0.834 | 2.67 /V | 2.23 /V |
| ff, 125 C | 0.456 V | 0.751 | 1.81 /V | 1.36 /V |

G is the secant over vcm +/- 60 mV with the ring running. G S spreads by 2.5 against the 1.5 allowed. S falls as
vreg rises above the ring's threshold, and the built regulator moves vreg the wrong way for it: vreg at vcm is 44 mV
higher at ff and 125 C, where the threshold is lowest, than at ss and -40 C, because vcm follows the supply and the
level shift is a threshold step that stays put. No choice of G alone can fix a spread that comes from S.

A hand fit of the three bands' curves (log frequency quadratic in the band code, not part of any bench) picks the
nearest band at vcm as the search does and takes the slope where it meets each target. It reproduces the ring
testbench within 8% (14.4 against 13.27 GHz/V at ss and -40 C, 4.41 against 4.12 at ff and 125 C). At the built G it
puts Kvco inside 6 to 12 GHz/V for vreg at vcm between 0.42 and 0.48 V at ss and -40 C, 0.37 and 0.41 V at ss and
125 C, 0.40 and 0.44 V at tt, 0.40 and 0.45 V at ff and -40 C, and 0.37 and 0.38 V at ff and 125 C. The supply
allows it, because even 0.48 V at ss and -40 C leaves the top of the control range 0.1 V below vdd.

**What the built span costs.** The gain estimate counts D = 61 at 8 GHz/V, so at 4.12 GHz/V (ff, 125 C, 3.0 GHz) D
falls to about 31, under the 37 that the bandwidth budget assumed, and the count quantisation of 2 in D grows from
5.4% to 6.5%. The linear loop calculation in the design review (Review of the controller, the model and the margins)
gives calibrated codes of 19 to about 41, the top one at N = 16, and a fixed-code phase margin of at least 44 deg at
4.12 and 13.27 GHz/V. The model bench at the crossings (Crossings of the ranges) calibrated to code 19 at ss, -40 C
and 0.665 V, with 57.6 deg of fixed-code phase margin and 1.92 ps of jitter at a Kvco of 13.3 GHz/V (an estimate
from simulated sensitivities and BSIM-CMG's default flicker, in runs that predate the ratio-32 bias core), and to
codes 37 and 38 at ff, 125 C and 0.665 V (4.90 GHz/V at the lock band), with 50.4 deg. So the loop rows hold at the
built span, and the Kvco rows fail on the plan's margin rather than on a loop figure.

**Threshold-tracking regulator.** The variant `ldo_vt` (a cell of its own) rewires the two input pairs. The control
pair compares vctrl with vcm on two equal slvt devices and only injects current into the mirror, and the reference
pair closes the loop between a reference vref and the sense line, slvt on vref and rvt on the sense line. So

vreg = vref + 140 mV + G (vctrl - vcm), with G = gm(control pair) / gm(reference pair),

and vcm sets only the hold point of vctrl, not vreg there. vref is the gate voltage of an rvt diode (75 fins, 20 nm
long) fed with a copy of the bias block's regulator current, about 0.13 uA a fin at tt, and filtered by 20 kOhm and
10 pF like the tails. The diode deck (`vt_ref`) shows why this tracks. An slvt diode at 0.25 uA a fin on the
constant-gm current falls by 66 mV from -40 to 125 C at ss and 61 mV at ff, while ss and ff differ by only 13 mV
cold and 6 mV hot, because the constant-gm current is highest where the threshold is lowest. The windows above ask
for about 60 mV less hot than cold and nearly the same vreg at ss and ff when hot. The rvt diode follows the slvt
one to within 2 mV over temperature. The reference pair's slvt-to-rvt step grows from 133 mV at ss and -40 C to 165
mV at ff and 125 C, which takes back part of the slope, so the diode runs at a lower density than the first estimate
(30 fins) to steepen it. The pairs carry 362 uA and 472 uA, the same 835 uA in total as the built regulator.

The benches `ring_vt` and `ldo_vt` were copies of the ring and ldo testbenches of that time (before the bank node and LDO noise repairs) with `ldo_vt` in place of `ldo`. They are not kept in the tree, because they repeated those testbenches line for line, while `ldo_vt`, the fixed-supply deck `ring_vreg` and the diode deck `vt_ref` are. Figures from the ring testbench with `ldo_vt` in place of `ldo` (`signoff sim signoff/noscal7.toml ring_vt --corner
ss,ff --at temp=125,-40 -j 1`, `--corner tt -j 1`, `--corner tt --at temp=-40,125 -j 1` and `--corner ss,ff --at
temp=25 -j 1`), schematic, normal wires:

| Case | Diode fins | `kvco_lock_min` | `kvco_lock_max` | band 0 at vcm - 60 mV | band 31 at vcm + 60 mV | overlap |
|---|---|---|---|---|---|---|
| tt, 25 C | 100 | 8.09 | 10.45 | 5.15 GHz | 2.14 GHz | 0.762 GHz |
| ss, -40 C | 100 | 7.24 | 9.87 | 5.30 GHz | 2.19 GHz | 0.630 GHz |
| ss, 125 C | 100 | 8.21 | 11.45 | 4.25 GHz | 1.77 GHz | 0.643 GHz |
| ff, -40 C | 100 | 6.81 | 9.54 | 6.32 GHz | 2.45 GHz | 0.683 GHz |
| ff, 125 C | 100 | 7.56 | 9.94 | 5.47 GHz | 2.07 GHz | 0.723 GHz |
| tt, -40 C | 75 | 6.68 | 9.41 | 6.02 GHz | 2.38 GHz | 0.646 GHz |
| tt, 25 C | 75 | 7.31 | 10.06 | 5.38 GHz | 2.17 GHz | 0.713 GHz |
| tt, 125 C | 75 | 7.27 | 9.63 | 5.11 GHz | 1.97 GHz | 0.664 GHz |
| ss, -40 C | 75 | 6.63 | 8.89 | 5.49 GHz | 2.22 GHz | 0.601 GHz |
| ss, 25 C | 75 | 7.30 | 10.34 | 4.85 GHz | 2.01 GHz | 0.655 GHz |
| ss, 125 C | 75 | 7.79 | 9.95 | 4.48 GHz | 1.80 GHz | 0.606 GHz |
| ff, -40 C | 75 | 6.20 | 8.49 | 6.53 GHz | 2.48 GHz | 0.647 GHz |
| ff, 25 C | 75 | 6.83 | 9.15 | 5.89 GHz | 2.27 GHz | 0.723 GHz |
| ff, 125 C | 75 | 6.71 | 9.42 | 5.71 GHz | 2.09 GHz | 0.674 GHz |
| limit | | at least 6 | at most 12 | at least 4.4 GHz | at most 2.7 GHz | at least 1 MHz |

With 100 fins band 0 missed 4.4 GHz at vcm - 60 mV at ss and 125 C, so the diode went to 75 fins, which lifts vreg
by about 10 mV when hot and 6 mV when cold. With 75 fins every row of the ring testbench is met at every corner and
temperature with normal wires: `f_low_ghz` 1.28 to 1.86 GHz, `f_high_ghz` 6.59 to 9.06 GHz and mid-rail cover 1.58
to 2.23 GHz and 5.36 to 7.72 GHz. The largest band step is 8.03% at ff and 125 C, just over the plan's 8% (no row
holds it), against 7 to 7.9% on the built regulator. With doubled wires (`ring_vt --corner ss --at temp=-40 --at
wire_scale=2` and `--corner ff --at temp=125 --at wire_scale=2`) Kvco reads 6.59 to 9.50 GHz/V at ss and -40 C and
6.69 to 9.35 GHz/V at ff and 125 C, `f_low_ghz` 1.64 and 1.50 GHz, `f_high_ghz` 7.55 and 8.04 GHz and the smallest
overlap 0.601 and 0.674 GHz. The other four doubled-wire variants (tt at -40 and 125 C, ss at 125 C, ff at -40 C)
were not run.

The variant has three costs that keep it out of the design for now, and it changes the regulator's own loop.

- The control pair runs in weak inversion and compresses beyond about 60 mV when cold. In the diode deck, with 180
  Ohm standing in for the ring, the gain from vctrl at tt and -40 C is 0.82 at vcm, 0.72 over vcm +/- 60 mV and 0.35
  from 60 to 100 mV above (`signoff sim signoff/noscal7.toml vt_ref --corner tt,ss,ff --at temp=-40,25,125 -j 1`).
  At 125 C it stays linear (0.96, 0.94 and 0.90). In the ring bench at ff and -40 C, band 0 gains 8.8, 20.7, 18.3
  and 7.4 GHz/V over the four vctrl steps. The bench's lock slope is a parabola through the levels at -60, 0 and +60
  mV, so it reads close to the secant, and the slope at the lock point is about 13% higher when cold. The gain
  calibration reads the same secant, so the loop would run about 13% above its calibrated bandwidth when cold,
  against the 5% of curvature in the budget. Degenerating the control pair (split tails with a resistor between the
  sources) would fix it, at about twice its current and with G about 11% higher when hot, because gm falls with
  temperature. This was not tried.
- vcm reaches vreg with weight G in place of 1 - G, so its noise referred to vctrl is one for one, against 0.23 on
  the built regulator. `signoff sim signoff/noscal7.toml ldo_vt --corner tt --at temp=125 -j 1` reads 22.1, 8.65 and
  4.69 nV/rtHz at 1, 3 and 10 MHz, against 6.51, 3.38 and 2.70 for the built regulator, and `--corner ss,ff --at
  temp=125` reads 18.1, 7.62 and 5.01 at ss and 28.2, 10.99 and 4.78 at ff, against 5.76, 3.48 and 3.05 and 7.91,
  3.64 and 2.45 (estimates from BSIM-CMG's default flicker, because the ASAP7 cards carry no noise parameters). The
  figure was not split by source, and the diode and its filter add some of it. The vcm filter into the regulator
  would have to be several times slower, bypassed while `hold` is high, as the LDO noise repair also needs.
- With vctrl held, vreg now moves by -G times vcm's share of a supply step. The settled push at vreg for +1% of vdd
  is -2.50 mV at tt against +0.69 mV for the built regulator (`vt_ref`, same run), about -0.73 %/% with S at tt. The
  ring bench's pushing figure does not see it, because it reads 2.6 ns after the step, through the 200 ns vcm
  filter. At the hold point, with vctrl at vcm, vreg no longer follows the supply.
- Only the reference pair carries the loop gain, which is 21 dB at DC at tt and 125 C. The loop is slower and
  steadier: 92.4 deg of phase margin at a 177 MHz crossover (202 MHz closed-loop bandwidth) at tt and 125 C, and
  66.0 deg at 930 MHz at ff with resistors at 1.2 and capacitors at 0.8 (`ldo_vt --corner ff --at res_scale=1.2 --at
  cap_scale=0.8`), against 52.2 deg for the built regulator. Dropout there is 88 mV. At ss and ff at 125 C the phase
  margin is 93.1 and 91.5 deg and the dropout 49 and 69 mV.

The variant should land once the vcm filter is bypassed during hold and slowed and the control pair is linear, and
then only after the ring bench has run again at every corner and temperature with both wire scales. The Kvco records
hold the figures of the three attempts at these rows.

**Offset cover missed at the measured offset.** The vctrl offset at mid-rail measured 72, 70 and 74 mV three sigma
at tt, ss and ff (30 seeds, `vctrl_offset`, CI run of 9a27f5c), above the 60 mV at which the cover rows were read,
and band 0 at ss, -40 C read 4.13 GHz at vcm - 74 mV. The offset rows are now read at 75 mV, the larger of 60 mV
and the measured three sigma rounded up, so the bench's levels are vcm - 0.1, - 0.075, 0, + 0.075 and + 0.1 V, and
`kvco_min` and `kvco_max` are now the secants to vcm + 75 mV. Band 0 had to rise by about 7% at ss, -40 C while
band 31 at ff, -40 C and vcm + 75 mV stayed under 2.7 GHz, so the base load went down and the bank unit up. A
sizing deck of bands 0, 1 and 31 with the hold devices in place, not kept in the project, gave these figures.

| Base load (fins) | Unit (fins) | Band 0, ss, -40 C, vcm - 75 mV (GHz) | Band 31, ff, -40 C, vcm + 75 mV (GHz) | Step at band 0, ss / ff, -40 C (%) |
|---|---|---|---|---|
| 1350 | 178 | 4.14 | 2.669 | 7.0 / 7.9 |
| 1170 | 184 | 4.45 | 2.668 | 7.9 / 8.9 |
| 1150 | 185 | 4.48 | 2.664 | 8.0 / 9.0 |
| 1130 | 186 | 4.52 | 2.660 | 8.1 / 9.2 |
| 1000 | 190 | 4.78 | 2.662 | 8.8 / 10.1 |

We took 1130 and 186 fins (switches 63 fins a unit), which leaves about 5 mV of vctrl at band 0 (slope near
25 GHz/V there) and about 12 mV at band 31. The price is a larger step at band 0, 8.1 to 9.5% over the corners and
temperatures in place of 7 to 7.9%, which is above the plan's 8%. The search still takes the nearer band, so the
residual stays within half a step, inside the 8% band check. The figures of the whole ring bench are in the table
below.

**Kvco at the lock point spans 3.8 to 13.3 GHz/V.** Over 3.0 to 4.0 GHz it reads 10.1 to 13.3 GHz/V at ss, -40 C,
5.9 to 8.0 at ss, 125 C, 6.6 to 9.1 at ff, -40 C and 3.8 to 5.6 at ff, 125 C, against 6 to 12 (table below). The
band that the search picks for 4.0 GHz at ss, -40 C (band 8) is the steep end, and the band for 3.0 GHz at
ff, 125 C (band 20, locking 13 mV above vcm) the flat end. Before the bank was resized for the 75 mV cover, the
flat end read 4.12 GHz/V at the same corner. The larger unit gives the voltage-dependent bank capacitance a larger
share of the bands used near 3 GHz, and the levels around vcm moved from 60 to 75 mV, which changes the parabola
that the slope is read from. We have not separated the two. With the ideal bank on the first regulator Kvco was
12.2 to 14.4 at tt and 12.5 to 15.1 at ff, -40 C. The spread comes from the ring's own temperature dependence,
which the bank moves little. It stays open.

The ring testbench on the resized bank with the hold devices gave the figures below, in GHz unless marked
(`signoff sim signoff/noscal7.toml ring --corner C` at tt, ss and ff, each with its three temperatures and the
doubled wires at -40 and 125 C, schematic). The cover rows are read with 1x wires only. `kvco_lock_high` is
missed at ss, -40 C, `kvco_lock_low` at 125 C at every corner and at ff, 25 C, and the pushing row, a stretch
row, misses everywhere. Every other row is met.

| Corner, temperature | Wires | f_low | f_high | Overlap | Mid-rail 31 / 0 | Band 31 at +75 mV | Band 0 at -75 mV | Largest step (%) | Kvco at lock (GHz/V) | Pushing settled / fast (%/%) | Drift (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 1x | 1.442 | 10.106 | 1.097 | 2.127 / 8.038 | 2.468 | 5.832 | 8.59 | 8.03 to 11.74 | 0.166 / 0.0059 | -5.8 |
| tt, 25 C | 1x | 1.531 | 9.553 | 0.842 | 2.041 / 7.866 | 2.319 | 6.195 | 8.84 | 6.35 to 8.63 | 0.184 / 0.0035 | -11.3 |
| tt, 125 C | 1x | 1.649 | 9.036 | 0.575 | 1.985 / 7.804 | 2.193 | 6.693 | 9.04 | 4.77 to 6.66 | 0.175 / -0.0057 | -5.7 |
| tt, -40 C | 2x | 1.437 | 9.962 | 1.096 | 2.120 / 7.914 | 2.461 | 5.734 | 8.38 | 7.94 to 11.58 | 0.167 / 0.0049 | -0.9 |
| tt, 125 C | 2x | 1.644 | 8.917 | 0.575 | 1.980 / 7.694 | 2.188 | 6.593 | 8.85 | 4.72 to 6.58 | 0.175 / -0.0055 | -9.0 |
| ss, -40 C | 1x | 1.152 | 8.678 | 1.120 | 1.822 / 6.592 | 2.186 | 4.509 | 8.11 | 10.08 to 13.33 | 0.207 / 0.0030 | -17.1 |
| ss, 25 C | 1x | 1.259 | 8.220 | 0.862 | 1.764 / 6.531 | 2.056 | 4.939 | 8.39 | 7.56 to 11.36 | 0.222 / -0.0002 | -33.8 |
| ss, 125 C | 1x | 1.408 | 7.841 | 0.592 | 1.743 / 6.612 | 1.959 | 5.530 | 8.64 | 5.90 to 8.02 | 0.205 / -0.0100 | -22.1 |
| ss, -40 C | 2x | 1.147 | 8.536 | 1.118 | 1.815 / 6.474 | 2.179 | 4.423 | 7.86 | 9.97 to 13.08 | 0.210 / 0.0024 | -13.8 |
| ss, 125 C | 2x | 1.403 | 7.721 | 0.591 | 1.738 / 6.505 | 1.954 | 5.434 | 8.45 | 5.84 to 7.91 | 0.206 / -0.0096 | -25.8 |
| ff, -40 C | 1x | 1.722 | 11.321 | 0.987 | 2.360 / 9.385 | 2.658 | 7.200 | 9.16 | 6.65 to 9.08 | 0.136 / 0.0083 | -2.2 |
| ff, 25 C | 1x | 1.773 | 10.683 | 0.763 | 2.250 / 9.085 | 2.499 | 7.430 | 9.37 | 5.24 to 7.52 | 0.156 / 0.0066 | -3.0 |
| ff, 125 C | 1x | 1.846 | 10.035 | 0.521 | 2.160 / 8.855 | 2.348 | 7.763 | 9.52 | 3.77 to 5.64 | 0.150 / -0.0014 | -0.4 |
| ff, -40 C | 2x | 1.717 | 11.186 | 0.987 | 2.354 / 9.262 | 2.652 | 7.096 | 8.99 | 6.58 to 8.97 | 0.136 / 0.0076 | 2.9 |
| ff, 125 C | 2x | 1.841 | 9.924 | 0.521 | 2.156 / 8.749 | 2.344 | 7.664 | 9.34 | 4.22 to 5.58 | 0.151 / -0.0014 | -1.6 |

**The hold devices and the resized bank cost the ring bench about 17%.** Run side by side on the shared machine,
`signoff sim signoff/noscal7.toml ring --corner ss --at temp=25 --at wire_scale=1.0` took 253 CPU seconds of
ngspice (user and system) on the old bank and deck and 296 s on the new ones. The 30 hold devices add about a fifth
to the testbench's devices, and the resized bank runs the low bands about 10% faster at the same time step. Part
of that is won back by longer steps in the middle bands: below 0 C the band runs step at 4 ps from band 10 and 6 ps
from band 24 (before from band 12 and 28), and above 0 C at 6 ps from band 16 (before band 20), which keeps the step
error of those bands to about 0.15% at ff. The pushing still takes two runs. The CPU time of each variant of the
final runs is below, next to the old deck's where it was run. The variants ran two at a time beside other jobs, and
the same deck took 296 s beside the old one and 347 s in the full ss run, so only the side-by-side pair compares
fairly.

| Variant | Old bank and deck (s) | New (s) |
|---|---|---|
| tt, -40 C | | 238 |
| tt, 25 C | 285 | 292 |
| tt, 125 C | 259 | 347 |
| tt, -40 C, 2x wires | 241 | 285 |
| tt, 125 C, 2x wires | 270 | 348 |
| ss, -40 C | | 209 |
| ss, 25 C | 238 alone, 253 side by side | 347 in the full run, 296 side by side |
| ss, 125 C | | 301 |
| ss, -40 C, 2x wires | | 253 |
| ss, 125 C, 2x wires | | 299 |
| ff, -40 C | | 218 |
| ff, 25 C | 256 | 360 |
| ff, 125 C | | 348 |
| ff, -40 C, 2x wires | | 218 |
| ff, 125 C, 2x wires | | 297 |

The new figures come from `signoff sim signoff/noscal7.toml ring --corner C -j 2` at tt and `-j 1` at ss and ff,
the old ones from the same command at tt on the previous commit and from single variants at ss and ff, 25 C. The
whole runs took 1525, 1425 and 1456 CPU seconds at tt, ss and ff with signoff and the post script, and 16, 24 and
25 minutes of wall time.

## Loop

**Behavioural divider stand-in lost its count at the wrap.** Its master and slave stages switched at the same
threshold of ck_div, so for about a picosecond both conducted and the master followed the slave. We gave them
non-overlapping thresholds at 30% and 70% of vdd.

**Behavioural loop was slow and noisy.** Every expression sliced its inputs against the supply again, which doubled
the time a step, and the default tolerances left 1 to 3 ps of numerical timing noise a cycle. Slicing each input
once into its own node, and reltol = 3e-4 with a 10 ps maximum step, gave results within 0.2 ps of a 2 ps step run.

**Behavioural top had no operating point.** The ring phase, divider count and detector state have no DC path. We
added 1 GOhm leaks on the held states and a weak pin on the ring phase that acts only at the operating point.

**Gain estimate read code 24 instead of 27 on the stand-ins.** During the two-point test the hold switch and the vcm
buffer sit in series with R1. With 100 Ohm each, D rose by 13%. The transistor switch (16.5 Ohm at tt, 23.6 Ohm at
ss) and vcm buffer (8 Ohm at tt, 17.7 Ohm at ss) keep the sum under the 45 Ohm that the bandwidth budget allows.

**Whole top had no operating point.** The TSPC nodes of the divider float at DC, and the OSDI BSIM-CMG model
returned NaN in every operating-point method, even with a 1 TOhm shunt. `rshunt=1e9` on every node, set once in the
configuration's ngspice options, converged in every divider case tried and for the whole top at tt. It loads no
node measurably. At ss the whole top also needs the divider's clock held low, as described below.

**First divider period after the operating point is short.** The chain starts from whatever state the operating
point leaves, so its first output period was about 1 ns short. Aligned to that first edge, the lock run began with a
1 ns error in place of the intended 43 ps, and after 260 ns it was still on the slow tail of the zero (6.6 ps
peak-to-peak, still falling). The lock run now starts like the controller's release: override on and pump at code 0,
then both released 0.5 ns before the first reference edge, which leads the first regular divider edge by the step.

**Preset vctrl missed 4 GHz by 73 MHz.** The straight line through the two held points misses the ring's curved
tuning law. With a behavioural divider, the phase ran 394 ps away before the loop caught it. The alignment run now
reads the free-running frequency at the line's vctrl and corrects the preset along the held slope. One correction
still leaves 1.6 MHz at tt (73.1 MHz, then 1.597 MHz), so the bench repeats it until the error is under 0.3 MHz,
for at most four runs. Three runs are enough at tt and ff (0.029 and 0.024 MHz) and two at ss (-0.062 MHz).

**Phase-step response overshot 44%.** In the first tt lock run the error went from 43 ps to -19 ps and still sat
near -8.5 ps after 210 ns, against the 19% that the stand-ins and the 57-degree design give. Two things made it look
worse than it was. The release carried a frequency error, because the single preset correction left the ring 1.66
MHz fast (4.00166 GHz), and a fast ring walks the divider edge earlier by 1.7 ps a reference cycle until the loop
has moved C1. The second is that the loop settles to a static offset of -5.3 ps at tt, not to zero, and the 44% was
read against zero. With the preset iterated to 0.028 MHz, the tt run goes from 43.5 ps to a trough of -15.4 ps and
settles at -5.3 ps, which is 20.6% of the 48.8 ps step, close to the stand-ins. ff gives 23.7% (52.6 to -16.6 ps,
settling at -3.4 ps). To show the cause we reran the same tt lock deck by hand with both filter nodes 0.107 mV
higher, which puts the ring 1.64 MHz fast as in the first loop. It starts at 38.3 ps, reaches -22.2 ps and reads
-8.6 ps after 210 ns, much as the first loop did, and then settles to the same -5.3 ps. The static offset (-3.4 to
-7.9 ps over the corners) comes from the divider's slow edge and the pump's extra UP charge (see below).

**Release at ss carried a frequency step.** While the override forces UP at code 0, about 0.1 uA flows into vctrl
at ss and 125 C, which holds vctrl 0.19 mV above C1 across R1 (1.8 kOhm at ss) until the release. We take it for
leakage of the pump's off code switches, but have not traced it. At the release the current stops and vctrl falls
toward C1, which is about 2.2 MHz at 12 GHz/V. The alignment measures the ring with the offset in place, so its
-0.039 MHz does not show this. The ss response has no overshoot and falls from 30.3 ps straight to -7.9 ps while C1
charges by 0.21 mV. The release state hands both vctrl and C1 to the model for this reason.

**Lock run started 310 ps away from its alignment.** The `.ic` on ck_div used to pull the ring off its balance
point at the operating point, so it also started the ring at the same instant in every deck. Without it the ring
starts from numerical noise, at a time that depends on each deck's time steps, and the first lock runs after the
change began at -271 ps (tt) and +276 ps (ss) in place of the intended 50 ps. Every loop deck now starts one ring
node at vss, which starts the ring at once, and the lock run's divider edges then match the alignment run within
1 ps up to the release.

**Stand-in divider stopped the operating point with a transistor ring.** With the ring's nodes at mid-rail, the
clock opened both counter gates at once and the rounded count made a discontinuous loop for Newton. The stand-in's
counters now stand still at the operating point.

**Stand-in ring drew no current.** Against the transistor LDO the unloaded regulator ran high, the band search
picked band 18 and the gain estimate asked for code 72. The stand-in now has a 180 Ohm load on vreg, about the
ring's current.

**Detector state at release.** The weak keepers that give the detector its operating point make that point
bistable, so a run could start with the UP flip-flop set and slip one cycle. The override also holds both
flip-flops clear, so the lock run keeps it on until the release, and the controller must do the same.

**Buffer bench and the whole top at ss lost their operating point.** At DC the buffer's self-biased slicer leaves
ck_div high, which is the evaluate phase of the divider's TSPC cells, so their dynamic nodes float with only the
shunt holding them. The buffer bench failed at 125 C and the whole top at ss. We first held ck_div low with an
`.ic`, but that only fixes the simulator's starting point, and the real divider would wake up in the same undefined
state. The divider now has an enable input, `ck_en`, which the controller holds low in reset. A NAND2 and an
inverter in front of the chain hold the clock of the first 2/3 cell and of the first ripple stage low while `ck_en`
is low. That alone left the later stages undefined, and they now have reset devices on the same enable (see
Mismatch). No bench sets an `.ic` on ck_div any more. The gate adds 12.5 ps between ck_div and fdiv (31.3 to 43.8
ps) and 5.5 uW (10.7 to 16.2 uW) at 4.4 GHz in the divider bench at tt, and the divider still divides exactly at
every N. The extra delay is inside the loop, so it only moves the edge that the detector sees. The buffer bench,
which now releases `ck_en` 0.5 ns into the run, reads a duty of 49.9 to 50.9% at tt, ss and ff over every
temperature and both wire scales.

**NaN at ff and -40 C.** The first band run at ff stopped on "time step too small" at vdd, which was only the first
free node after the solution had turned to NaN. One divcell clocked by an ideal source reproduces it at its first
falling clock edge with ff models at -40 C, and not at tt or at 0 C. A Newton iterate overflows inside the FinFET
model at the 4 ps maximum step. The divider's clock enable did not change this, and the whole top still failed at
3.4 ns with 4 ps steps. At 3 ps it runs clean, so the loop bench uses 3 ps steps at ff.

**Ten transistor cycles at ss with doubled wires corrected the wrong way (review P3).** `make loop CORNER=ss` ran
both of the loop bench's ss variants, because `signoff sim --corner ss` also runs the doubled-wire variant although
its row (`lock_typical_wire2x`) is judged at tt only. In the doubled-wire variant the ten cycles on the whole
transistor top went from -3.49 to +20.71 ps with vctrl -0.185 mV, and the bench failed on the sign of the correction
(clean clone of 2e8b4d2). The release placed the reference with an assumed 25 ps of reference-buffer delay, which
is 77.5 ps at that variant, so the intended 50 ps step began 18 ps below the loop's own static error of +15 ps. The
loop rightly pulled the divider down first, and the check judged the error against zero. The reference is now
placed by the delay that the characterisation's detector deck measures at the same corner and wire scale, and the
ten cycles and the agreement are judged against the settling run's static error, the mean of its last 16 cycles.
At ss with doubled wires the ten cycles now go from 49.15 to 28.38 ps with vctrl +0.205 mV against a static error
of 15.05 ps, and every row of the variant is met (loop bench table in `doc/loop.md`).

**Settling run started behind the transistor run at ss.** The settling run's preset is lowered by the override's
lift of vctrl (0.26 mV at ss), because the transistor alignment measured the ring with the lift in place. The lift
builds up over R1 C2 after the operating point, so until then the fitted ring ran slow, and its first error was
55.6 ps where the transistor run's was 49.1 ps at ss with doubled wires. A second short run to the release now reads
the fitted ring's excess phase there, and the settling run starts the ring that much ahead (3.5 ps at ss, 0.1 ps at
tt). The first ten errors of the two runs then agree within 0.8 ps at ss with doubled wires, against 6.5 ps before.

**The release carries the vcm auto-zero.** The controller leaves the gain calibration with the vcm buffer in hold and
returns it to track when `hold` opens, so vcm steps by the buffer's offset at the release. Every lock deck now starts in
the sample state, goes to hold and returns to track at the release (`doc/loop.md`, Release). The step reaches the ring
only through the regulator's 2 us vcm filter, so the fitted block of the settling run got the regulator's vcm input: its
filter and the ratio of its gains from vcm and from vctrl (0.19 at tt, 0.25 at ss), from a dc deck of the regulator at
the lock point. At nominal the step is the buffer's systematic offset, -1.64 mV at tt and -2.74 mV at ss in the settling
run. While the filter follows it, C1 must follow too, so the pump delivers about 9 nA more into C1 at tt over the
settled part (16 nA at ss), which moves the static error from 7.65 to 8.48 ps and doubles vctrl's ripple at 250 MHz (2.4
to 4.7 uV). The spur therefore reads -81.5 dBc at tt where the bench at c8b6e80 read -87.4 dBc. A copy of the tt
settling deck of e93d2d2 with the fitted block's vcm gain set to zero, run by hand, read -87.47 dBc and 7.64 ps again
(187 CPU seconds), so the change comes from the filter's drift and not from the sequence itself. It lasts while the
filter settles, a few microseconds after the release. The lock error reads 0.015 ps at tt, against 0.034 ps before.

**A planted three-sigma offset of the vcm buffer does not disturb the lock.** At nominal the release step is only the
buffer's systematic offset, so a stress run plants `delvtrand` of -50 mV on `xbias.nin_fb` in every lock deck
(`VCM_OFFSET_MV=50 signoff sim signoff/noscal7.toml loop --corner tt --at wire_scale=1.0 -j 1` at a8e1749, 735 CPU
seconds). vcm then steps by +48.4 mV from hold to track, and the regulator's filter moves the fitted curve by the
equivalent of 1.86 mV of vctrl by the end of the run. The loop follows with about 290 nA into C1, so the static error
moves from +8.5 to -13.7 ps and still drifts by 0.65 ps a window at the end, and the spur rises to -54.0 dBc. The run
settles at 240.5 ns with a lock error of 0.598 ps, the ten transistor cycles count 16 and correct the right way (from
49.39 to 8.49 ps, or 63.1 to 22.2 ps from the static error), and power reads 2.951 mW. The model does not carry the
step, so the agreement reads 34.99% against 20 and the run fails on that row. For that reason the CI runs carry only the
systematic offset and no planted one.

## Characterisation

**Ring frequency moved with the buffer's self-bias.** Timed at `ck_out`, band 5 read 4.165 GHz just after the band
step and 4.129 GHz a nanosecond later, because the AC-coupled slicer re-settles with every change of the ring's
swing. The characterisation now times the ring on the crossings of ring_n1 over ring_n2, which settle within a
cycle of the LDO.

**wrdata printed the same time twice.** PWL corners a fraction of a picosecond off the time step's grid forced
steps of about 1e-20 s, and the file then failed its own monotonic check. Every PWL corner is placed on a 20 ps grid.

**Windows too short near dropout.** Above vcm + 0.08 V the LDO nears dropout, so the ring gains less than a linear
guess and a window sized by that guess held two edges. The guess is held at the mid-rail frequency above vcm, and
the levels above vcm settle for 3 ns and the top one for 4.5 ns. There the frequency moves with a time constant
of about 0.5 ns at tt, and at ss the level at vcm + 0.08 V still moved 0.34 % across its window after 1.5 ns.

**Slow drift after the operating point.** At tt the ring still drifts by about 150 ppm a nanosecond 5 ns after its
operating point, and at ss the lowest level of band 1 drifted 0.7 % across a 3 ns window. We take the
last three periods of each window, and the spread check (0.3 %) stops a level that moves more than that.

**The runner's operating-point retry could not rescue a source-stepping deck.** A deck that sets `gminsteps=0` itself,
to go straight to source stepping, overrides the line that the runner's retry inserts before it, so the retry ran
the same failing search again. `characterise.run_source_stepping` does its own fallback, with the deck as written.

## LDO

The regulator compares vreg with a weighted mean of vctrl and vcm. Two NMOS pairs share one PMOS mirror load. The
vctrl pair (1.28 mA tail) and the vcm pair (390 uA tail) each have an slvt device on their input and a
higher-threshold device on the sense line, which carries vreg. The balance point is

vreg = vcm + 85 mV + G (vctrl - vcm), with G = gm(vctrl pair) / (gm(vctrl pair) + gm(vcm pair)).

G comes out at 0.81 at tt, 0.78 at ss and 0.85 at ff, because the rvt devices of the vcm pair have a little less
gm per current than the lvt devices of the vctrl pair, more so when hot. The level shift is the threshold step from
slvt to lvt (61 mV) in the vctrl pair and from slvt to rvt (129 mV) in the vcm pair, both within 1 mV over tt, ss,
ff and a 7:1 range of current density. So vreg at vcm stays near the first cut's 0.44 V (0.432 V at tt) without a
feedback divider. The amplifier draws 1.6 mA (1.11 mW at tt, 1.9 mA at 125 C), twice the current of the build
before the noise repair, with Rgain halved to 1.5 kOhm so that the gain and G stay the same.

Two filters in the regulator are far slower than the 160-cycle wait after reset: 20 kOhm and 100 pF on the vcm
input (2 us) and 1 MOhm and 10 pF on the tail gates (10 us). A switch across each resistor is closed while `hold`
is high, so both follow their inputs through the cold start, the band search and the gain calibration, and are
settled when the loop is released. `hold` is the loop filter's own hold net, wired to the regulator's new port at
the top level. Benches and characterisation decks that measure the loop in lock (ldo, ring, buffer, the model's
characterisation and jitter decks) tie it low. Their steady levels at vcm do not depend on it. The mismatch bench's offset and start-up decks tie it high, because
they stand for the band search and the reset. The bias testbench's cold-start copy now carries the regulator
with a 190 Ohm ring stand-in and `hold` high, and prints `vreg_error_first_trial_mv`, the distance of vreg from
its value at the end of the run (4.1 us) at the first band trial. The end value only counts if the regulator has
come up by then, so the run stops unless vreg sits 50 to 120 mV above vcm at 4.1 us (it reads 77.5 to 95.1 mV at
tt, ss, ff and their temperature ends). With both switches held open (a trial edit of the regulator, not kept), the
bias bench at tt and 25 C read vreg at 11 mV at 4.1 us, and the run stopped there.

Figures from `signoff sim signoff/noscal7.toml ldo --corner C -j 1` on the schematic, with the LDO fed from the bias
block and the ring at band 8 as load. Noise is read at 125 C at every corner (the `temp_125` runs). Kvco is the
secant over vcm +/- 25 mV with the ring running. The ASAP7 model cards carry no noise parameters, so flicker comes
from BSIM-CMG's defaults, and the noise figures are estimates from `.noise` on that basis.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| gain from vctrl, DC | 0.811 | 0.779 | 0.851 | |
| vreg at vcm (V) | 0.432 | 0.424 | 0.445 | about 0.44 |
| band 8 frequency at vcm (GHz) | 4.32 | 3.71 | 5.06 | |
| Kvco at band 8 (GHz/V) | 9.64 | 7.03 | 11.58 | |
| loop phase margin (deg) | 81.3 | 89.8 | 69.0 | at least 45 |
| same with R +20% and C -20% (deg) | 75.9 | 88.4 | 61.7 | at least 45 (ff) |
| loop crossover (MHz) | 832 | 266 | 1890 | |
| closed-loop -3 dB bandwidth (MHz) | 1039 | 294 | 2958 | at least 150 |
| step overshoot, 25 mV on vctrl (%) | 0.07 | 0.06 | 0.07 | |
| dropout at the top of the control range (mV) | 65 | 57 | 86 | at most 100 |
| ring current at the top of the range (mA) | 3.46 | 2.66 | 4.89 | |
| bias current from the bias block (uA) | 10.2 | 9.1 | 10.5 | |
| regulator current without the ring (mA) | 1.59 | 1.42 | 1.66 | |
| regulator power without the ring (mW) | 1.11 | 0.95 | 1.22 | |
| noise referred to vctrl at 1 MHz, 125 C (nV/rtHz) | 2.21 | 2.42 | 2.22 | at most 3 |
| same at 3 MHz | 1.92 | 2.20 | 1.71 | at most 3 |
| same at 10 MHz | 1.87 | 2.15 | 1.64 | at most 3 |
| same at 30 MHz | 1.86 | 2.12 | 1.63 | at most 3 |

Band 8 runs faster than when the regulator was first sized, because the ring's bank has changed since. At ff with
resistors +20% and capacitors -20% the loop crosses at 1665 MHz with 2.7% step overshoot and 100.3 mV of dropout,
because the bias current falls to 5.5 uA there (99 mV before the repair). Kvco at band 8 reads 12.1 GHz/V there. Hot, Kvco falls to 6.9 GHz/V at tt and 6.5 GHz/V at ff (band 8), which is the ring's own
temperature coefficient and is left to the ring bench.

**Kvco from the regulator's gain.** A regulator with one input pair and a divider has a gain of at least 1, and the
divider that lifted vreg to 0.44 V at vcm made it 1.25. We feed vcm into a second pair, so the gain from vctrl drops
to the vctrl pair's share of the total gm and vcm sets the fixed point. The ldo bench prints `kvco_ghz_per_v`.

**Divider noise.** The 5 kOhm and 20 kOhm divider sat in the band where the loop passes VCO-input noise. The level
shift now comes from device thresholds, so there is no divider.

**Bias noise moved vreg.** In the first two-pair cut, with no filter on the tail gates, the bias block's current
noise gave 3.9 of the 4.5 nV/rtHz at vreg at 1 MHz at 25 C (a copy of the tt bench with an ideal 10 uA source and an
ideal vcm read 2.1). Part of it comes through the gain resistor, whose current follows the load mirror's gate
voltage. A filter on the tail gates took most of it out. Running the lvt sense devices at twice the current
density of the slvt inputs, for 25 mV more level shift, made the shift follow the current (8 mV per factor e against
0.35 mV at equal density) and left 4.3 nV/rtHz of bias noise at vreg. So the densities are equal, and the rest of
the level shift comes from rvt devices in the vcm pair.

**Where the noise came from.** The ldo bench writes the contributions of every device at 1, 3 and 10 MHz, and
`noscal7.noisepost` prints the three largest, referred to vctrl through the DC gain. Before the repair
(20 kOhm and 10 pF on the tail gates, 2 kOhm and 100 pF on vcm, 1 pF on each side of the vdd/2 divider), the ss
run at 125 C read 5.76, 3.48 and 3.05 nV/rtHz at 1, 3 and 10 MHz. At 1 MHz the tail-filter resistor gave 2.25, the
vcm amplifier's pair and load in the bias block 1.80, 1.76, 1.49 and 1.43 (3.26 together), the regulator's output
mirror device 1.74 and its vctrl input 1.54, and each 1 MOhm of the divider 1.20. At 10 MHz the regulator's
amplifier gave about 3.0 of the 3.05 (vctrl input 1.52, output mirror 1.48, vctrl sense device 1.28), so no
filter alone could meet the 10 MHz row at ss. The vcm filter could not simply be slowed, because vcm comes up with
the supply and the band search reads vreg at vcm 672 ns after reset, and a larger tail capacitor could not be
charged in time by the bias current alone (see below).

**The repair (attempt 5).** The vcm filter is ten times slower and the tail filter fifty times slower, both
bypassed while `hold` is high, and the amplifier runs at twice the current. After it the three largest
contributors at every corner and frequency are the regulator's own output mirror, vctrl input and vctrl sense
devices (at ss, 125 C and 1 MHz 1.23, 1.09 and 0.93 nV/rtHz), with the tail resistor third at ff, 125 C and 1 MHz
(0.76). We tried the variants below, all read at 125 C in nV/rtHz referred to vctrl at 1, 3 and 10 MHz, with
`signoff sim signoff/noscal7.toml ldo --corner C` (tt, ss and ff, or `--at temp=125` where only the hot run was
made).

| Variant | Change from the build before | tt | ss | ff | Regulator power, ss, 125 C |
|---|---|---|---|---|---|
| before | | 6.51, 3.38, 2.70 | 5.76, 3.48, 3.05 | 7.91, 3.64, 2.45 | 0.48 mW |
| 5a | vcm filter 20 kOhm and 100 pF, bypassed in hold; divider capacitors 10 pF; tail filter 2 kOhm and 100 pF; twice the current, Rgain 1.5 kOhm | 2.28, 1.93, 1.87 | 2.45, 2.20, 2.14 | 2.30, 1.73, 1.64 | 0.96 mW |
| 5b | 5a with the divider capacitors left at 1 pF | not run | 2.46, 2.20, 2.14 | 2.43, 1.73, 1.64 | 0.96 mW |
| 5c | 5b at 1.5 times the current, Rgain 2 kOhm | 2.57, 2.22, 2.15 | 2.79, 2.53, 2.47 | 2.62, 1.98, 1.88 | 0.72 mW |
| 5d | 5b with the tail filter 200 kOhm and 10 pF, bypassed in hold | not run | 2.58, 2.22, 2.14 | not run | 0.95 mW |
| 5e, as built | 5b with the tail filter 1 MOhm and 10 pF, bypassed in hold | 2.21, 1.92, 1.87 | 2.42, 2.20, 2.15 | 2.22, 1.71, 1.64 | 0.95 mW |

The figures before the repair at tt and ff come from the earlier runs on the ratio-32 bias core, and those at ss
were rerun with the contributor print. At tt and 25 C the regulator takes 1.11 mW as built, 0.84 mW in 5c and
0.56 mW before the repair.

The 10 pF divider capacitors of 5a took 0.12 nV/rtHz off at ff and 1 MHz and nothing at ss, so they were left at
1 pF. Variant 5c meets the rows at the corners with a quarter of a milliwatt less, but it read 2.96 nV/rtHz at ss,
125 C with R +20% and C -20%, where 5e reads 2.56, and its ldo run at ff with the passives at the other extremes
lost the operating point of the ring-capacitance AC analysis (below). We kept twice the current for the margin at
the passive crossings.

At the two crossings where the noise rows missed before, the repaired regulator reads 2.81, 2.13 and 2.02 nV/rtHz
at ss, 125 C and 0.665 V with R and C at 0.8 (`signoff sim signoff/noscal7.toml ldo --corner ss --at res_scale=0.8
--at cap_scale=0.8`), against 10.56, 4.90 and 3.18 before, and 2.34, 1.83 and 1.76 at ff, 125 C and 0.665 V
(`--corner ff --at temp=125 --at vdd=0.665`), against 9.03, 4.19 and 2.71. At the first of them the tail resistor
is second at 1 MHz (1.02 nV/rtHz), because its noise above the filter corner grows as R and C fall. A 20 pF Ctail
would halve it and double the charging time at a cold start, and was not tried.

In the loop, the model bench (`signoff sim signoff/noscal7.toml model --corner C -j 1`, an estimate from `.noise`
and the ring's impulse sensitivity) puts the regulator's share of the jitter at 0.307 ps at tt and 0.440 ps at ss
(0.513 and 0.713 ps before the repair), and the total at 1.202 ps at tt and 1.549 ps at ss (1.186 and 1.536 ps
with doubled wire loads). The model's characterisation runs with the new port tied low. The ff model run was not
made.

With the bank's hold devices merged as well, the CI run of e3df42f (clean clone, schematic) shows the regulator's
rows again at every corner:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| noise referred to vctrl at 1, 3 and 10 MHz, 125 C (nV/rtHz, estimate) | 2.20, 1.92, 1.86 | 2.41, 2.19, 2.14 | 2.21, 1.70, 1.63 | at most 3 |
| loop phase margin (deg) | 81.2 | 89.6 | 69.0 (61.8 with R +20%, C -20%) | at least 45 |
| dropout at the top of the control range (mV) | 67 | 64 | 87 (101 with R +20%, C -20%) | about 100 |
| Kvco at band 8 (GHz/V) | 10.4 | 7.4 | 12.3 | |
| vcm error at the first band trial, cold start (mV) | 0.036 | 0.057 | 0.014 | at most 5 |
| jitter at 3.5 GHz, model bench (ps, estimate) | 1.22 | 1.41 | 0.96 | at most 4 |

The dropout at ff with the passives at the other extremes is 1 mV over the plan's 100 mV, as it was before the
repair (99 mV), because the bias current falls there. No row holds it, and the regulator still regulates (its
phase-margin row is read in the same run).

**The 2 kOhm and 100 pF tail filter stopped the regulator at a cold start.** With the tail filter of 5a to 5c, the
bias testbench's cold-start copy read vreg at 0.0003 to 0.37 V at the first band trial against 0.42 to 0.45 V
settled, an error of 66 to 422 mV (`signoff sim signoff/noscal7.toml bias --corner C -j 1` with variant 5c at tt,
ss and ff). Only the 10 uA from the bias block charges the tail capacitor through the bias diode, and 100 pF to
about 0.25 V takes 2.5 us. A bypassed 10 pF filter comes up with the bias current. With 5d the same bench read
0.008 mV at ss and 0.001 mV at ss, -40 C. As built (5e) it reads at most 0.036 mV at tt, ss and ff and their
temperature ends, and `vcm_cold_start` reads 0.036, 0.057 and 0.014 mV, as before the repair.

**The ring's operating point failed once at ff with the passives at the other extremes.** In variant 5c the ldo
bench's transient ran, but the operating point before the AC analysis of the ring's capacitance found no
solution (singular matrix at the ring's bank nodes, gmin and source stepping failed), so `ldo_phase_margin_passive`
had no value. Variants 5a and 5e converge there. The bank's switched nodes have no DC path when their switch is
open (design review M5), which is the likely cause, and the ring, not the regulator, needs the fix.

With the auto-zeroed bias block the same happens at tt with the passives at the ff extremes (R +20%, C -20%,
-40 C): the operating point before the second AC analysis fails (`signoff sim signoff/noscal7.toml ldo --corner tt`
at d41104d and at 2f75a27). The row `ldo_phase_margin_passive` runs at ff only, where it is met,
so no row reads the tt case, and the ring's bank is again the likely cause. It is not mended.

**Loop gain run crawled.** With the sense line opened for the loop gain, the transient at ff ran at 70 s a
nanosecond, because the amplifier then runs open loop in the time domain. The bench opens it only after the
transient, for the AC runs.

## Charge pump

**Long devices gave no output resistance.** Going from 40 nm to 320 nm left the UP/DN drift at about 8% over the
control range, because these models gain almost nothing in output resistance with length. A replica leg and a
servo on the PMOS bias now set the UP current equal to the DN current at the actual vctrl.

**Servo offset of 1.3%.** The servo pair's drains sat at vdd and at pbias. A matching diode on the other drain fixed it.

**Code switches leaked.** With slvt, 63 off fins leaked 0.5 uA at 125 C, so code 1 read 2.22 uA. The switches are lvt.

**Dummy node collapsed with the pump held one way.** The replica amplifier's 40 uA tail was below the 45 uA of code
27 and starved at 0.25 V. A 42-fin tail and 48-fin input pair fixed it.

**UP/DN mismatch of 5.2% at ss and code 63.** The drop across the steering switches starved the sources. The
switches went from 16 to 24 fins (PMOS) and 8 to 12 (NMOS).

**The bench's sweep missed the ends of the control range at ss and ff.** The pump bench swept vctrl over vdd/2 ± 0.1
V, which stops at 0.4325 V at ss (0.665 V) and starts at 0.2675 V at ff (0.735 V), so neither corner reached both ends
of the plan's 0.25 to 0.45 V. The sweep now runs in 2.5 mV steps from vdd/2 − 0.1 V to vdd/2 + 0.1 V, stretched to
0.45 V at ss and down to 0.25 V at ff, and the row `pump_match` holds the worst mismatch at codes 1, 24, 27 and 63
within 5%. At ss the worst is code 63 at 0.45 V, where UP reads 99.5 uA against 104.0 uA for DN.

| Corner | Span | Worst mismatch, old span | Worst mismatch, new span |
|---|---|---|---|
| tt | 0.25 to 0.45 V | 0.91% | 0.93% |
| ss | 0.2325 to 0.45 V | 2.94% | 4.35% |
| ff | 0.25 to 0.4675 V | 0.93% | 0.93% |

Both columns come from `signoff sim signoff/noscal7.toml pump --corner tt,ss,ff -j 3` on the schematic, the old one
at f51d2df and the new one at 2b7484a, 35 CPU seconds each. The fast and hot crossing at 0.665 V (`--corner ff --at
temp=125 --at vdd=0.665`, 0c74da4) reads 5.02% over 0.2325 to 0.45 V, against 4.72% over the old span, so the pump
is just outside the row there (see Open against the plan). The slow and cold crossing reads 3.87%, as before.

**The bench fed the pump from an ideal 10 uA (review P1).** The top feeds the pump from the bias block, whose current is
vdd/2 across a resistor that tracks R1, and the match depends on it. The testbench now holds a bias block as the top
does, with `azs` and `azh` low (track, the state in lock) and the regulator's bias diode on its second output, and
prints the current as `ibias_ua`. The figures below are schematic runs at 6a0518e, 13 to 21 CPU seconds each on a shared
machine: the corners by `signoff sim signoff/noscal7.toml pump --corner C -j 1`, the crossings by the Makefile's
crossing rules as `make crossings` runs them (the two passive crossings rerun the slow and cold deck).

| Case | Bias current (uA) | LSB (uA) | Worst mismatch | Where | With 10 uA |
|---|---|---|---|---|---|
| tt | 9.98 | 1.668 | 0.92% | code 63, 0.265 V | 0.93% |
| ss | 7.95 | 1.325 | 2.82% | code 63, 0.45 V | 4.35% |
| ff | 13.07 | 2.191 | 1.00% | code 63, 0.4625 V | 0.93% |
| ss, -40 C, 0.665 V | 7.80 | 1.289 | 1.49% | code 1, 0.2325 V | 3.87% |
| ff, 125 C, 0.665 V | 12.00 | 2.011 | 4.04% | code 1, 0.45 V | 5.015% |
| ss, 125 C, R and C at 0.8 | 11.76 | 1.928 | 6.02%, missed | code 63, 0.45 V | 4.35% |
| ff, -40 C, R and C at 1.2 | 8.71 | 1.473 | 0.89% | code 63, 0.4675 V | 0.93% |

The open item `pump_match_crossing` had the fast and hot case as UP headroom at code 63. It is not: code 63 reads
2.6% there, and the worst is code 1 at 0.45 V (UP 2.272 uA, DN 2.366 uA), where the off-state leakage of the
unused fins, about 0.3 uA at 125 C, differs between the two sides. It is met at 4.04% fed from the bias block. The
miss is now at ss, 125 C with the resistors at 0.8, where the bias block gives 11.76 uA and code 63 at 0.45 V asks
117 uA through the 24-fin UP switch. pcom sits at 0.515 V, 150 mV below the 0.665 V supply, so the UP sources leave
saturation and deliver 113.6 uA against 120.7 uA for DN. The replica leg that sets pbias copies the switch's drop at
code 27 and does not see it. Lower-leakage switches would not help this case, so the pump is unchanged, and both
planted pump faults still apply to it. `pump_up_switch_fins` still fails `pump_match` in the new testbench (10.62%
at ss, 2.47% at tt, 0.85% at ff).

**UP headroom at code 63 with the resistors at 0.8.** At ss, 125 C with R and C at 0.8 the bias block gives 11.76 uA,
so code 63 asks about 120 uA. At vctrl 0.45 V the drop across the 24-fin UP switch left pcom at 0.515 V, and UP
delivered 113.6 uA against 120.7 uA for DN (6.02%, a miss). The replica leg copies the switch drop at code 27 and does
not see the larger drop at code 63. DN had the same trouble at the bottom of the range, only smaller (108.5 against
111.8 uA at 0.2325 V). We doubled both steering pairs (48 fins UP, 24 DN) and the replica switches with them (6 and 4
fins), so the replica keeps the code-27 density. The sources, sinks, code switches and the LSB are unchanged.
Two trials in a copy of the deck did worse. Widening the sources and sinks instead (two fins per LSB) doubled the
off-state leakage of the unused UP fins, and code 1 read 7.6% at this crossing and 10.7% at ss. Doubling the UP pair
alone left 4.94% at the fast and hot crossing.

| Case | Bias current (uA) | LSB (uA) | Worst mismatch | Where | Before |
|---|---|---|---|---|---|
| tt | 9.98 | 1.674 | 0.72% | code 24, 0.45 V | 0.92% |
| ss | 7.95 | 1.331 | 1.72% | code 1, 0.235 V | 2.82% |
| ff | 13.07 | 2.199 | 0.88% | code 63, 0.4675 V | 1.00% |
| ss, -40 C, 0.665 V | 7.80 | 1.293 | 1.62% | code 1, 0.2325 V | 1.49% |
| ff, 125 C, 0.665 V | 12.00 | 2.021 | 4.50% | code 1, 0.45 V | 4.04% |
| ss, 125 C, R and C at 0.8 | 11.76 | 1.943 | 3.30% | code 63, 0.45 V | 6.02%, missed |
| ff, -40 C, R and C at 1.2 | 8.71 | 1.477 | 0.77% | code 63, 0.4675 V | 0.89% |

At the target crossing code 63 now reads UP 119.4 uA against DN 123.5 uA at 0.45 V. The fast and hot crossing lost
about half a point at code 1, where off-state leakage sets the match (review P1), and stays within the row. The net
charge of a lock cycle at code 27 rose from 0.016 to 0.055 fC at tt (about 1.2 ps of static offset at 45 uA), and the
pump's power moved by less than 0.4%. The model bench at tt (`signoff sim signoff/noscal7.toml model --corner tt -j 1 --at
wire_scale=1.0`, 262 CPU seconds) meets its bandwidth rows (10.40 MHz at N = 12, 10.43 MHz at N = 16), the
fixed-code phase margin (59.4 deg) and relock (3.33 us). It printed no jitter, because the ring's impulse-response
deck failed its operating point. That deck holds no pump and fails the same way with the old one, and the pump's own
output noise rose by 0.4 to 0.7% from 10 kHz to 100 MHz. The transistor loop bench and its spur row were not rerun
with the wider switches. The figures are schematic runs at 82ab632, 19 to 24 CPU seconds each: the corners by
`signoff sim signoff/noscal7.toml pump --corner C -j 1`, the crossings by the Makefile's crossing rules as `make
crossings` runs them (the two passive crossings rerun the slow and cold deck), and the "Where" of the ss row from a
copy of the deck that prints the sweep point of the worst case. The planted fault `pump_up_switch_fins` (12 UP fins)
fails `pump_match` at ss with 12.37%. A half-width UP pair (24 fins) would read 4.64% there and pass, so the fault
keeps its 12 fins.

## Phase-frequency detector

**No operating point.** The TSPC state node floats while its clock is low, so gmin and source stepping failed.
Weak keepers (one fin, 40 nm) hold it.

**DN fell 4 ps after UP.** The override level sat inside the normal pull-down path of the first output gates. The
override is now decoded into force signals, so each output is a plain NAND2 or NOR2.

**Reset pulse of 32 ps.** The lagging output reached only 80% of vdd. A 40 nm inverter pair and a one-fin NAND stack
in the reset path give 59 ps at tt.

**Run aborted at ff.** An ideal code source that drove the pump's gates directly stopped the run with "timestep too
small". Every controller output in the benches now has 1 kOhm of source impedance.

## Bias and loop filter

**I_LSB times R1 drifted with temperature.** The first beta multiplier ran in weak inversion, which gave +35% and
-20% over the corners. Strong-inversion devices at 100 nm with a 1:2 ratio give +1% and -12%.

**vcm overshot by 140 mV and settled in 415 ns.** The first lag network (16 kOhm, 3.5 pF) crossed at 4 MHz with C1
attached and wound up during slewing. 80 kOhm with 0.1 pF crosses at 50 MHz and settles in 34 ns.

**vcm output resistance too high.** An lvt output stage gave 23 Ohm at tt and 34 Ohm at ss. An rvt stage (53 and 47
fins) near weak inversion doubles the transconductance for the current.

**Buffer tail in triode.** Mirrored from the core's long-channel gate, the tail gave 6 uA instead of 10. It has its
own weak-inversion leg now.

**Hold switch leaked.** A 320-fin slvt switch drooped 2.1 mV/us at ss. An lvt switch leaks a quarter as much for the
same on-resistance, and 480 fins give 0.55 mV/us.

**vcm phase margin with the switch open.** 42 degrees at ff with 10 pF on vcm. 15 pF gives 49 degrees.

**vcm was 39 to 71 mV low at the first band trial after a cold start.** The vdd/2 reference was two 1 MOhm
resistors with 1 pF to vss, a time constant of 0.5 us at tt and 0.72 us at ss. With the supply ramped in 1 us and
reset released at its end, the first trial is counted 168 cycles (672 ns) later, and the divider was still
lagging then. The 160-cycle wait had been sized for the buffer's slew of C1 alone. We put an equal 1 pF from the
reference to vdd. The compensated divider follows vdd/2 through the ramp with no lag, and its resistor noise is
now filtered above 160 kHz instead of 320 kHz. The buffer slews C1 from 0 V while vdd is still rising. In the
testbench's cold-start case the error at the first trial is at most 0.06 mV, and vcm enters 5 mV of its final
value 0.99 us after the ramp starts, at every corner and crossing (table below). Note that vcm now carries half of
any supply ripple up to the buffer's bandwidth, so a block that wants vcm as a quiet reference must filter it.

**I_LSB times R1 spread from -21% to +31%.** In strong inversion the beta multiplier's current goes as
1/(mu R^2), so I*R1 goes as 1/(mu R). It does not cancel the resistor scale, and it rises with temperature as the
mobility falls. Weak inversion would cancel R, but then I*R1 is proportional to absolute temperature, which alone
is -22% to +34% over -40 to 125 C. The core also multiplies an error of its mirror by about 2.4 at a ratio of 2,
and its 40 nm mirror runs with drain voltages 0.09 V apart, so the current moved by 10% for 5% of supply.
We tried three changes of the core and then gave the pump its own current (table). Ratios of 4 and 8 make the
mirror matter less but spread the current more over temperature. A 100 nm mirror centres the corners but leaves
+22% at ff, 125 C and 0.735 V. The design now holds vdd/2 across Rvr (35.5 kOhm times res_scale) with a small
amplifier, and the pump mirrors that current. Rvr and R1 scale together, so I*R1 follows vdd alone. The LDO's
current and the vcm amplifier's stay on the constant-gm core, where a steady gm is what they need. In a short
transient of the block, the current loop settles a 0.5 uA step at its resistor with no overshoot at tt, ss, ff
and both crossings (6 to 38 ns to 90%).

I_LSB*R1 against its nominal (2.5 mV at tt), schematic. Each core variant had Rgm re-tuned to 10 uA at tt. The
first four rows come from operating points of the bias block with the testbench's diode loads, which agree with
the testbench to 0.1% where both were run. The last row comes from the bias testbench.

| Pump current | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | ff, 125 C, 0.735 V |
|---|---|---|---|---|---|---|
| constant-gm, ratio 2, 40 nm mirror | 1.003 | 1.019 | 0.879 | 0.789 | 1.075 | 1.319 |
| ratio 4 | 1.000 | 1.107 | 0.815 | 0.795 | 1.141 | 1.338 |
| ratio 8 | 1.000 | 1.149 | 0.801 | 0.799 | 1.174 | 1.343 |
| ratio 2, 100 nm mirror | 0.999 | 0.914 | 0.985 | 0.825 | 0.981 | 1.217 |
| vdd/2 across Rvr | 0.999 | 0.954 | 1.047 | 0.937 | 0.960 | 1.070 |

Before the vcm buffer was auto-zeroed, the bias testbench at the corners and at the slow-cold and fast-hot
crossings gave the figures below. The crossings were run with `signoff sim signoff/noscal7.toml bias --corner ss
--at temp=-40` and `signoff sim signoff/noscal7.toml bias --corner ff --at temp=125 --at vdd=0.665`, and the
corners with `--corner tt`, `ss` and `ff`. The power includes the vcm buffer's class-AB idle current.

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V |
|---|---|---|---|---|---|
| `ibias_pump_ua` | 9.99 | 7.95 | 13.08 | 7.81 | 12.00 |
| `ibias_ldo_ua` | 10.13 | 8.59 | 11.09 | 6.65 | 13.58 |
| `ir1_ratio` | 0.999 | 0.954 | 1.047 | 0.937 | 0.960 |
| `vcm_v` (V) | 0.348 | 0.329 | 0.366 | 0.332 | 0.329 |
| `vcm_error_first_trial_mv` | 0.035 | 0.058 | 0.013 | 0.058 | 0.010 |
| `vcm_cold_settle_ns` | 991 | 993 | 989 | 993 | 988 |
| `vcm_slew_ns` | 36 | 66 | 20 | 58 | 26 |
| `vcm_settle_ns` | 34 | 60 | 19 | 58 | 25 |
| `vcm_rout_ohm` | 8.0 | 17.6 | 3.9 | 13.9 | 11.2 |
| `power_uw` | 107 | 95 | 136 | 43 | 161 |

The row `ilsb_r1_spread` runs every corner at -40, 25 and 125 C. At tt the ratio is 0.993 at -40 C and 1.014 at
125 C (0.999 at 25 C in the run of 0932d48), and at ff, 125 C and 0.735 V it is 1.070, with 259 uW of power there.

With the hold switch in series, from the loopfilter testbench at the same conditions, the resistance from vcm to
C1 is 41.2 Ohm at ss (23.6 Ohm of switch), 39.4 Ohm at ss, -40 C (25.5 Ohm) and 25.7 Ohm at ff, 125 C, 0.665 V
(14.5 Ohm), within the 45 Ohm of the bandwidth budget.

**The auto-zeroed buffer in the bias testbench.** The testbench now drives `azs` and `azh` as the controller
will, each through 1 kOhm with 50 ps edges and 30 um of wire. In the C1-slew copy reset is released at 0, so the
buffer tracks for 60 cycles, samples for 100 and holds from 640 ns, with `azs` falling a cycle after `azh` rises.
The release at 1.0 us opens `hold` and drops `azh` in the same cycle. When `hold` closes again at 1.6 us, the short
wait after a write of N tracks for 24 cycles and samples for 24, and the buffer holds through both load steps. In
the supply-ramp copy the buffer tracks through the ramp and for 60 cycles after reset, samples from 1.24 us and
holds from 1.64 us to the last read at 4.1 us, which is still inside the gain calibration and division that end
778 cycles after reset. `vcm_settle_ns` now judges C1 against vcm at the end of the short wait's track phase,
because the hold that follows moves vcm by the buffer's own offset (0.7 to 4.1 mV without mismatch), and that is
not the settling of C1.

**The other benches that hold a bias block.** They tie `azs` and `azh` low, so the buffer tracks as in lock, and only
Cref (5 pF a side) and the load of the auto-zero devices are new to them. At tt the buffer bench reads a duty cycle of
50.39 to 50.70%, with the worst variants at 50.58% (-40 C) and 50.70% (-40 C, doubled wires) as in the CI run of
d50f401 (`signoff sim signoff/noscal7.toml buffer --corner tt -j 1` at fdcb0a4, 91.8 CPU s). The ldo bench at tt reads
2.190, 1.918 and 1.861 nV/rtHz at 1, 3 and 10 MHz (125 C) against 2.198, 1.917 and 1.862 for 818c108, the 1 MHz figure
a little lower, most likely because Cref now filters the divider's noise from 32 kHz, and a phase margin of 75.84
against 75.85 deg (`ldo --corner tt -j 1` on each commit, 269.6 and 92.9 CPU s). Its variant with the passives at the
other extremes, which the row judges only at ff, lost its operating point at tt, -40 C at the second small-signal
analysis (gmin and source stepping and the transient operating point all failed at the ring's bank nodes), where
818c108 read 69.6 deg. At ff the row reads 61.73 deg (`ldo --corner ff -j 1`, 116.4 CPU s), against 61.75 deg in the
CI run of d50f401. The ring bench is in Ring and band bank.

**The output resistance read high because the held vcm drifts.** The trial of the auto-zeroed buffer read
`vcm_rout_ohm` up to 24.4 Ohm (ss, 125 C). It was read in hold, where the configuration's `rshunt` of 1 GOhm on
the floating feedback gate and on the model's nodes behind it lets vcm drift by 0.45 to 1.0 mV/us, and the
reading takes two levels 1 us apart. The testbench now runs an unloaded copy through the same sequence and takes
its drift over the same microsecond out of the reading. The figure in hold is then the same as in track, 8.02
Ohm at tt against 8.01 Ohm for the buffer of 818c108 (`signoff sim signoff/noscal7.toml bias --corner tt -j 1`
on each commit), and it stays within the plan's 20 Ohm at every corner and temperature (table below), so the
gain estimate's budget for switch and vcm resistance holds as before. A copy of the configuration with
`rshunt=1e12` confirms it. At tt the drift falls from 583, 611 and 768 uV/us to 52, 81 and 243 uV/us at -40, 25
and 125 C, and `vcm_rout_ohm` moves by at most 0.02 Ohm. The test of the measurement drives a source of known
resistance that drifts by a known rate through the deck's own lines.

**The cold-start figure is the simulator's drift.** `vcm_cold_start` reads 0.93 to 1.97 mV where it read 0.01 to
0.06 mV before, still well inside 5 mV. The held vcm drifts for the 2.43 us between the first band trial and the
last read, which at tt, 25 C is 1.48 mV, more than the whole error. With `rshunt=1e12` the same runs read 0.05,
0.09 and 0.23 mV at tt. The same option moves `ir1_ratio` by +0.2% and vcm by +0.4 mV, so it is not a free change
for the other figures, and the configuration keeps 1 GOhm.

Bias testbench with the auto-zero sequence, `signoff sim signoff/noscal7.toml bias --corner C -j 1` at edc8152,
schematic, each corner at -40, 25 and 125 C. The output resistance is read in hold, less the unloaded copy's
drift, which is given beside it.

| Figure | tt -40 | tt 25 | tt 125 | ss -40 | ss 25 | ss 125 | ff -40 | ff 25 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
| `ir1_ratio` (row 0.75 to 1.25) | 0.990 | 0.996 | 1.007 | 0.935 | 0.939 | 0.949 | 1.044 | 1.050 | 1.063 |
| `vcm_error_first_trial_mv` (row at most 5) | 1.18 | 1.22 | 1.35 | 0.93 | 0.94 | 1.06 | 1.69 | 1.75 | 1.97 |
| `vcm_rout_ohm` | 6.9 | 8.0 | 12.0 | 14.1 | 13.8 | 17.8 | 3.8 | 5.0 | 8.4 |
| `vcm_drift_uv_per_us` | 583 | 611 | 768 | 446 | 464 | 576 | 778 | 816 | 999 |
| `vcm_slew_ns` | 33 | 35 | 36 | 56 | 59 | 62 | 19 | 20 | 21 |
| `vcm_settle_ns` | 33 | 34 | 36 | 59 | 58 | 60 | 19 | 20 | 21 |
| `vcm_track_error_mv` | -1.10 | -1.67 | -3.45 | -0.71 | -1.16 | -2.72 | -1.46 | -2.13 | -4.05 |
| `vcm_hold_error_mv` | 0.17 | 0.16 | 0.15 | 0.11 | 0.09 | 0.05 | 0.22 | 0.22 | 0.20 |
| `power_uw` | 75 | 107 | 159 | 44 | 62 | 96 | 134 | 183 | 258 |

`vcm_track_error_mv` is vcm less the divider node with `hold` open, which is the buffer's own offset without mismatch,
and `vcm_hold_error_mv` is the same 0.3 us into the hold, mostly drift. The CPU time was 17.9, 18.7 and 17.8 s at tt,
ss and ff. `ir1_ratio` is 0.2 to 0.7% lower than before at tt, because the divider node sits 0.4 to 1.2 mV low. The
operating point with C1 at 0 V holds vcm and the lower plate of Caz near 0 V, so the open sample switch leaks from the
divider, and the two samples kick it. At 5 pF a side the divider takes microseconds to recover. Both rows keep a
margin of 0.18 or more.

**The sample kicks the divider, and the pump current with it.** Charging Caz to the buffer's offset draws its
charge from the divider node, so `ref` moves by about a sixth of the offset and recovers with the divider's time
constant of 5 us at tt (7.2 us at ss, 3.2 us at ff). In hold vcm follows `ref`, which is where the offset bench's
remaining vcm sigma of 2.3 to 2.7 mV comes from (Mismatch). The pump's current is vdd/2 across Rvr,
taken from the same node, so during the gain calibration I_LSB is off by the same fraction, about 0.7% sigma, and
the loop then locks while `ref` recovers. By estimate that leaves the calibrated bandwidth off by up to 2% at three
sigma, a term the bandwidth budget does not list. A larger Cref or a separate divider for the pump would remove it.

**Time step too small at the auto-zero edges.** With 0.15 fF on the outputs of the two one-fin inverters that
drive the switches, about 3% of the offset bench's transients at ss stopped with a time step too small as `azs`
or `azh` switched (2 of 60 seeds), and so did the bias testbench at tt, -40 C and at ss, -40 C. Each of those
outputs runs to the switches on one plate of Caz, which is several microns across, and with 5 um of wire (1 fF)
on each no run stopped in 270 seeds of the offset deck (90 each at tt, ss and ff) or in 36 shifted copies of the
bias testbench at every corner and temperature.

**The operating point failed in decks that hold the auto-zeroed bias block.** With the switches in place, the model
bench's characterisation stopped at tt (band 13 tuning curve) and ff (delay deck), the ring's ISF deck at tt did
the same, and the FinFET model returned NaN in every operating-point method. Newton's direct start failed, and the
default ten gmin steps then met singular internal nodes of the ring's gate-capacitance bank. A nodeset on the
buffer's feedback node, or on the switch drivers, mended some decks and broke others (the ring testbench at ss,
-40 C stopped in band 8, a whole-top deck at ff in its first alignment), so no start guess was a cure. A hundred gmin
steps (`gminsteps=100`) reached the operating point of all five failing decks with no nodeset, but set in the
configuration's options for every deck it broke others that converge with the default (the leak deck at ff and
most LDO testbench variants, CI run of 46a21fc). So the deck runner under the project's own benches runs a deck
whose operating point failed once more with that option, and keeps the first log beside it
(`noscal7/runner.py`). The decks that signoff runs itself (ring, ldo, buffer, bias, pump) converge with the
default at every corner. A nodeset in a subcircuit takes a number only: written as `{vdd/2}` it was left at 0 V.

**The R1 segment switch for the fractional mode.** Fractional mode doubles R1 with a second 1.5 kOhm segment, which
a transmission gate shorts in integer mode. The first sizing used lvt, as the hold switch does, and needed about a
third more fins for the same resistance. Both ends of the gate sit at the C1 voltage, so its off channel has no
path to a rail, and the filter testbench read no more leakage for slvt than for lvt over vcm +- 0.1 V, so the gate
is slvt (240 NMOS and 416 PMOS fins). It reads at most 26.5 Ohm at ss over that range, under the project's 30 Ohm
row. In integer mode it adds 1.0% to 1.4% to R1 (the characterisation's `r1` reads 1517.5, 1825.6 and 1211.8 Ohm at
tt, ss and ff against 3000, 3600 and 2400 Ohm for `r1_frac`), which the gain calibration absorbs because it measures
through the same R1, and which the model carries. The model bench at tt after the change printed 10.515 and 10.197
MHz for the calibrated bandwidths, 59.49 deg, a relock of 3.332 us and 1.222 ps (`signoff sim signoff/noscal7.toml
model --corner tt` at 9adb30e).

## Output buffer

**Duty moved 4% when the slicer was resized.** Its bias came from a separate replica inverter that had to match the
slicer's N:P ratio. The feedback resistor now comes from the slicer's own output, which also halves the effect of
mismatch.

**Cross-coupled edge merger lost its operating point.** It failed (NaN) in up to 14 of 90 mismatch samples. A
one-way merger (p drives n) failed in none of 120.

**Self-bias not settled.** With 1 MOhm feedback the input bias had not settled in 5 ns and the duty read 52.5%.
500 kOhm settles in about 1 ns, and the bench measures after 3 ns.

**Duty of 47% with an equal-fin output stage.** The drivers were upsized with two extra PMOS fins on the last stage,
which also made the duty change less over the corners.

## Controller

**A lock line fixed at the release missed lock.** At the release the divider's phase against the reference is
arbitrary, and the loop removes it by gaining or losing up to N VCO cycles, which is up to N/8 counts of the lock
counter (2 at N = 16). With the line fixed at the release, the running total could settle more than one count off
it and `locked` never rose. In a directed Icarus run with an ideal `fcnt` that slips up to one `fdiv` period in the
first 40 cycles after the release, 6 of 40 relocks at random N from 12 to 16 did not lock within 3000 cycles. Before
`locked` rises, a window off the line by more than one count now moves the line to its total, and the same run
locked in all 40. Once `locked` is high the line stays put, so a lasting frequency error still accumulates.

**The short wait left no time to sample the buffer's offset.** With the auto-zero of the vcm buffer, the band search
and the gain calibration must see vcm with the buffer's offset held out, so every wait has to end with a sample.
The offset stored before a lock is lost in lock, where the buffer tracks and both plates of Caz sit at vcm, so a
write of N needs a sample of its own. The 24-cycle wait after a write in lock was the time the buffer needs to pull
C1 back from the lock point, and it had no room for that. It is now 48 cycles, 24 of track and 24 of sample, and
the relock grows by 96 ns (the logic bench's `relock` case read 3.11 us before and 3.21 us after, design point).
The long wait keeps its 160 cycles, of which the last 100 sample.

**azs from the wait's timer.** The order of the two controls is what keeps the sample. Both come from flip-flops,
`azh` set on the edge that ends the wait and `azs` loaded every cycle from the wait's timer as it was one cycle
before, so `azs` falls exactly one edge after `azh` rises, on the search's path and the band override's alike.
Two scratch copies of the RTL with the wrong order, one
with `azs` falling on the edge that raises `azh` and one with a cycle of both low, each failed all four auto-zero
cases of the logic bench (`python3 -m tb.logic` with those cases).

**n_div missed the divider's window by 36 ps.** In fractional mode `n_div` first came from a multiplexer after the
modulator's output flip-flop, which chose the `n_div` register in integer mode. The divider takes a new modulus
only when it changes 30 to 300 ps after `fdiv` rises at its port. The path was 98 ps of clock tree, 95 ps from
clock to output in the flip-flop, 63 ps in the multiplexer and 30 ps in the output buffer, which missed
`setup_slack_slow` by 36 ps against the 250 ps left after the clock uncertainty (flow bench at c73a638). The
multiplexer is gone: the modulator's output flip-flop drives `n_div` in both modes, and in integer mode the
modulator stays clear and its output follows the copy of N. A write of N then reaches the divider one `clk_ref`
cycle and at most one `fdiv` cycle later, in the wait with the loop held. The flow bench at e726787 read +3.4 ps at
the slow library and 131.7 ps at the fast one. That left little room, and the divider's register loads two VCO
periods after `fdiv` rises (508 ps at 4.0 GHz and tt), so its fractional bench now makes its late changes at 400
ps, with 0 wrong cycles and 104 to 111 ps of setup margin at tt, ss and ff, and the SDC allows 400 ps. The flow
bench at a6a22df reads 93.9 ps at the slow library and 227.4 ps at the fast one. The release in integer mode now comes at another divider phase, so
three logic cases moved by one lock window or one odd count (relock 3.21 to 3.34 us, `autozero_n_write` 3.20 to
3.33 us, `count_accuracy` 10 to 11 odd counts), and all 34 cases pass.

**frac_mode had no output delay.** The new output to the loop filter's segment switch was missing from the SDC's
list of analog outputs and went untimed. It is timed against the `clk_ref` budget of the other analog controls
(c73a638).

**The planted faults on the fractional RTL.** Both are still caught at e726787. With `crossing_bound_ns` the flow
bench on a patched copy reads -0.161 ns of setup slack at the slow library and -0.076 ns at the fast one (864 CPU
seconds). With `even_count` the logic bench fails 4 of 34 cases (`code_55`, `fcnt_phase_sweep`, `count_accuracy`
and `frac_lock_detect`, whose lock windows were up to 1.34 counts off and none odd).

## Controller around the model

**The model stopped at pump code 0.** The controller holds the pump at code 0 during the band search, and the
model's pump table starts at code 1, so the first cold start raised an error. Code 0 now turns every source off in
the model, which is what the DAC does with no bit set.

**Bands outside the curve range had one point.** The characterisation measures every band at vcm but full tuning
curves only between 2.8 and 4.3 GHz, and the model needs a curve for every band that the search visits. The other
bands now take the nearest measured curve scaled to their own mid-rail frequency, because a band change adds
capacitance at the same vreg and scales frequency and gain together. The search only reads them at vcm, where the
scaled value is the measured one.

**The model missed the transistor loop's static offset.** In the 460 ns tt run on the whole transistor top the
phase error settled at -5.6 ps, while the model from the same release state settled at 0, and the largest
difference was 19.2% of the step at tt and 28.9% at ss. The measured leak (-2.3 nA) and UP/DN skew (-1.7 ps)
account for well under 1 ps. Two causes were found. The divider's output edge into the detector is slow (26 ps
from 10% to 50% and 47 ps from 50% to 90% at tt), and the detector's flip-flops switch before its 50% point, so
the detector sees the divider earlier than the crossing that the bench times. The detector deck drove fdiv from a
reference buffer with a 50 ps edge, and the first settling run drove it with a 15 ps edge. That run settled at
+8.8 ps, 14 ps away from the whole transistor top, and fell more slowly in its first cycles. Second, the pump
delivers more charge with UP than its dc current and the pulse widths give, the charge of about 2.7 ps of extra UP
width at tt and 6.3 ps at ss, which the dc tables cannot hold. The delay deck now fits the divider's own edge with
the real detector as its load, the detector deck and the settling run drive fdiv with that edge, and the detector
deck integrates the pump's charge per cycle into `up_width_offset`, which the model applies. Its late and early
cycles give widths 2.4 to 3.7 ps apart, so the offset is a mean, not an exact law. On the same tt release state the
agreement went from 23.7% (15 ps edge, no width offset) to 8.9% (fitted edge) and 4.1% (with the width offset),
in runs of the loop bench's steps by hand on the tt run folder.

**Settling run at ss started 2 MHz fast.** The transistor alignment reads the ring with the override on, when the
pump's off-state leakage lifts vctrl about 0.19 mV above C1 at ss and 125 C. The first settling run put C1 where the
fitted curve gives 4.0 GHz, so the same lift made its ring about 1.5 MHz fast, and its first ten errors ran up to
11.3 ps (37% of the step) from the transistor run's, while tt matched within 1 ps. A short run of the settling deck
up to the release now reads the lift, and the preset is lowered by it, so both runs start at the transistor
alignment's frequency error. The ss difference then fell to about 2 ps over the ten cycles (hand run on the ss run
folder).

**The transistor run counted 17 cycles at ff.** At ff the ck_div edge that makes a divider edge falls within 5 ps
of the reference edge at the start of the ten transistor cycles, so counting ck_div edges between reference edges
put one edge on the wrong side and read 17 and then 16. The divider itself divided by 16 throughout. The bench now
counts ck_div edges between divider edges.

**Characterisation broke on the divider's new port.** The delay deck still instantiated the divider without
`ck_en` and held ck_div with an `.ic`. It now releases ck_en after the operating point, as the controller does.

**The design point's vcm buffer was weaker than the built one.** The logic bench case `code_12_high_pump` (model at
the design point, I_LSB 25% high, N = 12) first failed with D = 178 and code 8 instead of 12. The design point
limited the vcm buffer to 40 uA, the figure that the plan asks it to hold, and the test code 24 then draws 49.5 uA,
so the C1 node slewed during each gain phase and the held frequencies spread to 4.39 and 1.57 GHz. The built
class-AB buffer delivers 1.0 mA into C1 at ss and 2.7 mA at ff (characterisation at each corner), so the design
point now takes 1 mA. The case then reads D = 121 and code 12 and passes. The model bench always uses the measured
limit of its corner.

**Calibrated bandwidth depended on N.** At ss, -40 C and 0.665 V the model bench read 9.40 MHz at N = 12 and 7.80 MHz
at N = 16 (`signoff sim signoff/noscal7.toml model --corner ss --at temp=-40 --at vdd=0.665`, before the change),
although the calibration is meant to make the bandwidth independent of N. The estimate measures the secant of the
tuning curve over vcm +/- I_test (R1 + R_hold), which was +/- 57 mV there, and the code makes Icp proportional to N
over that secant, so the calibrated loop gain goes as Kvco at the lock point over the secant. The characterisation
measures each curve at seven points 40 mV apart, one of them at vcm, and the model joined them with straight lines.
Its Kvco at lock was therefore the slope of the segment just above or just below vcm, and those two differ by about
20% on the cold curves. At this crossing band 13 (N = 12) locked 5.1 mV below vcm on a segment of 11.10 GHz/V against
a secant of 10.14 GHz/V, and band 7 (N = 16) locked 4.9 mV above vcm on 12.33 against 13.49 GHz/V. The ratios of 1.095
and 0.914 make up the whole difference. The model now joins the measured points by a monotone cubic (Fritsch and
Carlson) whose slope at each point is the three-point derivative, and the same two locks read 10.48 and 13.16 GHz/V
(ratios 1.029 and 0.972). On that run's parameters the bandwidths moved to 8.87 and 8.36 MHz with the old K, read with
`python3 -m noscal7.controller` at each N and the run's parameters. The fitted
oscillator of the loop bench's settling run takes the same curve, so the model and the settling run still share it.
The loop bench itself was not rerun after the change. The model bench now prints the lock point's offset from vcm and
both slopes (`cal_n12_lock_offset_mv`, `cal_n12_kvco_lock_ghz_per_v`, `cal_n12_kvco_secant_ghz_per_v` and the same for
N = 16).

The rest of the N dependence is real, and a two-point estimate about vcm can't see it. The band search leaves the
lock point where the chosen band meets N f_ref, which was between -11.0 and +16.0 mV from vcm in the runs below, and
Kvco falls by 0.25 to 0.6% per mV as vctrl rises on these curves. The loop gain at lock therefore lands up to about
5% above or below what the estimate predicts (tt at N = 16: 8.66 mV above vcm, 8.43 against 8.86 GHz/V). Code
rounding adds up to 2.4% at the smallest codes (21 at slow and cold). Both stay inside the 5% and 4% that the
bandwidth budget allows for Kvco curvature and rounding. The curvature part could only be removed by taking the
estimate about the lock point, for example with C1 held at the level where the chosen band meets N f_ref, and the
controller does not do that.

**Calibrated bandwidth centred near 8.8 MHz.** With K = 4.875 (k_target = 78) the calibrated bandwidths over tt, ss,
ff and the four crossings ran from 7.78 to 9.97 MHz in the earlier runs. K came from the design point (code 27 at N =
14 and D = 60.8), where the plan's linear estimate gives 10.0 MHz, but the model's swept response at that point reads
9.05 MHz (synthetic design point), and the measured blocks read lower still. To choose K we ran the model bench at
slow and cold and at fast and hot, stopped one at each other corner and crossing once it had written its parameters
for one wire scale, ran the controller's calibration on those parameters in Icarus for D, and read the swept bandwidth
at each code that k_target from 78 to 99 gives. With the smooth curves those 18 cases ran from 8.28 to 9.24 MHz at 78,
and the midpoint of the smallest and largest bandwidth came to 9.93 MHz at 88, 10.00 at 90 and 10.22 at 91. k_target
is now 90 (K = 5.625) in the RTL's reset value, the model bench and the logic bench. The model bench at every corner
and crossing with the new value:

| Corner or crossing | Wires | N = 12: band, D, code | BW N = 12 | N = 16: band, D, code | BW N = 16 | PM, fixed code | Relock | Jitter |
|---|---|---|---|---|---|---|---|---|
| tt | 1x | 17, 50, 32 | 10.08 MHz | 10, 69, 31 | 9.46 MHz | 59.0 deg | 3.11 us | 1.20 ps |
| tt | 2x | 17, 51, 32 | 9.92 MHz | 9, 73, 30 | 10.28 MHz | 59.0 deg | 3.24 us | 1.21 ps |
| ss | 1x | 13, 43, 38 | 9.83 MHz | 7, 57, 38 | 9.57 MHz | 60.5 deg | 3.10 us | 1.53 ps |
| ss | 2x | 12, 44, 37 | 10.33 MHz | 6, 60, 36 | 10.01 MHz | 60.5 deg | 3.23 us | 1.52 ps |
| ff | 1x | 22, 53, 31 | 10.28 MHz | 13, 75, 29 | 10.65 MHz | 54.2 deg | 3.10 us | 0.95 ps |
| ff | 2x | 22, 53, 31 | 10.14 MHz | 13, 74, 29 | 10.53 MHz | 54.0 deg | 3.10 us | 1.01 ps |
| ss, -40 C, 0.665 V | 1x | 13, 74, 22 | 10.33 MHz | 7, 98, 22 | 9.73 MHz | 58.3 deg | 3.11 us | 1.78 ps |
| ss, -40 C, 0.665 V | 2x | 13, 73, 22 | 10.15 MHz | 6, 104, 21 | 10.39 MHz | 57.6 deg | 3.11 us | none |
| ff, 125 C, 0.665 V | 1x | 17, 37, 44 | 10.30 MHz | 10, 49, 44 | 10.41 MHz | 49.8 deg | 3.11 us | 1.11 ps |
| ff, 125 C, 0.665 V | 2x | 17, 37, 44 | 10.24 MHz | 10, 50, 43 | 10.13 MHz | 49.7 deg | 3.10 us | 1.11 ps |
| ss, 125 C, R and C at 0.8 | 1x | 13, 40, 41 | 10.48 MHz | 7, 55, 39 | 9.93 MHz | 50.4 deg | 3.10 us | none |
| ss, 125 C, R and C at 0.8 | 2x | 13, 41, 40 | 10.21 MHz | 7, 53, 41 | 10.26 MHz | 50.2 deg | 3.24 us | 1.38 ps |
| ff, -40 C, R and C at 1.2 | 1x | 21, 58, 28 | 10.20 MHz | 13, 78, 28 | 10.13 MHz | 60.5 deg | 3.10 us | 1.24 ps |
| ff, -40 C, R and C at 1.2 | 2x | 21, 57, 28 | 10.14 MHz | 13, 77, 28 | 9.97 MHz | 60.5 deg | 3.10 us | 1.22 ps |

The bandwidths run from 9.46 MHz (tt, N = 16) to 10.65 MHz (ff, N = 16), so the midpoint of the extremes is 10.06 MHz
and their geometric mean 10.04 MHz, with 26% to the 7.5 MHz limit and 17% to 12.5 MHz. N = 12 and N = 16 now differ by
at most 6.2% of the larger (tt), against 17% at slow and cold before. D and the codes are those of the controller in
Icarus. The fixed-code phase margin and the relock do not depend on K. Jitter is an estimate from simulated
sensitivities and device noise (BSIM-CMG default flicker, because the ASAP7 cards carry no noise parameters). Two runs
printed none, which is noted under Crossings. The runs, each `-j 1` with its own `--out`, took 693 to 1107 CPU seconds
for both wire scales:

| Run | Command | CPU |
|---|---|---|
| tt | `signoff sim signoff/noscal7.toml model --corner tt` | 844 s |
| ss | `signoff sim signoff/noscal7.toml model --corner ss` | 795 s |
| ff | `signoff sim signoff/noscal7.toml model --corner ff` | 1089 s |
| slow and cold | `signoff sim signoff/noscal7.toml model --corner ss --at temp=-40 --at vdd=0.665` | 693 s |
| fast and hot, low supply | `signoff sim signoff/noscal7.toml model --corner ff --at temp=125 --at vdd=0.665` | 872 s |
| slow, passives low | `signoff sim signoff/noscal7.toml model --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8` | 762 s |
| fast, passives high | `signoff sim signoff/noscal7.toml model --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2` | 1107 s |

Codes now run from 21 to 44 and D from 37 to 104. The code leaves the DAC, which raises `cal_fail`, when D falls to 34
at N = 16 or 25 at N = 12. The lowest Kvco measured so far (4.12 GHz/V at ff, 125 C and 0.735 V, ring bench, in the
3.0 GHz band) gives D of about 31 at N = 12 and code 52. The 4.0 GHz band at the same corner is not measured, and
scaled by the two bands' ratio at 0.665 V (D of 37 and 49) it gives D of about 41 at N = 16 and code 53. Note that the
plan's worst case for the code span (Kvco 6 GHz/V, N = 16 and I_LSB R1 25% low) now reads code 63, at the top of the
DAC, where it read 55 with K = 4.875. The bias rows keep I_LSB R1 within 0.94 to 1.05 of nominal at the crossings, far
inside that 25%. The logic bench's two code 12 cases now take R1 or I_LSB 50% high (20% and 25% before), because with
the new K and the old factors the design point's curves turn negative at the low end before the code reaches 12. With
that, `signoff sim signoff/noscal7.toml logic` read 0 failures in 15 cases (41 CPU seconds).

The centre moves with the loop gain at lock. From the parameters above, 1% more code moved the bandwidth by 0.85%
to 1.0%, so a later change to the LDO's gain or poles, the bank or the divider's delay shifts the centre by about as
much as it shifts Icp R1 Kvco / N. One step of k_target is 1.1%, and code rounding is 1.1 to 2.4% a half step at
codes of 21 to 44.

**vcm was one level in the model.** The model took vcm as a single settled level, which only the hold switch saw.
With the auto-zero, vcm equals the VDD/2 reference only while the buffer holds, and it steps by the buffer's offset
(16 mV sigma) when the buffer returns to track at the release. The regulator sees that step through its 2 us vcm
filter, which `hold` bypasses, and vreg = vcm + 85 mV + G (vctrl - vcm) passes (1 - G)/G of it to the ring in terms
of vctrl, about a quarter. The model now carries this. `vcm` is the level in hold, `vcm_offset` (0 V by default)
is added in track and sample, and the harness hands `azs` and `azh` to the model as it hands `hold`, so the cold
start and the relock follow the controller's sequence. `regulator_gain` (0.78, the lowest G of the regulator over
the corners, which gives the largest share) and `vcm_filter` (2 us, from 20 kOhm and 100 pF) are design values from
the regulator's netlist, because the characterisation holds vcm still and measures neither. The kick that the
sample draws from the divider (1 to 3.5 mV left at the hold in the auto-zero record) is not modelled. The
characterised sets keep an offset of 0 V, so the bench's own rows see no step. For the loop bench,
`LoopModel.locked(parameters, band, code, n, time, vcm_step, step_time)` starts in lock in track with the
regulator settled, and steps vcm by `vcm_step` at `step_time` as the release does.

To show that the step disturbs neither the lock nor its detector, the model bench runs its relock (a cold start at
N = 12, then N = 16 written) once with the offset at +50 mV and once at -50 mV, three sigma of the buffer, and holds
lock for 1500 cycles (6 us, three time constants of the filter) after the first lock and after the relock. It prints
the worse relock as `relock_vcm_offset_us`, and `unlock_vcm_offset` and `lol_vcm_offset` count the falls of `locked`
other than at the write and the rises of `lol` over both runs. The two runs cost about 10 CPU seconds a corner.

| Corner | Run | `relock_us` | Relock at +50 mV | Relock at -50 mV | First lock at N = 12, +50 and -50 mV | Falls of `locked`, rises of `lol` | CPU of the bench |
|---|---|---|---|---|---|---|---|
| tt | copy of 2ca493c with the nodeset below | 3.328 us | 3.196 us | 3.204 us | 3.702 and 3.826 us | 0, 0 | 182 s |
| ss | 2ca493c | 3.200 us | 3.200 us | 3.200 us | 3.694 and 3.694 us | 0, 0 | 244 s |
| ff | copy of 2ca493c with the nodeset below | 3.328 us | 3.200 us | 3.324 us | 3.694 and 3.694 us | 0, 0 | 297 s |

Each run is `signoff sim signoff/noscal7.toml model --corner C -j 1 --at wire_scale=1.0`, from the model on the
schematic, with the first lock timed from the reset release. At ss and ff the bench's rows were all met (bandwidth
10.02 and 10.19 MHz at ss, 10.25 and 10.18 MHz at ff, jitter estimate 1.41 and 0.95 ps). At tt it printed no jitter
estimate, and the other rows were met (10.36 and 10.39 MHz, 59.4 degrees). The relocks differ by at most one lock
window of 32 cycles (128 ns), which the offset can move, and every one stays within 5 us.

At the bias block of c8b6e80 the bench failed at tt and ff before the model ran. The operating point of the tuning
deck of band 13 at vctrl = vcm - 120 mV (tt) and of the delay deck (ff) did not converge, with singular-matrix
warnings in the ring's bank, while the same tt deck with the bias block of 818c108 converged. The buffer's feedback
gate `fbg` and the node `azb` reach vcm only through transmission gates driven by inverters, and all of them sit at
0 V in the first guess, which is the likely cause. With `.nodeset v(xbias.fbg)=0.35 v(xbias.azb)=0.35` after the
bias in the characterisation's decks, both converged, and the tt and ff rows above come from copies with that line. It is not in the project, and the
characterisation or the bias block still needs a fix of its own. The tt copy also failed in the ring's kick deck of
the jitter estimate, which was not looked into.

**count_accuracy read the count upstream of the controller (review P4).** The case read each count on the
counter's own output, so a fault between the counter and the controller, such as bit 0 of `measure_count` cleared
at the controller's input, passed it on a scratch copy (worst errors 0.77, 0.63 and 0.63 counts). It now reads the
controller's own `measure_count` and `sample_count` with their strobes, and the same fault fails it (1.41, 1.63
and 1.37 counts). The logic bench's page lists both runs.

## Controller layout flow

The `flow` bench (`flow/run.py`, also `make flow`) runs the stock OpenROAD-flow-scripts flow on asap7 for
`noscal7_ctrl` from an empty `build/flow/` to the routed block, on one core. Synthesis uses the slang front end and
the slow library, and the placer, tree builder and router repair at the slow and fast libraries with a 20 ps hold
margin. Timing repair after the tree runs in `flow/post_cts.tcl`, once the SDC has been read again with the tree
built, so that the port delays count from the mean clock arrival at the registers. `flow/timing.tcl` then reads the
routed block with its extracted parasitics in one OpenSTA run for the slow and one for the fast library, with
propagated clocks and a 5% derate on cells and nets, and in a third run with the typical library for power.

| Port | Constraint in `flow/noscal7_ctrl.sdc` |
|---|---|
| `clk_ref` | clock of 4000 ps |
| `fcnt` | clock of 2857 ps (350 MHz against the 187 to 275 MHz it runs at) |
| `reg_addr`, `reg_wdata`, `reg_we` | input delay 0 to 1000 ps from the mean `clk_ref` arrival |
| `reg_rdata` | output delay 0 to 1000 ps, which leaves 2000 ps for the combinational read from `reg_addr` |
| `rst_n` | input delay 0 to 1000 ps, timed as recovery and removal at the reset synchroniser |
| `band`, `pump_code`, `n_div`, `hold`, `ovr_en`, `ovr_up`, `ck_en`, `azs`, `azh`, `locked`, `lol`, `cal_fail` | output delay 0 to 1000 ps, 5 fF |

Both crossings keep a bound, `set_max_delay -ignore_clock_latency` with `set_false_path -hold`, and there are no
clock groups (review M12). Into `fcnt` the bound is one `fcnt` period. It covers the window enable and the
snapshot request, two synchronisers in each edge counter, and the release of the synchronised reset at the 52
registers of the counters. Back into `clk_ref` it is one `clk_ref` period, over the four acknowledgement
synchronisers and the 21 bits of `measure_count` and `sample_count`, which the handshake holds still while they
are read. At the slow library the smallest slack on these bounds is 2551 ps into `fcnt` (the reset release) and
3172 ps back (`measure_count[10]`). The controller has no clock gate cell, since `ck_en` is a register output to
the analog gate, and no generated clock. The fall counter's inverted `fcnt` is traced through its inverter.

| Figure | Flow bench in the CI run of d26c01a | `signoff sim signoff/noscal7.toml flow` at baa9c59 | `signoff sim signoff/noscal7.toml flow -j 1 --out build/flow_check` at 1077d4f |
|---|---|---|---|
| Setup slack, slow library | 1.539 ns | 1.527 ns | 1.488 ns |
| Hold slack, slow library | 0.063 ns | 0.064 ns | 0.062 ns |
| Setup slack, fast library | 1.752 ns | 1.745 ns | 1.729 ns |
| Hold slack, fast library | 0.018 ns | 0.020 ns | 0.017 ns |
| Derate | 5% on cells and nets, early and late | the same | the same |
| Detailed-route violations | 0 | 0 | 0 |
| Standard cells (tap and tie cells included, fill cells aside) | 3304 | 3216 | 3229 |
| Core area | 836.2 um² | 811.4 um² | 826.8 um² |
| Power at the typical library, the flow's estimate | 1.59 mW | 2.58 mW | 2.12 mW |
| CPU time of the flow | 645 s | 636 s | 545 s |
| CPU time of the whole bench command | 654 s | 647 s | 554 s |

The run of baa9c59 had the RTL before the review repairs M9 and M11 and the lock timeout, and that of d26c01a has
them. The same figures came from `make flow` at c438d4a, which has the RTL of d26c01a. The run of 1077d4f adds the
auto-zero outputs `azs` and `azh` with the 48-cycle short wait, and its routed block is the one in
`doc/controller_layout.png`, drawn from that run's GDS by `flow/layout_image.py` as `make flow` draws it. The flow
inserted 51 hold buffers after the tree, and the slow setup slack is still set by the register read from
`reg_addr` to `reg_rdata`. A model bench ran on the same machine for part of that run.

The power figure is OpenSTA's estimate with every input toggling once in ten clock cycles at half duty and both
clocks at their SDC periods, so the counters run at 350 MHz. It is not a simulated activity. Nine tenths of it is combinational. Vectorless propagation gives that logic
activity from the inputs' toggle rate, although most of its registers hold still through a calibration and in
lock, so the figure likely overstates the running controller. Between baa9c59 and d26c01a,
whose RTL differs by the review repairs, it fell from 2.58 to 1.59 mW. The cause was not traced. The slow setup slack is
set by the register read from `reg_addr` to `reg_rdata`. The CPU times of baa9c59 came with a second flow running on
the same machine. Alone, `make flow` on a clean copy of the same commit took 537 CPU-s in the flow and 549 for
the whole command, with the same figures. The detailed router takes about two thirds of the flow's time.

No design failure was found. After the tree, the flow found 52 hold misses (the worst -53 ps, the removal check at
the reset synchroniser from `rst_n` with its 0 ps minimum input delay) and repaired them with 60 buffers.

## Mismatch

**The constant-gm core lost its operating point under mismatch.** In the first runs of the vctrl offset bench, the
bias current into the regulator ranged from 0.10 to 17.7 uA at tt (10.1 uA without mismatch), 0.13 to 12.1 uA at ss
and 0.10 to 26.9 uA at ff. The core was then a beta multiplier with a ratio of 2 between `Nref_b` and `Nref_a`, a
40 nm mirror and 7.7 kOhm in `Rgm`. Every start begins in weak inversion, where a ratio of 2 is worth only
nVt ln 2 (about 23 mV at tt), while the offsets of the four core devices add up with a sigma of 20 mV. In seed 21,
`Nref_a` is 19 mV stronger, `Nref_b` 5 mV weaker, `Nmir_a` 17 mV weaker and `Nmir_b` 11 mV stronger, so 52 mV work
against the loop. We opened the loop at `ng` in a small deck of the core with those draws (by hand, tt): the
current that came back was at most 0.58 of the current put in, anywhere from 10 nA to 20 uA. So no nonzero
operating point was left at all, and the core sat in its leakage state with `ng` at 0.19 V, `pg` at 0.60 V and
0.4 mV across `Rgm` (operating point of the offset deck, seed 21, tt).

The start-up could not have helped. `Nstart_sense` (20 nm, 2 fins) is about ten times stronger than `Nref_a`, so at
0.1 uA in the core it already sank the 0.23 uA left in `Rstart` and held `st` at 0.25 V, which keeps `Nstart_kick`
off. A kick that stayed on longer would only have set the current by itself, because there was no crossing for
the core to settle on.

The core now has the margin in its ratio, since every device gets the same 10 mV whatever its size:

- `Nref_b` has 32 fins (ratio 32), worth about 90 mV of gate-source difference in weak inversion at tt and 75 mV at
  -40 C before any strong-inversion part. With the same opened loop, seed 21 returns 5.5 times the current put in
  at low current at tt, 3.1 times at ff and 10.7 times at ss.
- The mirror and its copies (`Nmir_a`, `Nmir_b`, `Nout_ldo`, `Ntail_ref`) are 100 nm long with the same fin counts,
  so they run at a higher current density and an offset moves their currents less. The ratios to the LDO (10 uA)
  and to the vcm amplifier's tail (2.5 uA) are unchanged.
- `Rgm` is 23.3 kOhm, which gives 10.16 uA at tt.
- `Nstart_sense` is a copy of `Nref_a` and `Rstart` is 1 MOhm, so the kick lets go when the core carries the current
  of `Rstart` (about 0.7 uA at tt, 0.55 uA at ss and 0.9 uA at ff). That threshold is set by a ratio and not by the
  strength of a short device, and it stays below the lowest current of any sample.

We also tried a 2-fin mirror with a stacked `Ntail_ref`. At ss it left `Nref_b` too little drain voltage, so the
nominal current fell to 7.3 uA, and at ff seed 28 found no operating point, so we kept 4 fins.

Every sample of the offset bench now finds one operating point, and its current agrees with that of the supply ramp
at tt, ss and ff. The bias testbench still meets its rows at tt, ss and ff (`signoff sim signoff/noscal7.toml bias
--corner C`, schematic): vcm_cold_start reads 0.035, 0.058 and 0.014 mV, and ilsb_r1_spread 0.993 to 1.014, 0.937 to
0.955 and 1.047 to 1.069 at -40 and 125 C. The LDO current of the block without mismatch is 8.4 uA at -40 C and 12.0
uA at 125 C at tt. Seed 21 is still the weakest sample, at half the nominal current at tt and 30% at ff, but the
regulator keeps working there (vctrl offset of 5.4 mV at tt and 21 mV at ff). In the buffer testbench at tt, seed 21
now runs at 3.94 GHz with a duty cycle of 50.89% (`buffer_mismatch`). The ldo testbench at tt (`signoff sim
signoff/noscal7.toml ldo --corner tt`, schematic) still meets its phase-margin rows (76.2 deg, and 68.9 deg at the
passive corner), and its noise at 125 C reads 6.51, 3.38 and 2.70 nV/rtHz at 1, 3 and 10 MHz, against 7.38, 3.60 and
2.73 nV/rtHz with the ratio-2 core. At ss and ff (`ldo --corner ss` and `--corner ff`) the noise at 125 C
reads 5.76, 3.48 and 3.05 nV/rtHz and 7.91, 3.64 and 2.45 nV/rtHz, against 6.40, 3.65 and 3.13 and 8.94, 4.01 and
2.48 before, and the phase margin rows stay met (55.5 deg at the passive corner at ff).

| Corner | Nominal | Lowest (seed) | Highest (seed) |
|---|---|---|---|
| tt, 25 C | 10.16 uA | 5.05 uA (21) | 13.76 uA (28) |
| ss, 125 C | 9.11 uA | 7.04 uA (21) | 10.81 uA (28) |
| ff, -40 C | 10.48 uA | 3.12 uA (21) | 17.48 uA (18) |

Bias current into the regulator after the supply ramp, 30 seeds, `signoff sim signoff/noscal7.toml vctrl_offset
--corner C`, schematic.

**The vctrl offset at mid-rail is larger than the cover rows assume.** With the core mended, three sigma of the
offset referred to vctrl is 72 mV at tt, 70 mV at ss and 74 mV at ff (sigma 24.0, 23.3 and 24.7 mV) against the
60 mV at which the offset cover rows are read. Before the fix it was 122, 155 and 112 mV, driven by the starved
seed 21. The bench now also prints a linearised sigma, from +10 mV on each of the 37 drawn transistors alone:
26.35, 26.47 and 26.23 mV (79.1, 79.4 and 78.7 mV of three sigma) at tt, ss and ff, so the 30-seed figures are
inside their own sampling error (`signoff sim signoff/noscal7.toml vctrl_offset --corner C -j 1`, schematic). The
vcm buffer's input pair gives 17.6 mV of that at tt and its load mirror 10.4 mV, because while `hold` is asserted
the buffer's offset moves both regulator inputs and reaches vreg one for one, 1/G times as much referred to vctrl.
The regulator's vctrl pair gives 14.2 mV and its load mirror 7.3 mV. The two pairs alone come to 68 mV of three
sigma, and under the flat 10 mV a device no resizing lowers a pair's share (Mismatch, Linearised sigma).

Feeding the regulator's second input from the divider node `ref` instead of vcm (so that the buffer's offset
reaches vreg once, as G times itself) gave 65.4 mV over 30 seeds and 70.2 mV linearised at tt, and was not kept.
Cancelling the buffer's offset in a phase of its own does meet the row. An auto-zeroed buffer that samples its
offset on 2 pF at the end of the wait after reset and holds it through the band search and the gain calibration
gave 53.2, 51.5 and 55.6 mV at tt, ss and ff (linearised 53.8, 54.2 and 54.5 mV), with the regulator's own
pairs left as the floor. It is now built in (below). Each attempt has its own record with its figures (vctrl
offset, attempts 1 to 3). The other way, more bank
range so that cover holds at the measured three sigma, starts from band 31 at 2.62 GHz with vctrl 60 mV above vcm
(ff, -40 C) and band 0 at 4.48 GHz 60 mV below (ss, -40 C).

**The first auto-zeroed buffer kicked the divider.** With two states, the sampling capacitor sat between vcm and
`ref` whenever the buffer was not holding, so vcm's swing while it slewed C1 from 0 V reached the 500 kOhm divider
through it. In the bias testbench `ref` was still 20 mV high 1.1 us later and vcm overshot to 0.41 V (`signoff sim
signoff/noscal7.toml bias --corner tt`, schematic, on the trial circuit). A third state that ties the capacitor's
lower plate to vcm while tracking fixed it, so the divider sees the capacitor only while it samples.

**The held node drifted in simulation.** The configuration's `rshunt=1e9` puts 1 GOhm from every node to ground,
and on the floating feedback gate of the auto-zeroed buffer (with the model's internal nodes behind it) that drew
about 1 nA. With 0.5 pF the held vcm drifted 2.1 mV/us, and `vcm_cold_start` read 5.42 mV against at most 5 at tt,
because it compares the first trial with vcm at 4.1 us. The same deck run by hand outside signoff with
`rshunt=1e12` held vcm within 0.02 mV of `ref` over 4 us, so the drift is the simulator's. 2 pF, with 5 pF a side on
the divider to keep the sampling kick to a sixth of the offset, brought the row back to 1.26, 1.03 and 1.69 mV at
tt, ss and ff. The same drift made up the whole rise of `vcm_rout_ohm` in the trial, to 24.4 Ohm at ss, and the
bias testbench now takes it out with an unloaded copy (Bias and loop filter).

**The auto-zeroed buffer is built in.** The bias block has the controls `azs` and `azh` at the end of its ports and
the top level has them after `ck_en`. The controller tracks in reset and for the first 60 cycles of the 160-cycle
wait, samples for the other 100, raises `azh` at the end of the wait and drops `azs` a cycle later, and holds until
`hold` opens at the release. After a write of N the short wait is 48 cycles, 24 of track and 24 of sample. Every
testbench that holds a bias block but runs no sequence ties both controls low, which is the block's state in lock. The
offset bench runs one sample and hold as a transient into a resistor and reads the offset over the band search's last
trial (Mismatch, Offset of vctrl at mid-rail). Three sigma of the vctrl offset is 53.2, 51.0 and 55.6 mV at tt, ss and
ff (linearised 54.1, 53.9 and 54.8 mV), so the row is met, and the cover rows stay at 75 mV. The trial had read 53.2,
51.5 and 55.6 mV over 2.25 to 2.45 us. What is left is the regulator, whose vctrl pair gives 15.1 of the 18.0 mV of
linearised sigma at tt. The buffer still leaves 3.4 mV, the kick of the sample on the divider (Bias and loop filter),
which is read while it decays. The step of vcm at the release, where the buffer goes back to track, is 40.3, 38.9 and
42.0 mV at three sigma (`vcm_release_step_3sigma_mv`), and the loop and the model take it from there. The buffer, ring
and regulator testbenches ran at tt with the controls low and moved no row's figure by more than 0.4% (Bias and loop
filter, Ring and band bank).

**The operating point of the mismatch samples failed at ss.** In 7 of 30 duty-cycle samples at ss, gmin and source
stepping failed ("trouble with node xldo.tail_ctrl"). A `.nodeset` from the deck without mismatch, and then a retry
with the offsets raised from zero in four steps, found some of them, but seeds 1, 17, 24 and 30 kept failing at
the ring's node `n3` or at `xldo.tail_ctrl`, also with the ratio-32 bias core. The solver gave up in the ring and
regulator, but the cause was in the divider. Drawing mismatch on the divider alone reproduced it, and drawing on
the bias block and regulator alone did not.

`ck_en` holds only the gated clock low, and that clock reaches the first 2/3 cell and the first ripple stage. Every
cell's `ck_out` and `m` and every ripple output is driven only while its own clock is high, so with the clock held
they had no DC path and sat wherever leakage put them. At ss the operating point of the divider bench without
mismatch left them anywhere from 0 to 0.61 V (`ck1` 0.61 V, `ck2` 0.10 V, `ck4` 0.57 V), at tt and ff all within 70
mV of vss. With 10 mV of offset on every device, gmin and source stepping found no way to a solution in four
samples.

The divider now makes `reset` from `ck_en` with one inverter, and a one-fin rvt nmos on each of those nodes (`ck_out`
and `m` in each divcell, `r1` to `r3` and `fcnt`) pulls it low while `ck_en` is low. Low is where tt and ff settled
before, and it holds every later stage in precharge with its clock low and leaves the modulus lines inactive. rvt
keeps the added leakage on the held levels small. The divcell has a new port `reset` for it. The gated clock carries
no new load, so the ring bench's `divider_clock` stand-in with its 21 clock fins still matches. The mismatch bench
no longer sets a `.nodeset` or retries, and a sample whose operating point fails fails the bench.

In the divider bench the ratios are exact at every N as before, and the delay from ck_div to fdiv grows by 0.07 to
0.13 ps from the added drain load (49.44, 67.01 and 37.82 ps at tt, ss and ff, against 49.35, 66.88 and 37.75 ps).
The first fdiv edge after the release is unchanged within 0.1 ps at tt and ff (3.825 and 3.811 ns), and at ss it
moved from 2.255 ns to 3.846 ns, in line with the other corners (`signoff sim signoff/noscal7.toml divider --corner
C`, schematic). With the reset devices every duty-cycle sample finds its operating point, 30 of 30 at tt, ss and ff
with duty cycles of 48.82 to 52.16% (`signoff sim signoff/noscal7.toml buffer_mismatch --corner C`, schematic).

**The ldo bench's ring transient aborts at ff with the passives at the other extremes.** In the CI run of 9a27f5c
the variant of `ldo_phase_margin_passive` (ff, resistors at 1.2, capacitors at 0.8) printed its phase margin (55.5
deg) but its transient stopped at 1e-17 s (`Timestep too small ... trouble with node "vinject#branch"`), so the
Kvco measures after it failed and signoff voided the run. The CI run of 8db4b72 passed it at 52.0 deg, and the
only circuit change that reaches this bench since is the ratio-32 bias core. The transient simulates every copy
of the regulator at once, and the open-loop copy's 1 H and 1 F (there only for the loop gain) made it stiff at its
first step. The bench now makes them negligible for the transient and restores them for the loop gain, and the row
reads 52.2 deg at ff with the passives at the other extremes (`signoff sim signoff/noscal7.toml ldo --corner ff`,
schematic), against 52.0 deg in the CI run of 8db4b72.

## Crossings

**The sweep on the present blocks.** `make -j3 crossings` at 2e8b4d2 ran every block at the four crossings again
(5612 CPU seconds, 36 minutes on three cores, `doc/crossings.md`). The model bench now runs at slow and cold, where
the earlier blocks stopped at an operating point in its band 11 tuning deck, and meets every loop row there
(9.95 and 9.73 MHz, 58.7 degrees, 3.11 us, 1.71 ps). The LDO noise rows, which the entries below found open at the
crossings, now hold at every one (2.79 nV/rtHz at 1 MHz at most). The misses are the two Kvco rows, open at the
corners too, and the pump's match at ff, 125 C and 0.665 V (5.015%), listed as `pump_match_crossing`. The entries
below describe the earlier blocks.

**The pump's match at the crossings, fed from the bias block.** With the pump testbench fed from the bias block as in
the top (Charge pump), the pump runs of the sweep were made again at 6a0518e (13 to 14 CPU seconds each) and set into
`doc/crossings.md`. Fast and hot at 0.665 V now meets the row at 4.04%, where code 1's leakage sets the worst case, and
slow transistors with the passives low miss it at 6.02%, where the bias block's 11.76 uA leaves the UP sources short of
headroom at code 63 and 0.45 V. `pump_match_crossing` now names that case.

**LDO noise rose with the passives low.** At ss and 125 C with resistors and capacitors at 0.8 (0.665 V), the noise
referred to vctrl read 10.56, 4.90 and 3.18 nV/rtHz at 1, 3 and 10 MHz, against 6.40, 3.65 and 3.13 at the ss corner,
where the passives sit at 1.2 (`make crossings`, ldo testbench). The 1 MHz figure grew by 1.65. A single pole on the
vcm input predicts 1.61 when the 2 kOhm and 100 pF filter drops from 1.44 to 0.64 of its nominal 200 ns (its corner
moves from 0.55 to 1.24 MHz), so we read the rise as the bias block's vcm noise passing the filter. The slow and
cold run backs this up. Its second ldo variant changes only the capacitors (1.2 to 0.8) at the same 6.65 uA of bias
current, and the 1 MHz figure rose from 3.57 to 4.53 nV/rtHz, by 1.27 against 1.32 predicted. At 10 MHz the
figure hardly moved, because the amplifier's own noise dominates there. The rows were already open, and this is now
their worst case. Scaling the filter up can't fix it, because the band search reads vreg at vcm 640 ns after reset.
We think the fix is the one named under LDO, a quieter vcm from the bias block, or a filter whose resistor is
shorted during the cold start and released before the first band trial, so that its time constant can grow several
times. Neither was tried.

**Kvco at the crossings stayed inside the open rows' range.** The slow and cold run is the ss corner's own -40 C
case and reads the same 13.27 GHz/V at the 4.0 GHz lock band (band 7 rises 15 GHz/V just below vcm). At ff and
125 C at 0.665 V the 3.0 GHz lock band reads 4.90 GHz/V, better than the 4.12 at 0.735 V, and at ss and 125 C with
the passives at 0.8 it reads 5.50 against 5.60 with them at 1.2. In the fast and hot run band 17's swing at n1 rises
from 0.35 to 0.44 V over vcm +/- 60 mV while its frequency rises only from 2.73 to 3.29 GHz, so the low gain is the
hot ring's own, and the LDO's gain of about 0.8 adds nothing to it. The fix stays with the Kvco rows (a band bank
with finer steps at the low end, or a regulator gain that rises with temperature).

**The ring's noise estimate stopped at slow and cold.** The model bench at ss, -40 C and 0.665 V printed no
`jitter_ps`, because the ring's flicker check found the summed flicker coefficient into ring_n1 3.5% higher at
100 MHz than at 1 and 10 MHz, at one of the 16 bias points. The rise came from the buffer's input device, whose
flicker reaches ring_n1 only through its gate capacitance and so grows as f^2 (2% of the sum at 100 MHz, 0.02% at
10 MHz). The estimate always took each device's flicker at 1 MHz, so the figure was never at risk, but the check
held the 100 MHz point too. It now holds the sum to 1/f over 1 and 10 MHz, and a test with a coupled device that
rises as f^2 keeps that case.

**The ring's noise estimate stopped at ss after the bank's hold devices.** In the clean-clone CI run of 5fffb84 the
model bench at ss printed no `jitter_ps` at either wire scale, because the flicker check found the sum at 10 MHz up
to 3.7% above its value at 1 MHz. The rise came from the bank's one-fin hold devices (`Nhn4_1` rose 80 times from 1
to 10 MHz), which reach ring_n1 only through the bank's capacitors, as the buffer's input device does. At 1 MHz they
were under 0.001% of the sum. The check now lets devices that depart from 1/f by more than 1% carry at most 1% of
the sum at 1 MHz, and each device still keeps its 1 MHz value, which bounds a rising one from above at the offsets
where flicker counts. All 16 bias points of that run's ss and tt tables pass it, and tests/test_ringnoise.py
keeps a small rising device that lifts the sum by 4%, and a large rising and a large falling one that must fail.

**Model bench at the crossings with the new gain target.** The model bench was run again at the four crossings with
k_target = 90 and the smooth tuning curves, and its figures are in the table under Controller around the model. Every
bandwidth, phase-margin and relock row was met at both wire scales. The generated model rows of Crossings of the
ranges still show the earlier runs (K = 4.875, straight segments, and the blocks before the bias and divider repairs),
because the generator rewrites every bench's table from a whole sweep, which was not run again.

**Model bench at the crossings on the repaired blocks.** After the divider reset, the regulator's noise repair and
the bank resize were merged, the model bench ran again at the crossings (`signoff sim signoff/noscal7.toml model`
with the crossing settings above, `-j 1`, tree of 86b0ec4, schematic blocks and the model). Three crossings met
every row at both wire scales: 10.53 and 10.24 MHz at N = 12 and 16, 49.4 deg and 1.02 ps at ff, 125 C and
0.665 V, 10.14 and 10.02 MHz, 50.2 deg and 1.25 ps at ss, 125 C with R and C at 0.8, and 9.66 and 9.58 MHz, 60.9 deg
and 1.15 ps at ff, -40 C with R and C at 1.2 (doubled wires within 0.3 MHz, 0.2 deg and 0.01 ps of these, 786 to
1147 CPU seconds a crossing). With the corners of the CI run of e3df42f, the calibrated bandwidth then spans 9.41 to
10.53 MHz. At ss, -40 C and 0.665 V the characterisation stopped in the band 11 tuning deck at both wire scales,
whose operating point failed in every stepping method even with the 100 pA and 10 uV of the oscillator decks (352
CPU seconds). A copy of that deck ran with 1 nA and 100 uV, the ring testbench's band-run tolerances, and with gmin
stepping at ngspice's defaults. The oscillator decks keep 100 pA and 10 uV for now, because the CI runs were made
with them, so this crossing has no model figures on the present blocks, and an operating-point fallback belongs in
the deck runner.

**No ring noise estimate at two crossings.** The jitter estimate printed no `jitter_ps` in two of those runs, so their
jitter rows have no figure. At ss, -40 C and 0.665 V with doubled wires, the ring's kick deck (band 9, vctrl at 0.3271
V) found no operating point: gmin and source stepping failed, and the transient's own operating point stopped at
"timestep too small" with NaN on the first nodes. At ss and 125 C with the passives at 0.8 and normal wires (band 10,
0.3401 V), the same deck ran, but its wrdata file held one time twice at 30.2294 ns, which the reader refuses. Both
decks are the jitter estimate's own, and the only change that reaches them is their bias point, which the smooth curve
moved by 0.31 and 0.16 mV. The same two runs with the curves joined by straight segments again (a copy of the model
changed in `curve` alone, `--at wire_scale=2` and `--at wire_scale=1` respectively, 469 and 386 CPU seconds) put the
bias at 0.3274 and 0.3403 V and printed 1.822 and 1.298 ps, so the deck fails at particular bias points rather than at
these crossings. The same straight-segment run at slow and cold read 10.93 and 9.04 MHz at N = 12 and 16 with K =
5.625, against 10.15 and 10.39 MHz with the smooth curves. The crossing finder of the jitter estimate now drops a
sample that ngspice writes twice (same time and value), and still refuses a repeated time with another value, which
mends the second case (tests/test_ringnoise.py). The model bench was not run again at that crossing since. The
first case, the kick deck with no operating point at one bias point, is not traced or mended, and a retry at a
bias moved by a fraction of a millivolt is the likely fix.

## Doubled wire loads

**fdiv was a runt pulse at ss with doubled wires.** The divider's output was one inverter on mod0 (Np11 and
Nn11, two fins each), sized for the detector's input and 10 um of wire, but the top level puts 30 um (6 fF) on
fdiv, and the pulse is only one ck_div period wide. At ss and 125 C with doubled wires, fdiv in the model bench's
delay deck rose from 10% to 50% in 76 ps (38 ps with normal wires) and turned back at 0.593 V, 89% of the 0.665 V
supply, before its 90% crossing. The pulse still crossed mid-rail, but the edge fit needs the 90% crossing, so the
model bench stopped there and the bandwidth and phase-margin rows had no figure at ss with doubled wires. The
divider bench did not see it, because it loaded fdiv with only 10 um and timed the 50% crossing alone.

We now drive fdiv through three inverters of 2, 4 and 10 fins. The first one loads mod0 exactly as the old output
inverter did, which matters because mod0 also feeds x0's own prescaler, so the 2/3 chain and its count are
untouched. The 10-fin stage is sized for 12 fF of doubled wire plus the detector's input. The model takes the longer
delay from ck_div to fdiv from its delay deck like any other delay. The divider bench now loads fdiv with the top
level's 30 um and prints the 10-90% rise time and the peak of the pulse (`fdiv_rise_ps`, `fdiv_peak_pct`), so a runt
shows up there first.

| Run | fdiv 10-90% | fdiv peak | ck_div to fdiv |
|---|---|---|---|
| divider bench, tt, normal wires | 15.6 ps | 101.8% | 49.4 ps |
| divider bench, ss, normal wires | 23.3 ps | 101.5% | 66.9 ps |
| divider bench, ff, normal wires | 11.0 ps | 101.8% | 37.8 ps |
| model bench delay deck, ss, doubled wires | 44.1 ps | 100.2% | 98.9 ps |

The divider bench runs at 4.4 GHz with the count checked at N = 8 and 12 to 16, and every ratio came out exact at
each corner. At tt the delay was 43.8 ps with the single inverter and 10 um of wire. The peak is above 100% because
the output stage's input, rising at the end of the pulse, couples through its gate-drain capacitance. In the ss
delay deck with doubled wires (`signoff sim signoff/noscal7.toml model --corner ss --at wire_scale=2`), fdiv rises
from 10% to 50% in 16.0 ps and from 50% to 90% in 28.1 ps, and it reaches 98% of the supply about 70 ps after its
10% point and stays there for 150 ps before it falls. It settles at 0.662 V, the supply less the drop across the
deck's 1 Ohm supply resistor. The edge fit makes it a tanh of 21.9 ps from 10% to 90% through an RC of 16.9 ps. The
three rows that had no figure are now met at every corner with doubled wires. The model bench also still meets its
rows at tt with normal wires, within 0.5% of the figures it gave with the single inverter.

| Model bench run | N = 12 | N = 16 | Phase margin, code 24 |
|---|---|---|---|
| `model --corner tt`, normal wires | 9.501 MHz | 7.987 MHz | 58.80 deg |
| `model --corner tt`, doubled wires | 8.151 MHz | 9.310 MHz | 58.67 deg |
| `model --corner ff --at wire_scale=1` | 8.054 MHz | 9.993 MHz | 53.00 deg |
| `model --corner ss --at wire_scale=2` | 8.745 MHz | 9.119 MHz | 60.48 deg |
| `model --corner ff --at wire_scale=2` | 8.055 MHz | 9.985 MHz | 52.96 deg |

Note that the settling run of the loop bench fits its divider edge to the same delay deck, and the Loop bench
document (introduction) records that a faster edge moved its static phase error by about 12 ps. The loop bench
has not been run since this change, so its figures in that document come from the single inverter.

**The detector deck lost its late cycle at tt with doubled wires.** The deck moves the divider edge 50 ps after and
then 50 ps before the edge of the reference source, and the check wants it late and then early against the
reference buffer's output. The buffer's delay is 31 ps at tt, 45 ps at ss and 23 ps at ff with normal wires, but
54 ps at tt with doubled wires, so the late edge arrived 4 ps early and the model bench stopped. When the first run
does not straddle the buffer's edge, the deck now runs once more with every divider edge moved by the measured
delay (`detector_lagged` in the run folder). With normal wires the first run straddles it at every corner, so
those decks and figures are unchanged. The buffer's delay is a fixed offset in the reference path, and the model
takes it as `refbuf_delay`.

**The delay deck found no operating point at ss after the fdiv buffer went in.** In the CI run of 9a27f5c the
model and loop benches stopped at ss in the characterisation's delay deck (`Transient op failed, timestep too
small`, singular-matrix warnings on ring nodes first), while tt, ff and the doubled-wire run at ss on the
divider's own branch had passed. The same deck with the earlier single inverter on mod0 converged, so the three
inverters from mod0 to fdiv, all near their trip points at the first guess, are what gmin and source stepping
could not get through. The deck was then given a `.nodeset` of mod0 low, drive1 high and drive2 low. The real
cause was the divider's undefined hold nodes (see Mismatch), and with the divider's reset devices the `.nodeset` is
gone. The delay deck now converges at ss and at ss with doubled wires without it (`signoff sim signoff/noscal7.toml
model --corner ss`, schematic).

## Divider in fractional mode

**The program register costs CPU wherever the divider runs.** The register and the parking of x3 took the divider
from 180 to 298 transistors. The integer divider bench went from 219 to 328 CPU seconds at tt and the buffer bench
from 84 to 116, and the delay from `ck_div` to `fdiv` rose by 1.6 to 3.1 ps and the power by about 10% (divider
bench at 89c4cb4 and 70bb569, every corner). Dynamic latches would save about half the added devices, but every
hold node would then need a reset device.

**The first fractional bench was too slow for CI.** It ran 129 cycles a clock at 2 ps steps, was still running
after 17 minutes at tt and would have cost more than 25 CPU minutes a corner, because each Newton iteration of the
298-transistor divider costs about 1.2 ms. The bench now times ten cycles a clock, measured by a post script: the
steps from 15 to 16 after three, one and two short cycles, a random short modulus, and 20 followed by 9. It costs
about 120 CPU seconds a corner.

**Time step too small at ff.** With a 4 or 5 ps maximum step the fractional bench stopped at ff where x3's clock
first falls, with `trtol` at 1 or 7 alike, and Gear at 10 ps failed too. At tt it stopped from 7 ps. The bench
uses 3 ps, which ran clean at tt, ss and ff.

**The fractional bench leaves the controller's fdiv load out.** The window counts from `fdiv` at the controller's
port, and the register loads from inside the chain, so a heavier `fdiv` eats the setup margin. The bench carries the
detector's input on 30 um of wire, as the integer top does, but not the controller's `fdiv` flop, which the analog top
does not bring out yet. With that flop and an estimated 60 um of wire added on a copy of c056a51, the bench at ss read
0 wrong cycles and 90.0 ps of setup margin after a change at 400 ps, against 111 ps without. The load goes into the
bench with the top's `fdiv` port, and stays on the open list until then.

**Two ngspice habits of the state-machine deck.** `compose ... values 16 -1` is read as 16 - 1, so the pattern lost
its last entry and the sequence ended a cycle short, and the pattern now holds no negative code. In a control-language
file name `$tag.states` comes out empty because ngspice takes `tag.states` as the variable's name, so it is written
`sequence_{$tag}.states`. XSPICE also sets `trtol` to 1 for the whole circuit as soon as a deck holds a code model,
and `set xtrtol=7` keeps the transistors on the setting of the transistor-only benches.

## Fractional mode in the model

The model bench calibrates the loop model with the controller RTL at N = 14 + 1/3 and 14 + 2^-10 at every corner,
with each cycle's modulus from the Python MASH and the measured UP and DN currents, skew and reset pulse, and no
bleed. At b79b705 every row was met at tt, ss and ff: bandwidth 4.71 to 5.36 MHz, phase margin 58.4 to 62.1 deg,
jitter 2.92 to 3.84 ps, spur at most -53.7 dBc and relock 3.21 to 3.34 us. The jitter is an estimate from simulated
sensitivities and device noise, with flicker from BSIM-CMG's defaults. R1 with both segments is the largest random
source, at 1.4 to 2.0 ps against 0.7 to 1.0 ps in integer mode, and at ff the modulator's part is the larger (3.0
and 3.4 ps), so the 3 ps stretch row is met at ss only. The model's figure for the modulator stays 11 to 21% above a
linear estimate with a white quantiser error. The fractional runs cost 66 to 79 CPU seconds a corner and are left
out of the doubled-wire variant, which no fractional row reads.

**Filter noise in fractional mode.** The first estimate scaled R1's integer-mode noise by formula. It now reruns the
filter's noise deck with `frac_mode` high, so the second segment and the open switch are in it.

**Lowest bin of a record.** A record of 100001 edges put the 10 kHz bin at 9999.9 Hz, so the integral started at the
next bin, 12.5 kHz. Bins within half a bin of the band edges are now taken.

**Pump duty at a large static phase.** With the lock point several hundred ps from zero phase, the record's first
reference edge had lost its divider edge, and the pairing raised an error. Only edges inside the record's divider
span are paired, and an edge lost inside the record still fails.

**No bleed at tt.** Side runs of the model in Python at tt and F = 64, not a bench, with a bleed of 5% and 10% of
Icp either way moved the mean phase error by about 200 and 400 ps, while the modulator's jitter stayed at 2.41 to
2.60 ps (2.57 ps without) and the spur at or below -65.8 dBc. An ideal pump, with DN equal to UP and no skew, gave
2.576 ps. The model shows no nonlinearity penalty that a bleed would remove at tt, and the bleed stays on the open
list for the other corners.

**Integer relock with the fractional controller.** With `n_div` from the modulator's output flip-flop, the integer
relock at tt went from 3.332 to 3.200 us on the same parameters, because the release comes at another divider phase.

## Planted faults

Four patches in `tests/faults` each plant a slip that a designer could make, and each turns a passing row into a
failing one. Two are in `spice/pump.sp`, one in the controller RTL and one in the flow's SDC. Each is a `[[fault]]`
of `signoff/noscal7.toml`, which `signoff run` applies with `patch -p1` to a copy of the project and runs there on
the row it names, at every corner of that row.

| Patch | What it plants | Caught by | Clean | With the fault |
|---|---|---|---|---|
| `pump_up_switch_fins.patch` | Nup and Nupx with the 12 fins of the DN pair in place of 24 | spec:pump_match | 4.35% at ss | 16.15% at ss |
| `pump_weight32_half.patch` | Nsink5, Nen5 and Nsrc5 with the 16 fins of the bit-4 row in place of 32 | spec:pump_carry_dnl | 0.126 LSB at ss | 21.1 LSB at tt |
| `even_count.patch` | the fall counter clocked by `fcnt` instead of `~fcnt` | spec:logic_failures | 0 failures | 3 failures |
| `crossing_bound_ns.patch` | the bound into `fcnt` written as 2.857 in the ps SDC | spec:setup_slack_slow | 1.527 ns | -0.161 ns |

**UP steering switches with half their fins.** The larger drop across the switches takes the UP sources out of
headroom near the top of the control range. At ss and 0.45 V, code 63 gives 88.5 uA UP against 104.0 uA DN. The
mismatch reads 2.49%, 16.15% and 0.79% at tt, ss and ff, against 0.93%, 4.35% and 0.93% clean, so the row misses at
ss only. The runs were `signoff sim signoff/noscal7.toml pump --corner tt,ss,ff`, clean at 2b7484a and with the
patch at 0c74da4 (35 and 27 CPU seconds), and `signoff run signoff/noscal7.toml --only =spec --items=pump_match` with the patch
gave the same figures.

**Weight-32 branch with 16 fins.** UP and DN lose the same 16 LSB at bit 5, so `pump_match` stays met (0.72% to
2.93%), and the gain estimate at test code 24 uses bits 4 and 3 only. The calibration at tt and ff ends on codes 31
and 30 and on 31 and 29 for N = 12 and 16, which leave bit 5 clear, and the bandwidths read 10.36 and 10.39 MHz at
tt and 10.58 and 10.17 MHz at ff, inside the row. At ss the codes are 38 and 37 (37 and 37 clean, with D of 43 against 44 at N = 12),
which deliver only 22 and 21 LSB, and the bandwidths fall to 5.96 and 5.79 MHz against 10.04 and 10.22 MHz clean,
21% and 23% under the 7.5 MHz limit. The ss figures come from `signoff sim signoff/noscal7.toml model --corner ss
--at wire_scale=1.0` at 0c74da4 with and without the patch (240 and 225 CPU seconds printed by the bench), and the
tt and ff figures from `signoff run signoff/noscal7.toml --only =spec --items=bandwidth_n16` with the patch, which
failed at ss alone (model bench 228, 209 and 267 CPU seconds at tt, ss and ff). Both `bandwidth_n12` and
`bandwidth_n16` miss at ss, N = 16 by more. The pump bench with the patch (`signoff sim signoff/noscal7.toml pump
--corner tt,ss,ff`) gave the `pump_match` figures above.

The fault first aimed at `bandwidth_n16`, which reran the model bench at three corners and cost 15.9 CPU minutes of
the quiet CI run of c977a9d. It now aims at `pump_carry_dnl`, the DNL of the step from code 31 to 32 against the
full-scale LSB, which the pump bench reads from its DC sweeps at codes 31 and 32 and which the gain calibration relies
on because it scales the test code's current by the code. Clean, the row reads 0.0023, 0.126 and 0.0020 LSB at tt,
ss and ff. With the patch the weight-32 branch gives 16 LSB, full scale drops to 47 LSB and the step from 31 to 32
reads 21.1 LSB at tt, against a limit of 0.5 (`signoff sim signoff/noscal7.toml pump --corner tt` on a patched copy,
14 CPU seconds). The bandwidth misses above still describe what the patch does to the loop.

**Fall counter on the rising edge.** Both edge counters then count the rising edges, so every count is twice the
rising-edge count, always even, and up to two counts off f T/8. The logic bench's phase sweep finds no odd D in 16
runs and a spread of 4 at N = 16, `count_accuracy` finds no odd count and a worst error of 1.77 counts, and
`code_55` reads code 54. The bench reads 3 failures of 25 with the patch and 0 without (`signoff sim
signoff/noscal7.toml logic` on copies of d0d491c).

**A crossing bound in ns.** The SDC is in ps, so 2.857 asks for 2.857 ps on the paths into the `fcnt`
synchronisers, where 2857 ps was meant. The flow still finishes, repair_timing giving up after 12 s after the tree
and 17 s after global routing, and the setup slack reads -0.161 ns at the slow library and -0.078 ns at the fast
one. Hold, derate and routing rows stay met (flow bench on a patched copy of baa9c59, 677 CPU seconds, against
1.527 and 1.745 ns clean).

