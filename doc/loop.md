# Loop bench

The loop bench (`noscal7/loop.py`, bench `loop`) closes the loop at one corner with every analog block as
transistors. The band and pump code come from the controller RTL calibrating the loop model at the same corner,
and the bench then plays the controller's part with fixed controller outputs, in the order the controller uses.
It reads the wire scale from `SIGNOFF_WIRE_SCALE` and from the `.param wire_scale` line of the corner's header,
and fails if either is missing or garbled or if they differ. The band search and gain estimate on transistors run
in a bench of their own (see Calibration on transistors below).

1. Characterisation for the lock (`LockCharacterisation` in `noscal7/characterise.py`). The hold path, vcm from
   a cold start and its slew, the pump tables and the leak are measured as the model bench measures them
   (`doc/characterise.md`), and every band at vcm in one run (`bands_vcm`). Of the two bands whose mid-rail
   frequencies lie either side of 4.0 GHz, where the band search ends, the nearer one gets its tuning curve, and
   the LDO step, the delays and the detector are measured in that band. Every other band takes the nearest measured
   curve scaled to its own mid-rail frequency, which the band search reads only at vcm.
2. The model's calibration. The controller RTL runs in Icarus around the model from power-up, at N = 16 in mode
   `cal`, as the model bench runs it for its bandwidth rows (`controller.run_calibration`). If it ends in a band
   other than the one measured in full, that band's curve, LDO step, delays and detector are measured and the
   calibration runs again, so the lock band never takes a scaled curve. The bench prints `model_cal_band`,
   `model_cal_d` and `model_cal_code`, and fails with a message if the controller flags `cal_fail`, if the model
   does not lock, or if the code lies outside the DAC.
3. Preset. vctrl for 4.0 GHz is read off the model's curve of the lock band. An alignment run (35 ns of the whole
   transistor top, pump idle, C1 and C2 at the preset, the vcm buffer taken from sample to hold as described under
   Release below) then reads the free-running frequency over its last 10 ns, and the preset is moved along the
   curve's local slope by the error. This repeats until the free-running frequency is within 0.3 MHz of 4.0 GHz,
   for at most four alignment runs, and the bench fails if it is not reached.
4. Settling run. The whole transistor top took 38 to 51 CPU minutes a corner for a settled 460 ns run, over the
   30 minutes at which the specification's two-run scheme takes over, so the bench uses that scheme at every
   corner. The settling run keeps the reference buffer, detector, pump, loop filter and bias block as transistors
   and replaces the LDO, ring, buffer and divider by a fitted block (`noscal7/fitted.py`): the LDO's fitted poles
   and its vcm input, the lock band's measured f(vctrl), an ideal divide by N, and the divider's own output edge.
   The release is the same as in the transistor run below, and the run lasts 460 ns after it.
5. Ten cycles on transistors. The last alignment deck is continued through the same release for ten reference
   cycles of the whole transistor top. The bench checks that every reference cycle holds 16 VCO cycles and that
   the correction has the right sign, and it fails otherwise. The sign is judged against the settling run's static
   error, the mean of its last 16 cycles: vctrl must rise while the divider lags by more than that, and the distance
   from it must shrink. The bench also prints how far the settling run's first ten errors lie from these.
6. Model comparison. The model starts from the settling run's release state: band, code, the same filter
   voltages, and the first reference and divider edges at the same instants. `agreement_pct` is the largest
   difference of the two phase-error histories, edge by edge, in percent of the step from the settling run's
   static error, and `model_history.json` in the run folder keeps the model's history for the plot.

The fitted block is the model's own oscillator written in SPICE, so the settling run and the model share the
tuning curve and the LDO poles, and differ in the detector, the pump, the filter and the bias, which are
transistors in the run. The block integrates the excess phase x = integral of (F(v) - N f_ref), in ring cycles,
on a capacitor, so the node keeps its resolution over the whole run, and fdiv rises where f_ref (t - t0) + x / N
crosses an integer. Its edge is a tanh through one RC, fitted to the 10-50% and 50-90% times of the transistor
divider's fdiv edge into the detector input (at tt a tanh of 34.7 ps from 10% to 90% through 26.9 ps). An edge of 15 ps instead shifted the static
phase error by about 12 ps and slowed the first cycles, because the detector's flip-flops switch on the slow
divider edge before its 50% point.

