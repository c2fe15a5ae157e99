# vctrl offset, attempt 3: auto-zeroed vcm buffer

Row `vctrl_offset_3sigma`, three sigma of the vctrl offset at mid-rail, at most 60 mV. Bench `vctrl_offset`, 30 fixed
seeds with 10 mV sigma of `delvtrand` on every transistor of the bias block, the hold switch and its driver, and
the regulator, and the linearised sigma from +10 mV on each transistor alone.

## Change

The vcm buffer's input pair and load mirror give 60% of the offset's variance (20.4 mV of the 26.4 mV sigma at tt).
We cancel the buffer's offset by storing it on a capacitor in a phase of its own, so that vcm equals the vdd/2
divider node `ref` during the band search and the gain calibration. The regulator's own pairs are left as they are.

The feedback gate of the buffer (`fbg`, formerly vcm itself) goes to vcm through a transmission gate, and a
capacitor Caz sits between `fbg` and a node `azb` that switches between `ref` and vcm. Two new control inputs set
three states:

| State | `azs` | `azh` | `fbg` | `azb` | vcm |
|---|---|---|---|---|---|
| track (reset, slewing C1, lock) | 0 | 0 | tied to vcm | vcm | ref plus the offset |
| sample (end of the wait) | 1 | 0 | tied to vcm | ref | ref plus the offset, Caz holds the offset |
| hold (band search and gain calibration) | 0 | 1 | floating on Caz | vcm | ref |

`azh` must rise before `azs` falls. With both high for a moment the loop is open, but `fbg` keeps its sampled
level and the amplifier stays balanced, while with both low Caz would be shorted. The sample draws Caz times the
offset from the divider, and vcm carries what is left of that kick into the hold. The controller would drive the
track state through reset and the first 60 cycles of the 160-cycle wait, sample for 100 cycles (400 ns), and hold
from the end of the wait until `hold` opens.

Third version, as simulated (`spice/bias.sp`):

```
-.subckt bias ibias_pump ibias_ldo vcm vdd vss
+.subckt bias ibias_pump ibias_ldo vcm vdd vss azs azh
-Cref_top vdd ref {1p*cap_scale}
-Cref_bot ref vss {1p*cap_scale}
+Cref_top vdd ref {5p*cap_scale}
+Cref_bot ref vss {5p*cap_scale}
-Nin_fb od vcm tail vss nmos_slvt l=100n nfin=8
+Nin_fb od fbg tail vss nmos_slvt l=100n nfin=8
+Nazh_p azhb azh vdd vdd pmos_lvt l=20n nfin=1
+Nazh_n azhb azh vss vss nmos_lvt l=20n nfin=1
+Nazs_p azsb azs vdd vdd pmos_lvt l=20n nfin=1
+Nazs_n azsb azs vss vss nmos_lvt l=20n nfin=1
+Nfb_n fbg azhb vcm vss nmos_lvt l=20n nfin=1
+Nfb_p fbg azh vcm vdd pmos_lvt l=20n nfin=1
+Nsamp_n azb azs ref vss nmos_lvt l=20n nfin=1
+Nsamp_p azb azsb ref vdd pmos_lvt l=20n nfin=1
+Ntrack_n azb azsb vcm vss nmos_lvt l=20n nfin=1
+Ntrack_p azb azs vcm vdd pmos_lvt l=20n nfin=1
+Caz fbg azb {2p*cap_scale}
+Cw_fbg fbg vss {0.15f*wire_scale}
+Cw_azb azb vss {0.15f*wire_scale}
+Cw_azhb azhb vss {0.15f*wire_scale}
+Cw_azsb azsb vss {0.15f*wire_scale}
```