The code scales as N / Kvco, which holds Icp R1 Kvco / N and with it the bandwidth. The design point (N = 14,
8 GHz/V, code 27 at 1.65 uA, D = 60.8) first set K = 27 x 60.8 / (24 x 14) = 4.886, but the model's calibrated
bandwidth then sat near 8.8 MHz over the corners and crossings, so K was raised to 5.625 (k_target = 90 with four
fractional bits), which centres it on 10 MHz (design notes, Controller around the model). The bench uses the same
value. At the design point it gives code 31 at N = 14 and 35 at N = 16.

Every deck drives `ck_en` low at the operating point and releases it 0.5 ns into the run, as the controller does
when it leaves reset, so the divider starts from precharge. The supply comes through 1 Ohm with 200 pF of on-chip
decoupling. In the settling run the ring's frequency follows vctrl and the regulator's filtered vcm alone, so its spur shows the pump's ripple on vctrl but not the divider's coupling through the supply, which only the ten transistor cycles carry. The reference enters through 1 kOhm with 100 ps
edges, and every controller output through 1 kOhm.

## Release

The release follows the controller. The override drops, the pump takes its code and the vcm buffer returns from
hold to track 0.5 ns before the first reference edge at the detector, which leads the first regular divider edge
by 50 ps. The reference source is placed earlier by the reference buffer's delay, which the characterisation's
detector deck measures at the same corner and wire scale with the same 1 kOhm source and 100 ps edges
(`model_refbuf_delay`, 31.4 ps at tt and 77.5 ps at ss with doubled wires). The bench prints the delay it placed
the reference with and the one the settling run shows from the source's 50% point to the detector's input. The
earlier bench allowed a fixed 25 ps, so at ss with doubled wires its 50 ps step began at -3.5 ps, below the loop's
own static error of +15 ps.

The controller leaves the gain calibration with the vcm buffer in hold, so that vcm sits on `ref`, and returns it to
track when `hold` opens, when vcm steps by the buffer's offset. A charge held on the auto-zero capacitor has no
operating point, so every lock deck starts in the sample state (`azs` high), raises `azh` with `ck_en` at 0.5 ns and
drops `azs` one reference cycle later, as the controller overlaps them. vcm then settles on `ref` within 0.1 mV in 16 ns
at ss with doubled wires, and the earliest release comes 20 ns after `azs` falls. `azh` falls at the release. The bench
keeps `hold` low throughout so that C1 keeps its preset, which leaves the regulator's own bypass of its 2 us vcm filter
open. In the product `hold` closes that bypass through the calibration, so the filter holds `ref` at the release. The
whole-top decks stand in for it with a transconductance of 0.1 S that drives the filter node to vcm while `azh` is high
and draws nothing from vcm, because the product charges the filter over microseconds, and 120 pF hung on vcm through 10
Ohm made vcm overshoot by 0.45 mV and take 75 ns to settle at ss with doubled wires. The fitted block has the same
stand-in on its own copy of the filter, whose Rvcm and Cvcm come from the corner's netlist. A move of the filtered vcm
after the release shifts the fitted curve as a move of vctrl would, scaled by the regulator's gain from vcm over its
gain from vctrl. A dc deck of the regulator on the bias block with 190 Ohm for the ring (`regulator_gain`, 0.2 CPU
seconds) measures both gains at the lock point.

The curve of the lock band was measured with vcm in track, so the fitted block adds only the filtered vcm's move
from the release on. Before the release the fitted ring ignores vcm, and the settling run's preset gives the
frequency that the transistor alignment read in hold.

A stress run plants an offset on the buffer's input device, `delvtrand` on `xbias.nin_fb` in every lock deck,
sized so that vcm in track moves by the given number of millivolts. It is a bench option outside CI:

```
VCM_OFFSET_MV=50 signoff sim signoff/noscal7.toml loop --corner tt --at wire_scale=1.0 -j 1 --out build/loop_vcm50
```

`make loop CORNER=tt VCM_OFFSET_MV=50` passes the variable on as well, but then writes the plot
`doc/lock_transient_tt.png` from the stressed run.

The run with 50 mV at tt (a8e1749, 735 CPU seconds) stepped vcm by +48.4 mV at the release. It settled at 240.5 ns
with a lock error of 0.598 ps and a spur of -54.0 dBc, and the ten transistor cycles counted 16 and corrected the
right way, so the lock holds. The loop follows the regulator's filter as it drifts, which moves the static error
from +8.5 to -13.7 ps. The model does not carry the step, and `agreement_pct` read 34.99%, which fails the
agreement row, so CI runs the bench without a planted offset.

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
| `wire_scale` | wire scale of the run, from the environment and the header |
| `band_vcm_NN_ghz` | band NN at vcm, from the characterisation's band sweep |
| `model_pair_fast_band`, `model_pair_slow_band` | the two bands either side of 4.0 GHz at vcm |
| `model_cal_band`, `model_cal_d`, `model_cal_code`, `model_cal_fail`, `model_cal_lock_us` | the model's calibration by the controller RTL at N = 16, which sets the lock runs |
| `model_preset_vctrl_v`, `model_kvco_ghz_per_v` | vctrl for 4.0 GHz on the model's curve of the lock band, and its slope there |
| `regulator_gain_vcm`, `regulator_gain_vctrl`, `regulator_vcm_to_vctrl` | the regulator's dc gains to vreg from vcm and from vctrl at the lock point, and their ratio, which the fitted block takes |
| `regulator_vcm_filter_ns` | Rvcm times Cvcm of the corner's netlist |
| `planted_vcm_offset_mv` | offset planted on the vcm buffer in a stress run, printed only there |
| `alignN_error_mhz` | free-running frequency minus 4.0 GHz in alignment run N |
| `placed_reference_delay_ps` | reference buffer delay that the reference source is placed by |
| `release_band`, `release_code`, `release_n` | controls at the release |
| `release_vctrl_v`, `release_c1_v` | both filter nodes at the release |
| `release_frequency_error_mhz` | free-running error of the last alignment |
| `release_phase_error_ps` | error at the first reference edge |
| `release_time_ns` | release time from the start of the deck |
| `settling_preset_vctrl_v`, `settling_preset_offset_mv` | preset of the settling run on the fitted curve, and its offset from the transistor preset |
| `settling_phase_lead_ps` | settling run: the fitted ring's start ahead of the lowered preset's phase at the release |
| `reference_delay_ps` | settling run: first reference edge at the detector after the source's 50% point |
| `vcm_hold_error_mv`, `vcm_hold_drift_mv`, `vcm_track_step_mv` | settling run: vcm less `ref` at the release, its move over the 10 ns before, and its step from the release to the mean of the last 10 ns |
| `regulator_vcm_shift_mv` | settling run: the fitted block's vctrl equivalent of the filtered vcm's move at the end |
| `phase_error_NNN_ps` | settling run: error at every reference edge after the release |
| `settle_ns`, `settled` | settling run: settling as defined above |
| `window_mean_a_ps`, `window_mean_b_ps` | settling run: means of the last two 16-cycle windows, earlier first |
| `lock_error_ps`, `lock_mean_ps` | settling run: peak-to-peak and mean over the last 16 cycles; the mean is the static error |
| `settling_step_ps` | settling run: first error less the static error |
| `f_settled_ghz`, `spur_dbc` | settling run, over the settled part, from the fitted ring's edges |
| `transistor_phase_error_NNN_ps` | transistor run: error at each of the ten reference edges |
| `transistor_vcm_hold_error_mv`, `_hold_drift_mv`, `_track_step_mv` | transistor run: vcm at the release, as in the settling run |
| `vco_cycles_per_fdiv_min`, `_max`, `transistor_count_right` | transistor run: ck_div edges in each divider cycle, and whether all are 16 |
| `transistor_step_ps`, `transistor_end_step_ps` | transistor run: first and tenth error less the settling run's static error |
| `transistor_vctrl_move_mv`, `transistor_correction_right` | transistor run: vctrl change over the ten cycles, and whether the correction has the right sign |
| `power_mw`, `transistor_f_ghz` | transistor run: supply power over the ten cycles, output frequency over the last 32 edges |
| `ten_cycle_difference_ps`, `_pct` | largest difference of the settling run's first ten errors from the transistor run's, in ps and in percent of `transistor_step_ps` |
| `agreement_pct` | model against the settling run, as above |
| `NAME_cpu_s`, `loop_bench_cpu_s` | CPU time of each deck and of the whole bench |