A sampled charge has no DC operating point, so the offset deck of the trial ran a transient instead of `op`. It
starts from the operating point in the track state, samples from 50 to 454 ns, raises `azh` at 450 ns (each control
through 1 kOhm with 50 ps edges), and reads vreg, vcm and vctrl as averages over 2.25 to 2.45 us. A ring oscillating
through 2.45 us would cost about a million time steps, so the ring was replaced by 180 Ohm, the load of the
bench's start-up deck. The gain and its reference point still come from the DC sweep with the ring. Sigma is taken
about the trial's own nominal sample, as in the bench, so the load's effect on the nominal vreg drops out. The
start-up deck and the gain sweep hold `azs` and `azh` low. The bias testbench got the same controls: track during
the slew from 0 V, sample from 0.55 to 0.954 us and hold from 0.95 us in the first copy, and in the supply-ramp copy
sample from 1.2 to 1.604 us and hold from 1.6 us, 72 ns before the first band trial.

## Figures

`signoff sim signoff/noscal7.toml vctrl_offset --corner C -j 1`, schematic, third version (Caz 2 pF, Cref 5 pF a
side).

| Corner | Three sigma, 30 seeds | Linearised three sigma | Sigma | Worst (seed) | vcm sigma | Residual | CPU |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 53.2 mV | 53.8 mV | 17.7 mV | -42.8 mV (3) | 2.09 mV | 2.1 mV | 244.7 s |
| ss, 125 C | 51.5 mV | 54.2 mV | 17.2 mV | -42.8 mV (3) | 2.36 mV | 1.1 mV | 231.9 s |
| ff, -40 C | 55.6 mV | 54.5 mV | 18.5 mV | -41.1 mV (3) | 1.67 mV | 3.5 mV | 233.4 s |

Without the buffer, the regulator sets the floor: its vctrl pair gives 15.1 mV of sigma, its load mirror 7.7 mV,
its vcm pair 3.2 mV and every other device together 3.9 mV at tt. The largest shares are `xldo.nfb_ctrl`
(-10.8 mV), `xldo.nin_ctrl` (+10.6 mV) and `xldo.nload_o` (-6.0 mV). The buffer's pair and mirror give 0.1 mV.

`signoff sim signoff/noscal7.toml bias --corner C -j 1`, schematic, same version, against the figures of the
committed circuit (design notes, Bias):

| Figure | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| `vcm_error_first_trial_mv` (row at most 5) | 0.035 | 1.26 | 0.058 | 1.03 | 0.013 | 1.69 |
| `ir1_ratio` (row 0.75 to 1.25) | 0.999 | 0.997 | 0.954 | 0.951 | 1.047 | 1.045 |
| `vcm_v` in hold (`ref` in parentheses) | 0.348 V | 0.3498 V (0.3492) | 0.329 V | 0.3314 V (0.3309) | 0.366 V | 0.3676 V (0.3668) |
| `vcm_settle_ns` | 34 | 33 | 60 | 58 | 19 | 18 |
| `vcm_rout_ohm` (20 in the plan) | 8.0 | 15.1 | 17.6 | 24.4 | 3.9 | 12.9 |

Each corner at its own temperature. At the other temperature of the same runs, `vcm_error_first_trial_mv` reads
1.22 and 1.39 mV at tt (-40 and 125 C), 0.92 mV at ss, -40 C and 1.95 mV at ff, 125 C, and `vcm_rout_ohm` 13.8 and
20.5 Ohm at tt, 19.5 Ohm at ss, -40 C and 19.3 Ohm at ff, 125 C.

CPU of the bias runs: 97.0 s at tt, 124.7 s at ss and 126.5 s at ff.

## Earlier versions

The first version had one control (`azh`) and two states: the buffer sampled whenever it was not holding, with Caz
of 1 pF always between vcm and `ref`, and Cref at 1 pF a side. It gave 53.9, 52.3 and 56.3 mV of three sigma at tt,
ss and ff (linearised 53.2, 53.2 and 54.2 mV, 176.6, 178.2 and 167.3 s of CPU). In the bias testbench it failed,
because every swing of vcm while C1 slewed reached `ref` through Caz: starting from C1 at 0 V, `ref` was 20 mV high
1.1 us later and vcm overshot to 0.41 V (tt, 100.9 s of CPU). The track state was added so that Caz loads `ref`
only while sampling.