So `lock_error_ps` and `spur_dbc`, which the lock and spur rows hold, come from the settling run, and `power_mw`
from the ten transistor cycles. The release state and the settling run's phase-error history are also written to
`release_state.json` in the run folder, so the loop model can start from the same band, code, filter voltages,
frequency error and phase error.

## Calibration on transistors

The calibration bench (bench `loop_calibration`, `python3 -m noscal7.loop --calibration`) shows the controller's
technique on the whole transistor top beside the model's calibration. It shares steps 1 and 2 with the loop bench
and then stops, so it makes no lock run. No row reads its figures, so `signoff run` leaves it out, as it does
`ringcheck`, and CI pays only for the model's calibration. `make loop-calibration` runs it at tt with normal wires,
where the loop bench used to run it.

With `hold` high and the pump idle (override on, code 0), C1 sits at vcm and the whole transistor top runs at
mid-rail. Each band bit is tried MSB first and kept while the ring stays above N x 250 MHz, and the nearer of the
two bands around the target is taken. Then the override forces the pump continuously, first as UP and then as DN,
at test code 24, so R1 carries the test current into the held C1 node and vctrl moves about 60 mV each way. Each
frequency is turned into the count that the counter reads over 128 reference cycles on both edges of f/16, and
the code is round(24 K N / D), with D the difference of the two counts. The bench prints a note where the band or
code differs from the model's. It fails where the model's calibration fails, where D is not positive, and where
the code lies outside the DAC.

| Figure | Meaning |
|---|---|
| `wire_scale`, `band_vcm_NN_ghz`, `model_pair_*`, `model_cal_*` | as in the loop bench |
| `transistor_cal_band`, `transistor_cal_d`, `transistor_cal_code` | band search and two-point estimate on the whole transistor top |
| `band_trial_NN_ghz` | band trials of the search at vcm |
| `gain_f_plus_ghz`, `gain_f_minus_ghz`, `gain_vctrl_plus_v`, `gain_vctrl_minus_v` | the two held points |
| `gain_count_plus`, `gain_count_minus` | the counter's counts at the two points |
| `kvco_held_ghz_per_v`, `vctrl_line_v` | slope of the line through the two points, and its vctrl for 4.0 GHz |
| `NAME_cpu_s`, `loop_bench_cpu_s` | CPU time of each deck and of the whole bench |

`signoff sim signoff/noscal7.toml loop_calibration --corner tt -j 1` at commit 04eb944 (schematic, normal wires)
found band 10, D = 71 and code 30 on transistors, beside the model's band 10, D = 73 and code 30, with the same band
trials, held points and counts as the loop bench of f51d2df in CI. It took 358 CPU seconds, of which the five band
trials and two held runs took 275 s and the characterisation 81 s.

## Results

Schematic runs of `signoff sim signoff/noscal7.toml loop --corner C --at wire_scale=W -j 1` at commit a8e1749, with
the two-run scheme, the auto-zero sequence at the release and 460 ns of settling run after it. The band and code
come from the model's calibration, and the lock, spur and agreement figures from the settling run, whose ring and
divider are the fitted block. The steps are taken from the settling run's static error. CPU times come from a
machine shared with other work. The same bench at c8b6e80, before these changes, took 703 s at tt while the tt
column below took 758 s under the same load.

| Figure | tt | tt, doubled wires | ss | ss, doubled wires |
|---|---|---|---|---|
| model's calibration: band, D, code | 10, 73, 30 | 10, 73, 30 | 7, 58, 37 | 7, 59, 37 |
| regulator's gain from vcm over its gain from vctrl | 0.1935 | 0.2004 | 0.2508 | 0.2564 |
| alignment errors (MHz) | 0.014 | -0.227 | 7.270, 0.098 | 7.166, 0.081 |
| reference buffer delay, placed and seen (ps) | 31.37, 31.96 | 53.52, 54.04 | 44.74, 45.23 | 77.45, 77.89 |
| override lift of vctrl (mV) | -0.002 | -0.002 | 0.263 | 0.262 |
| vcm less ref at the release, its drift over 10 ns before (mV) | 0.028, -0.010 | 0.028, -0.010 | 0.054, -0.052 | 0.054, -0.052 |
| vcm step from hold to track, settling run (mV) | -1.644 | -1.645 | -2.739 | -2.740 |
| first error, settling run (ps) | 49.76 | 49.72 | 49.79 | 49.76 |
| settle_ns | 308.5 | 296.5 | 192.5 | 196.5 |
| window means (ps) | 8.422, 8.484 | 13.411, 13.445 | 9.923, 9.915 | 15.082, 15.049 |
| step from the static error, settling run (ps) | 41.27 | 36.27 | 39.87 | 34.71 |
| lock_error_ps | 0.015 | 0.006 | 0.015 | 0.032 |
| spur_dbc | -81.48 | -79.97 | -80.46 | -78.25 |
| agreement_pct | 3.78 | 3.65 | 15.98 | 18.60 |
| ten transistor cycles: first and last error (ps) | 49.08, 10.82 | 49.17, 16.88 | 49.31, 23.98 | 49.15, 28.38 |
| ten transistor cycles: vctrl move (mV), count, correction | 0.215, 16, right | 0.222, 16, right | 0.204, 16, right | 0.205, 16, right |
| ten_cycle_difference_ps | 0.67 | 0.55 | 0.51 | 0.78 |
| power_mw, ten transistor cycles | 2.944 | 2.985 | 2.448 | 2.489 |
| CPU time of the bench (s) | 758 | 737 | 821 | 818 |

The ff corner stops in the characterisation. Its `delays` deck finds no operating point ("timestep too small" at
vdd) with the bias block's auto-zero in track, and the model bench at ff stops in the same deck. The same deck runs
with the bias block of 818c108 or with `azs` high, so the loop and model benches at ff have no figures since
c8b6e80. No ff column is given.

The spur is 6.0 dB higher at tt than before the release carried the auto-zero (-87.40 dBc at c8b6e80), and the
static error 0.84 ps larger, because the loop follows the regulator's vcm filter as it drifts after the vcm step
(design notes, Loop). The agreement at ss is read against the 39.9 ps step from the static error, where the
earlier 15.17% was read against an initial error of 31.9 ps from zero. The model does not carry the vcm step, which
adds about 1.3 ps of static error to the settling run at ss and 0.8 ps at tt.

Before the release carried the auto-zero, `signoff sim signoff/noscal7.toml loop --corner C -j 2` at commit 8e94da7
(`--at wire_scale=1.0` at ss and ff) gave these figures. The reference was placed with a fixed 25 ps for the
reference buffer, so the initial error moved with the corner and the wires.

| Figure | tt | tt, doubled wires | ss | ff |
|---|---|---|---|---|
| pair of bands around 4.0 GHz at vcm | 10, 11 | 10, 11 | 7, 8 | 13, 14 |
| model's calibration: band, D, code | 10, 73, 30 | 10, 73, 30 | 7, 59, 37 | 14, 74, 29 |
| transistor search and estimate: band, D, code | 10, 71, 30 | not run | not run | not run |
| alignment errors (MHz) | -2.680, -0.037 | -2.894, -0.037 | 2.381, 0.030 | -4.377, -0.070 |
| override lift of vctrl (mV) | -0.002 | -0.001 | 0.201 | -0.005 |
| initial error, settling run (ps) | 43.41 | 21.30 | 31.90 | 52.66 |
| settle_ns | 288.5 | 148.5 | 220.5 | 288.5 |
| window means (ps) | 7.586, 7.652 | 12.714, 12.729 | 8.648, 8.557 | 6.409, 6.365 |
| lock_error_ps | 0.034 | 0.007 | 0.061 | 0.008 |
| spur_dbc | -87.40 | -83.97 | -84.10 | -87.05 |
| agreement_pct | 2.83 | 3.48 | 15.17 | 7.74 |
| ten transistor cycles: count, correction | 16, right | 16, right | 16, right | 16, right |
| ten_cycle_difference_ps | 0.52 | 0.69 | 2.45 | 0.60 |
| power_mw, ten transistor cycles | 2.943 | 2.983 | 2.447 | 3.956 |
| characterisation for the lock, CPU (s) | 115 | 116 | 119 | 159 |
| CPU time of the bench (s) | 813 | 540 | 468 | 632 (3 ps steps) |