The second version had the three states with Caz at 0.5 pF and Cref at 1 pF a side. It gave 53.5, 51.7 and 56.0 mV
of three sigma at tt, ss and ff (linearised 53.2, 53.4 and 54.1 mV, 219.1, 207.7 and 230.0 s of CPU), but missed
`vcm_cold_start` at tt with 5.42 mV against at most 5 (94.9 s of CPU). The cause is the simulator and not the
circuit: the configuration's `rshunt=1e9` puts 1 GOhm from every node to ground, including the floating `fbg`
and the model's internal nodes behind it, and that drew about 1 nA off Caz. vcm then drifted 2.1 mV/us in hold,
and the row compares the first trial with vcm at 4.1 us. The same nominal deck run by hand outside signoff with
`rshunt=1e12` held vcm within 0.02 mV of `ref` over 4 us. With Caz at 2 pF the drift is a quarter, and Cref at
5 pF a side keeps the sampling kick to a sixth of the offset.

## Outcome

The third version is built in, and the row is met at tt, ss and ff. The controller drives `azs` and `azh` (the
top level has both after `ck_en`), every other holder of a bias ties them low, and the offset bench runs the
trial's transient in place of `op`. The bench reads the offset earlier than the trial did, over the band search's
last trial (180 to 220 cycles into the hold, 0.72 to 0.88 us) instead of 2.25 to 2.45 us, because the sample kicks
the divider and the held vcm follows the divider back over 5 us. The transient tracks for 2 cycles from the
operating point, samples for 100 and then holds, with 50 ps edges through 1 kOhm as in the trial.

`signoff sim signoff/noscal7.toml vctrl_offset --corner C -j 1` at edc8152, schematic.

| Corner | Three sigma, 30 seeds | Linearised three sigma | Residual | vcm sigma | Release step, three sigma (linearised) | CPU |
|---|---|---|---|---|---|---|
| tt, 25 C | 53.2 mV | 54.1 mV | 2.1 mV | 2.56 mV | 40.3 mV (41.3) | 163.2 s |
| ss, 125 C | 51.0 mV | 53.9 mV | 1.0 mV | 2.71 mV | 38.9 mV (39.9) | 150.7 s |
| ff, -40 C | 55.6 mV | 54.8 mV | 3.5 mV | 2.28 mV | 42.0 mV (43.1) | 160.6 s |

The CPU is that of the whole bench with eight runs on the eight cores. Earlier runs with 100 ps edges on a lighter
load gave the same three sigma in 90 to 96 CPU s a corner. The release step is vcm in track less vcm
in hold, the step at the release when the buffer returns to track.

The open items of the trial are settled as follows.

- `vcm_rout_ohm` rose in the trial because the held vcm drifts by 0.45 to 1.0 mV/us under the configuration's
  `rshunt`, and the reading compares two levels 1 us apart. The bias testbench now takes out the drift of an
  unloaded copy over the same microsecond. In hold the figure is 6.9 to 12.0 Ohm at tt, 13.8 to 17.8 Ohm at ss and
  3.8 to 8.4 Ohm at ff over -40 to 125 C, within the plan's 20 Ohm, and 8.02 Ohm at tt, 25 C against 8.01 Ohm for
  the buffer without auto-zero (`signoff sim signoff/noscal7.toml bias --corner C -j 1` at edc8152 and 818c108).
  With `rshunt=1e12` in a copy of the configuration the drift at tt falls to 52 to 243 uV/us and the corrected
  figure moves by at most 0.02 Ohm. The same option also moves `ir1_ratio` by 0.2% and vcm by 0.4 mV, and the
  configuration keeps 1 GOhm.
- `vcm_cold_start` reads 0.93 to 1.97 mV over the three corners and temperatures, against at most 5, and 0.05 to
  0.23 mV at tt with `rshunt=1e12`, so most of it is the same drift.
- The release step is printed by the offset bench, and the loop and the model take it from there. The ring, buffer
  and regulator testbenches ran at tt with both controls low (design notes, Bias and loop filter).
- The sample kicks the divider by a sixth of the buffer's offset, and the pump's current comes from the same node,
  so I_LSB is off by about 0.7% sigma during the gain calibration. By estimate that leaves the calibrated bandwidth
  off by up to 2% at three sigma. It is not in the bandwidth budget and is not fixed here.