The CI run of e3df42f, in which the transistor band search and estimate set the lock runs at every corner, read
0.034, 0.074 and 0.008 ps, -87.4, -83.6 and -87.0 dBc and 2.8, 14.8 and 7.7% at tt, ss and ff, 2.94 mW at tt, and
0.009 ps at tt with doubled wires. At tt the model and the transistors pick the same band and code, so the lock
runs start from the same preset within 2 uV, and every figure repeats except the spur, which moves by 0.05 dB
from the old bench's run on the same machine. The model counts D = 73 and the
transistor top D = 71, which round to the same code. The whole top runs 2.4 to 4.4 MHz off the model's curve at
the same vctrl, which the second alignment run takes out.

The static phase error, the mean of the last window, is +8.5 ps at tt and +9.9 ps at ss with normal wires and
+13.4 and +15.0 ps with doubled wires (+6.4 to +8.6 and +12.7 ps at 8e94da7). It was negative before the regulator's
repair (see the design notes). Before the two-run scheme,
the whole transistor top settled at 368.5 ns at tt (0.253 ps, -82.0 dBc) and at 248.5 ns at ss (0.147 ps, -83.2 dBc), with
static errors of -5.6 and -7.7 ps, and its bench took 3044 s at tt.

With the earlier regulator (gain 1.25 from vctrl), the whole transistor top gave these runs 360 ns after the
release, which the design notes refer to.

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

Note that in every settled run the tail still moves by 0.016 to 0.020 ps a cycle at the end, which is inside the
1 ps rule and puts about 0.26 ps of slope into `lock_error_ps`. At ss the error approaches its offset from above
with little or no overshoot, because the release also steps the frequency there (see the design notes).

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
work together, not the settling. The last line is the first all-transistor run, made with a single preset correction
and a 210 ns run, before the settling rule above.

## Loop model

The loop model (`noscal7/model.py`) steps the loop from one edge to the next, the way the detector sees it. The
events are the reference edges, the divider edges, the detector's reset and the switching of its two outputs.
Between two events every current is constant, so we solve the filter exactly. Vctrl, the C1 node and one lag for
each fitted LDO pole form one linear network, which is diagonalised once per hold state, and a segment is then a
sum of exponentials in each mode. No time step enters the filter.

The ring sees the LDO's output u, which follows vctrl through the LDO poles at unity DC gain. Its frequency is the
band's static curve f(u), measured from vctrl with the LDO in the path, so the DC point is right. The ring phase
is the integral of f(u), taken by the trapezoid rule on 25 ps sub-steps, and an edge time is solved inside its
sub-step rather than rounded to it. A divider edge follows every N ring cycles, and fcnt toggles every 8, each
after the buffer and divider delays. Reference edges reach the detector at k/f_ref plus the reference buffer's
delay, plus `reference_offset(t)` when one is set. Halving the sub-step to 1 ps moves no divider edge of a 50 ps
phase step by more than 0.001 ps.

The detector is a NAND-reset PFD. The earlier of the two edges turns its output on, both outputs stay on for
`reset_pulse` after the later edge, and an edge that arrives during the reset is lost. The UP output is shifted by
`up_dn_skew` against DN. The pump current comes from the UP and DN tables, interpolated in code and in vctrl. We
read it at the start of each segment, because vctrl moves by microvolts during a pulse.

### What it takes from the blocks

| Parameter | Meaning | Block |
|---|---|---|
| `bands` | f against vctrl for each band, LDO included | ring |
| `ldo_poles` | real poles of vreg over vctrl | ldo |
| `pump_up`, `pump_dn` | currents against code and vctrl | pump |
| `leak` | current into vctrl with the pump idle | pump, loopfilter |
| `reset_pulse`, `up_dn_skew` | both-on time, UP minus DN turn-on | pfd |
| `refbuf_delay`, `buffer_delay`, `divider_delay` | edge delays | refbuf, buffer, divider |
| `r1`, `c1`, `c2`, `r_hold` | filter and hold path | loopfilter, bias |
| `vcm`, `vcm_settling`, `vcm_current_limit` | vcm from a cold supply and the buffer's current limit | bias |

The parameters are saved and read with `Parameters.to_json` and `Parameters.from_json`. A missing or garbled file
raises `ValueError` with its path. `design_point()` gives synthetic parameters of the plan's design point for
benches without a corner. Keywords override any field, and `kvco_scale`, `frequency_scale` and `i_lsb` scale the
tuning slope, the band frequencies and the pump's unit current.

### Controls

The controls are plain attributes of `LoopModel`, read at the start of each call to `advance(t_stop)`.

| Attribute | Meaning | `LoopModel(...)` | `cold_start` |
|---|---|---|---|
| `band` | ring band | middle band | middle band |
| `code` | pump code | 0 | 0 |
| `n` | divider ratio, taken at the next divider edge | 16 | 16 |
| `hold` | C1 node to vcm through `r_hold` | off | on |
| `ovr_en`, `ovr_up` | pump forced UP (1) or DN (0), detector held clear | off | on, UP |
| `ck_en` | divider clock enable | on | off |

`advance` returns the reference and divider edges, the fcnt toggles (fcnt starts low, so even toggles rise) and
vctrl and C1 at each reference edge. `LoopModel.locked(parameters, band, code, n)` starts at the lock vctrl with
the next divider edge on the next reference edge. `cold_start` begins with both filter nodes at 0 V and vcm
following its measured settling. While vcm is more than `vcm_current_limit * r_hold` away from C1, the buffer
delivers its limit and C1 slews. While `ck_en` is low the divider and fcnt keep their state and give no edges.
When u leaves the measured range of a band's curve the frequency is clamped to the curve's end, and the model says
so once in `model.notes`.

### Loop gain and bandwidth

`open_loop_gain` and `phase_margin` linearise the same parameters at the lock point. Icp is the mean of the UP and
DN currents at the code and the lock vctrl, Kvco is the curve's local slope there, and the filter is taken with
hold open. The detector's sampling enters as half a reference period of delay, and the buffer and divider delays
as pure delay. The reference buffer lies outside the loop and is left out.

`closed_loop_response` modulates the reference phase by 5 ps in the edge model, started in lock, and fits the
divider edges at each modulation frequency over a whole number of periods. `bandwidth_3db` reads the first -3 dB
crossing above the peak. The edge model follows the linear loop without the half-period delay within 0.2 dB up to
25 MHz (0.4 dB at 40 MHz), so that delay is pessimistic. It raises the linear bandwidth by about 9% and takes about
4 degrees off the margin.

The figures below come from the model with the synthetic `design_point()` parameters, from
`closed_loop_response(p, band, 27, n)` on the default grid of 16 frequencies and from `phase_margin`. The band is
the one that locks nearest vcm.

| N | Band | Kvco (GHz/V) | Bandwidth, edge model (MHz) | Bandwidth, linear (MHz) | Peaking (dB) | PM at code 27 | PM at code 24 |
|---|---|---|---|---|---|---|---|
| 12 | 10 | 6.67 | 8.68 | 9.44 | 1.7 | 58.5° | 58.2° |
| 14 | 6 | 8.09 | 9.03 | 9.86 | 1.7 | 58.5° | 58.4° |
| 16 | 4 | 8.81 | 8.63 | 9.36 | 1.7 | 58.5° | 58.2° |

One bandwidth measurement takes about 4 s of CPU, and 2000 calls of `advance`, one per reference cycle in lock,
take about 2.2 s.
