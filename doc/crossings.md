# Crossings of the ranges

The sign-off corners pair slow transistors with heat and fast ones with cold, each at its own supply, and the
passives move with the transistors (ss with resistors and capacitors at 1.2, ff at 0.8). The specification's ranges
also allow the other pairings, so before the corners count as closed we run each block's shortest testbench once
at four crossings that no corner covers. These runs are outside CI.

| Crossing | Process | Temperature | Supply | res_scale, cap_scale |
|---|---|---|---|---|
| slow and cold | ss | -40 C | 0.665 V | 1.2 |
| fast and hot at low supply | ff | 125 C | 0.665 V | 0.8 |
| slow transistors, passives low | ss | 125 C | 0.665 V | 0.8 |
| fast transistors, passives high | ff | -40 C | 0.735 V | 1.2 |

The rows of the ring, buffer and bias testbenches already sweep the temperature at every corner, so for those three
the slow and cold crossing repeats a case that CI runs (ss at -40 C at its own 0.665 V), and the fast and hot
crossing differs from CI's ff at 125 C only in the supply. The typical corner at 25 C runs with them as a reference
column for the testbenches that have no rows. The model and ring testbenches are left out of that column, because
CI runs both at tt. Wire loads stay at 1x except where a row asks for 2x (see below).

## Running them

```
make -j2 crossings
```

Each run is one `signoff sim` call with `--corner` and `--at` overrides and its own `--out` folder under
`build/crossings/CROSSING/BENCH`. The overrides reach the deck, and we checked this in the headers that signoff
writes (`.temp`, `.param vdd` and the scale parameters) and in the `SIGNOFF_*` variables that the model bench reads.
A run that exists is kept, so the target picks up where an interrupted sweep stopped. The whole sweep took
3.8 CPU hours (13,795 s), a little over two hours on two cores. The longest runs were the ring testbench at ff and
125 C with its doubled-wire variant (1173 s) and the model bench (401 to 776 s a crossing). When the runs are done,
`python3 -m noscal7.crossings build/crossings doc/crossings.md` rewrites the part of this file below the marker
from the run folders.

The generator judges every row of the locked limits and of the project's configuration whose bench ran, where the
row applies at that crossing. A row applies when its corner list (if any) names the crossing's process corner and
every entry of its `at` table holds there. So the LDO noise rows, which are judged at 125 C, are read at the hot
crossings only, and `ldo_phase_margin_passive` only at ff with resistors at 1.2 and capacitors at 0.8. A run that
was interrupted, printed no figure, or that signoff could not start shows as failed, and a row whose figure is
missing or not a number fails too. Rows already open in `signoff/pending` are marked as such but still count as
misses.

Note that `signoff sim` adds the variants that the bench's own rows ask for. The ring and buffer testbenches also
run with doubled wire loads at -40 and 125 C, and where the crossing leaves the passives alone the ldo testbench
runs a second time at resistors 1.2 and capacitors 0.8. These variants are labelled in the tables.

Six testbenches (ring, buffer, pump, pfd, divider and loopfilter) cannot go through `signoff sim` at the two passive
crossings. Their deck text never names `{cap_scale}` or `{res_scale}`, and signoff refuses to override a parameter
that a deck does not use, even though the cells inside (LDO, bias, buffer, pump, filter) use both. For those twelve
runs `python3 -m noscal7.crossings rerun` takes the deck that signoff wrote at slow and cold, changes only its
header (model file, temperature, supply and scale parameters), runs it with signoff's own `.spiceinit` and then
runs the bench's post script. The decks that signoff writes for one bench at different conditions are otherwise
identical, which we checked with a diff of the slow and cold and the fast and hot ring decks. A log line that starts
with `Error` fails a run, because ngspice can exit with 0 after one.

## What we found

Every block kept working at every crossing that was run. The loop model, characterised from the transistor blocks
at each crossing, calibrated and locked at N = 12 and 16 with bandwidths of 7.78 to 9.84 MHz, a fixed-code phase
margin of at least 49.9 degrees and a relock of 3.11 us or less. The divider divided by 12 to 16 at 4.4 GHz, the
detector showed no dead zone, and the bias rows held (I_LSB*R1 at 0.937 to 1.047 of nominal). The estimated random
jitter reads 1.21 to 1.92 ps, the largest at slow and cold, where Kvco at the N = 14 lock point is 13.3 GHz/V.

The model bench's four runs were made again once the jitter estimate was built, and the slow and cold one a third
time after its ring noise check was mended (design notes, Crossings). The other runs predate the ratio-32 bias core
and the divider's three-stage fdiv buffer (design notes, Mismatch and Doubled wire loads), so the bias, ldo, divider
and model figures here are those of the earlier circuits and should be read as such until the sweep is run again.

No row that was met at the corners was missed. The misses are rows that are already open, and the three LDO noise
rows read worse at a crossing than at any corner:

| Row | Crossing | Figure | Worst at the corners |
|---|---|---|---|
| `ldo_noise_1mhz` | ss, 125 C, passives at 0.8 | 10.56 nV/rtHz | 8.94 (ff, 125 C) |
| `ldo_noise_3mhz` | ss, 125 C, passives at 0.8 | 4.90 nV/rtHz | 4.01 (ff, 125 C) |
| `ldo_noise_10mhz` | ss, 125 C, passives at 0.8 | 3.18 nV/rtHz | 3.13 (ss, 125 C) |
| `ldo_noise_1mhz` | ff, 125 C, 0.665 V | 9.03 nV/rtHz | 8.94 (ff, 125 C) |
| `ldo_noise_3mhz` | ff, 125 C, 0.665 V | 4.19 nV/rtHz | 4.01 (ff, 125 C) |
| `kvco_lock_high` | ss, -40 C, 0.665 V | 13.27 GHz/V | the same case |
| `kvco_lock_low` | ff, 125 C, 0.665 V | 4.90 GHz/V | 4.12 (ff, 125 C, 0.735 V) |
| `kvco_lock_low` | ss, 125 C, passives at 0.8 | 5.50 GHz/V | 4.12 (ff, 125 C, 0.735 V) |

The LDO noise at 1 MHz follows the vcm filter (2 kOhm and 100 pF, both scaled). With the passives at 0.8 its corner
moves from 0.55 to 1.24 MHz, and the gain at 1 MHz rises by 1.61, against 1.65 measured. The slow and cold run
changes only the capacitors in its second ldo variant, at an unchanged bias current, and reads 1.27 more noise
against 1.32 predicted. The fix is a quieter vcm or a filter that is bypassed during the cold start, and it belongs
to the LDO's open rows. We read the band 7 waveform of the slow and cold ring run (the 4.0 GHz lock band) and the
band 17 waveform of the fast and hot run (3.0 GHz). The periods in every window are steady to the 3 to 4 ps of the
saved time step, so both Kvco figures are real. At ss and -40 C band 7 runs 3.04, 3.95 and 4.66 GHz at vcm - 60 mV,
vcm and vcm + 60 mV, which is 15 GHz/V below vcm. At ff and 125 C band 17 runs 2.73, 3.05 and 3.29 GHz, with the
swing at n1 rising from 0.35 to 0.44 V, because the hot fast ring gains little frequency per volt of vreg.

The regulator's loop kept at least 60.3 degrees of phase margin at every crossing. Its dropout at the top of the
control range reached 96 mV at ff and -40 C with the passives at 1.2, close to the 100 mV that it was designed for,
with 9.2% overshoot on a 25 mV step.

The pump's UP/DN current mismatch over vdd/2 +/- 0.1 V grows from 0.91% at tt to 3.87% at slow and cold and 4.72% at
ff and 125 C at 0.665 V. The model takes the pump's measured tables at each crossing. The row `pump_match` now
holds it at the corners over a span stretched to reach 0.25 and 0.45 V, and over that span the fast and hot crossing
reads 5.02%, just over the row's 5% (design notes, Charge pump).

At ff and 125 C the hold switch leaks more. The loop filter testbench droops 1.30 mV/us with C1 200 mV above vcm
(about 65 nA into 50 pF), against 0.55 mV/us at the ss corner. No row covers it, and the model bench at that crossing
measured -2.2 nA into vctrl near vcm and still met every loop row.

With the passives at 0.8 at ss and 125 C, `kvco_lock_low` reads 5.50 GHz/V against 5.60 at the ss corner, and every
other ring row is met. With the passives at 1.2 at ff and -40 C, every ring row is met, Kvco included (6.47 to
9.53 GHz/V).

<!-- generated by python3 -m noscal7.crossings from build/crossings; edit the text above this line only -->

## Results

| Bench | Typical (reference) | Slow and cold | Fast and hot at low supply | Slow transistors, passives low | Fast transistors, passives high |
|---|---|---|---|---|---|
| ring | not run | miss (kvco_lock_high) | miss (kvco_lock_low) | miss (kvco_lock_low) | pass |
| ldo | pass | pass | miss (ldo_noise_1mhz, ldo_noise_3mhz) | miss (ldo_noise_1mhz, ldo_noise_3mhz, ldo_noise_10mhz) | pass |
| buffer | pass | pass | pass | pass | pass |
| bias | pass | pass | pass | pass | pass |
| pump | ran | ran | ran | ran | ran |
| pfd | ran | ran | ran | ran | ran |
| divider | ran | ran | ran | ran | ran |
| loopfilter | ran | ran | ran | ran | ran |
| model | not run | pass | pass | pass | pass |

A bench marked ran has no row at that crossing, and its key figures below show whether it works.

### Typical (reference)

**ring**: not run.

**ldo**: pass, 951 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner tt --at temp=25 -j 1 --out build/crossings/typical/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin (cap_scale = 0.8, res_scale = 1.2) | ≥ 45 | 68.9 deg | pass |
| ldo_phase_margin | ≥ 45 | 76.22 deg | pass |

Key figures with cap_scale = 0.8, res_scale = 1.2: f_mid = 4.289, kvco_ghz_per_v = 9.807, ldo_step_gain = 0.7804, overshoot_pct = 3.303, dropout = 0.08094, ldo_pm_deg = 68.9, ldo_crossover_mhz = 1013, noise_1mhz_nv = 5.685, noise_10mhz_nv = 2.364.

Key figures: f_mid = 4.315, kvco_ghz_per_v = 9.635, ldo_step_gain = 0.7741, overshoot_pct = 0.3597, dropout = 0.06511, ldo_pm_deg = 76.22, ldo_crossover_mhz = 816.9, noise_1mhz_nv = 5.129, noise_10mhz_nv = 2.161.

**buffer**: pass, 169 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner tt --at temp=25 -j 1 --out build/crossings/typical/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.34 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.42 % | pass |

Key figures: duty_pct = 50.34, f_ghz = 3.947, power_mw = 0.1338.

Key figures with wire_scale = 2: duty_pct = 50.42, f_ghz = 3.919, power_mw = 0.1445.

**bias**: pass, 62 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner tt --at temp=25 -j 1 --out build/crossings/typical/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.035 mV | pass |

Key figures: ibias_pump_ua = 9.988, ibias_ldo_ua = 10.13, vcm_v = 0.3482 to 0.3482, ir1_ratio = 0.9988, vcm_error_first_trial_mv = 0.035, power_uw = 106.9.

**pump**: ran, 25 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner tt --at temp=25 -j 1 --out build/crossings/typical/pump

Key figures: i_lsb_ua = 1.671, mismatch_pct = 0.9099, net_charge_fc = 0.01528, power_uw = 84.41.

**pfd**: ran, 444 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner tt --at temp=25 -j 1 --out build/crossings/typical/pfd

Key figures: reset_pulse_ps = 59.38, pfd_delay_ps = 31.43, offset_check_ps = -0.001, pump_charge_0_fc = 0.03569, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 562 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner tt --at temp=25 -j 1 --out build/crossings/typical/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000724, delay_ps = 43.83, fcnt_ratio = 16, fcnt_duty_pct = 49.8, power_uw = 16.24.

**loopfilter**: ran, 29 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner tt --at temp=25 -j 1 --out build/crossings/typical/loopfilter

Key figures: switch_ron_ohm = 16.45, c1_step_uv = -1.2, c1_droop_high_uv = 54.7, c1_droop_low_uv = -6.7.

**model**: not run.

### Slow and cold

**ring**: miss, 890 s of CPU.

    signoff sim signoff/noscal7.toml ring --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/ring

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.153 GHz | pass |
| range_high | ≥ 4 | 7.724 GHz | pass |
| band_overlap | ≥ 0.001 | 1.119 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.003637 %/% | pass |
| midrail_cover_high | ≥ 4.4 | 5.924 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 1.828 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 4.481 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.128 GHz | pass |
| kvco_lock_low | ≥ 6 | 9.525 GHz/V | pass |
| kvco_lock_high | ≤ 12 | 13.27 GHz/V | miss (listed in signoff/pending) |
| range_low (wire_scale = 2) | ≤ 3 | 1.148 GHz | pass |
| range_high (wire_scale = 2) | ≥ 4 | 7.608 GHz | pass |
| band_overlap (wire_scale = 2) | ≥ 0.001 | 1.118 GHz | pass |
| range_low_wire2x (wire_scale = 2) | ≤ 3 | 1.148 GHz | pass |
| range_high_wire2x (wire_scale = 2) | ≥ 4 | 7.608 GHz | pass |
| band_overlap_wire2x (wire_scale = 2) | ≥ 0.001 | 1.118 GHz | pass |
| supply_pushing (wire_scale = 2) | ≤ 0.1 | 0.00344 %/% | pass |
| midrail_cover_high (wire_scale = 2) | ≥ 4.4 | 5.827 GHz | pass |
| midrail_cover_low (wire_scale = 2) | ≤ 2.7 | 1.821 GHz | pass |
| midrail_cover_high_offset (wire_scale = 2) | ≥ 4.4 | 4.403 GHz | pass |
| midrail_cover_low_offset (wire_scale = 2) | ≤ 2.7 | 2.121 GHz | pass |
| kvco_lock_low (wire_scale = 2) | ≥ 6 | 10.27 GHz/V | pass |
| kvco_lock_high (wire_scale = 2) | ≤ 12 | 13.03 GHz/V | miss (listed in signoff/pending) |

Key figures: f_low_ghz = 1.153, f_high_ghz = 7.724, overlap_min_ghz = 1.119, midrail_low_ghz = 1.828, midrail_high_ghz = 5.924, kvco_lock_min = 9.525, kvco_lock_max = 13.27, pushing_pct_per_pct = 0.003637.

Key figures with wire_scale = 2: f_low_ghz = 1.148, f_high_ghz = 7.608, overlap_min_ghz = 1.118, midrail_low_ghz = 1.821, midrail_high_ghz = 5.827, kvco_lock_min = 10.27, kvco_lock_max = 13.03, pushing_pct_per_pct = 0.00344.

**ldo**: pass, 516 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin (cap_scale = 0.8) | ≥ 45 | 69.86 deg | pass |
| ldo_phase_margin | ≥ 45 | 76.03 deg | pass |

Key figures with cap_scale = 0.8: f_mid = 3.751, kvco_ghz_per_v = 12.82, ldo_step_gain = 0.8055, overshoot_pct = 3.463, dropout = 0.05678, ldo_pm_deg = 69.86, ldo_crossover_mhz = 929.8, noise_1mhz_nv = 4.532, noise_10mhz_nv = 2.086.

Key figures: f_mid = 3.751, kvco_ghz_per_v = 12.82, ldo_step_gain = 0.8055, overshoot_pct = 0.8343, dropout = 0.051, ldo_pm_deg = 76.03, ldo_crossover_mhz = 642.6, noise_1mhz_nv = 3.567, noise_10mhz_nv = 2.063.

**buffer**: pass, 157 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.26 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.38 % | pass |
| duty_wire2x (wire_scale = 2) | 47 to 53 | 50.38 % | pass |

Key figures: duty_pct = 50.26, f_ghz = 3.445, power_mw = 0.09974.

Key figures with wire_scale = 2: duty_pct = 50.38, f_ghz = 3.416, power_mw = 0.1078.

**bias**: pass, 59 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0584 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9371 | pass |

Key figures: ibias_pump_ua = 7.809, ibias_ldo_ua = 6.651, vcm_v = 0.3316 to 0.3316, ir1_ratio = 0.9371, vcm_error_first_trial_mv = 0.0584, power_uw = 43.19.

**pump**: ran, 26 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/pump

Key figures: i_lsb_ua = 1.642, mismatch_pct = 3.869, net_charge_fc = -0.02035, power_uw = 76.75.

**pfd**: ran, 470 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/pfd

Key figures: reset_pulse_ps = 68.5, pfd_delay_ps = 37.4, offset_check_ps = -0.001, pump_charge_0_fc = -0.009347, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 627 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000752, delay_ps = 51.35, fcnt_ratio = 16, fcnt_duty_pct = 49.78, power_uw = 13.4.

**loopfilter**: ran, 26 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/loopfilter

Key figures: switch_ron_ohm = 25.53, c1_step_uv = -1.2, c1_droop_high_uv = 37, c1_droop_low_uv = -6.7.

**model**: pass, 975 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 9.381 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 7.778 MHz | pass |
| phase_margin_fixed | ≥ 35 | 57.56 deg | pass |
| relock | ≤ 5 | 3.108 us | pass |
| jitter | ≤ 4 | 1.916 ps | pass |
| jitter_stretch | ≤ 3 | 1.916 ps | pass |

Key figures: cal_n12_band = 13, cal_n12_code = 19, cal_n12_fail = 0, cal_n16_band = 7, cal_n16_code = 19, cal_n16_fail = 0, bw_n12_mhz = 9.381, bw_n16_mhz = 7.778, pm_fixed_deg = 57.56, relock_us = 3.108.

### Fast and hot at low supply

**ring**: miss, 1173 s of CPU.

    signoff sim signoff/noscal7.toml ring --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/ring

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.692 GHz | pass |
| range_high | ≥ 4 | 8.534 GHz | pass |
| band_overlap | ≥ 0.001 | 0.577 GHz | pass |
| supply_pushing | ≤ 0.1 | -0.005591 %/% | pass |
| midrail_cover_high | ≥ 4.4 | 7.414 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 2.035 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 6.606 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.204 GHz | pass |
| kvco_lock_low | ≥ 6 | 4.899 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high | ≤ 12 | 6.606 GHz/V | pass |
| range_low (wire_scale = 2) | ≤ 3 | 1.688 GHz | pass |
| range_high (wire_scale = 2) | ≥ 4 | 8.442 GHz | pass |
| band_overlap (wire_scale = 2) | ≥ 0.001 | 0.5771 GHz | pass |
| range_low_wire2x (wire_scale = 2) | ≤ 3 | 1.688 GHz | pass |
| range_high_wire2x (wire_scale = 2) | ≥ 4 | 8.442 GHz | pass |
| band_overlap_wire2x (wire_scale = 2) | ≥ 0.001 | 0.5771 GHz | pass |
| supply_pushing (wire_scale = 2) | ≤ 0.1 | -0.005756 %/% | pass |
| midrail_cover_high (wire_scale = 2) | ≥ 4.4 | 7.328 GHz | pass |
| midrail_cover_low (wire_scale = 2) | ≤ 2.7 | 2.03 GHz | pass |
| midrail_cover_high_offset (wire_scale = 2) | ≥ 4.4 | 6.524 GHz | pass |
| midrail_cover_low_offset (wire_scale = 2) | ≤ 2.7 | 2.199 GHz | pass |
| kvco_lock_low (wire_scale = 2) | ≥ 6 | 4.858 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high (wire_scale = 2) | ≤ 12 | 6.534 GHz/V | pass |

Key figures: f_low_ghz = 1.692, f_high_ghz = 8.534, overlap_min_ghz = 0.577, midrail_low_ghz = 2.035, midrail_high_ghz = 7.414, kvco_lock_min = 4.899, kvco_lock_max = 6.606, pushing_pct_per_pct = -0.005591.

Key figures with wire_scale = 2: f_low_ghz = 1.688, f_high_ghz = 8.442, overlap_min_ghz = 0.5771, midrail_low_ghz = 2.03, midrail_high_ghz = 7.328, kvco_lock_min = 4.858, kvco_lock_max = 6.534, pushing_pct_per_pct = -0.005756.

**ldo**: miss, 203 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_noise_1mhz (res_scale = 1.2) | ≤ 3 | 7.781 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_3mhz (res_scale = 1.2) | ≤ 3 | 3.888 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_10mhz (res_scale = 1.2) | ≤ 3 | 2.964 nV/rtHz | pass |
| ldo_phase_margin (res_scale = 1.2) | ≥ 45 | 77.04 deg | pass |
| ldo_phase_margin_passive (res_scale = 1.2) | ≥ 45 | 77.04 deg | pass |
| ldo_noise_1mhz | ≤ 3 | 9.025 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_3mhz | ≤ 3 | 4.188 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_10mhz | ≤ 3 | 2.71 nV/rtHz | pass |
| ldo_phase_margin | ≥ 45 | 83.65 deg | pass |

Key figures with res_scale = 1.2: f_mid = 4.379, kvco_ghz_per_v = 7.424, ldo_step_gain = 0.7464, overshoot_pct = 0.2589, dropout = 0.09974, ldo_pm_deg = 77.04, ldo_crossover_mhz = 771.2, noise_1mhz_nv = 7.781, noise_10mhz_nv = 2.964.

Key figures: f_mid = 4.439, kvco_ghz_per_v = 7.186, ldo_step_gain = 0.7415, overshoot_pct = 0.06312, dropout = 0.07804, ldo_pm_deg = 83.65, ldo_crossover_mhz = 669, noise_1mhz_nv = 9.025, noise_10mhz_nv = 2.71.

**buffer**: pass, 172 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.65 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.72 % | pass |
| duty_wire2x (wire_scale = 2) | 47 to 53 | 50.72 % | pass |

Key figures: duty_pct = 50.65, f_ghz = 4.034, power_mw = 0.1364.

Key figures with wire_scale = 2: duty_pct = 50.72, f_ghz = 4.011, power_mw = 0.1467.

**bias**: pass, 46 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0097 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9604 | pass |

Key figures: ibias_pump_ua = 12, ibias_ldo_ua = 13.58, vcm_v = 0.3291 to 0.3291, ir1_ratio = 0.9604, vcm_error_first_trial_mv = 0.0097, power_uw = 160.9.

**pump**: ran, 23 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/pump

Key figures: i_lsb_ua = 1.686, mismatch_pct = 4.717, net_charge_fc = 0.03262, power_uw = 82.35.

**pfd**: ran, 471 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/pfd

Key figures: reset_pulse_ps = 58.73, pfd_delay_ps = 30.85, offset_check_ps = -0.001, pump_charge_0_fc = 0.1047, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 627 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000812, delay_ps = 42.22, fcnt_ratio = 16, fcnt_duty_pct = 49.8, power_uw = 16.6.

**loopfilter**: ran, 21 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/loopfilter

Key figures: switch_ron_ohm = 14.5, c1_step_uv = 1.2, c1_droop_high_uv = 1300, c1_droop_low_uv = 914.7.

**model**: pass, 1017 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 9.4 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 9.342 MHz | pass |
| phase_margin_fixed | ≥ 35 | 50.36 deg | pass |
| relock | ≤ 5 | 3.108 us | pass |
| jitter | ≤ 4 | 1.211 ps | pass |
| jitter_stretch | ≤ 3 | 1.211 ps | pass |

Key figures: cal_n12_band = 17, cal_n12_code = 38, cal_n12_fail = 0, cal_n16_band = 10, cal_n16_code = 37, cal_n16_fail = 0, bw_n12_mhz = 9.4, bw_n16_mhz = 9.342, pm_fixed_deg = 50.36, relock_us = 3.108.

### Slow transistors, passives low

**ring**: miss, 504 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/ring/spec/ring/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/ring --post 'python3 -m noscal7.benchpost ring'

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.456 GHz | pass |
| range_high | ≥ 4 | 7.185 GHz | pass |
| band_overlap | ≥ 0.001 | 0.5718 GHz | pass |
| supply_pushing | ≤ 0.1 | -0.01967 %/% | pass |
| midrail_cover_high | ≥ 4.4 | 6.105 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 1.775 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 5.386 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 1.948 GHz | pass |
| kvco_lock_low | ≥ 6 | 5.5 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high | ≤ 12 | 7.19 GHz/V | pass |

Key figures: f_low_ghz = 1.456, f_high_ghz = 7.185, overlap_min_ghz = 0.5718, midrail_low_ghz = 1.775, midrail_high_ghz = 6.105, kvco_lock_min = 5.5, kvco_lock_max = 7.19, pushing_pct_per_pct = -0.01967.

**ldo**: miss, 81 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_noise_1mhz | ≤ 3 | 10.56 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_3mhz | ≤ 3 | 4.898 nV/rtHz | miss (listed in signoff/pending) |
| ldo_noise_10mhz | ≤ 3 | 3.176 nV/rtHz | miss (listed in signoff/pending) |
| ldo_phase_margin | ≥ 45 | 89.32 deg | pass |

Key figures: f_mid = 3.764, kvco_ghz_per_v = 6.813, ldo_step_gain = 0.7319, overshoot_pct = 0.07104, dropout = 0.05942, ldo_pm_deg = 89.32, ldo_crossover_mhz = 322.3, noise_1mhz_nv = 10.56, noise_10mhz_nv = 3.176.

**buffer**: pass, 83 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/buffer/spec/buffer/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/buffer --post 'python3 -m noscal7.benchpost buffer'

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.23 % | pass |

Key figures: duty_pct = 50.23, f_ghz = 3.44, power_mw = 0.1069.

**bias**: pass, 58 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0107 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9392 | pass |

Key figures: ibias_pump_ua = 11.74, ibias_ldo_ua = 10.79, vcm_v = 0.3301 to 0.3301, ir1_ratio = 0.9392, vcm_error_first_trial_mv = 0.0107, power_uw = 105.2.

**pump**: ran, 24 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pump/spec/pump/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/pump

Key figures: i_lsb_ua = 1.652, mismatch_pct = 2.94, net_charge_fc = 0.01565, power_uw = 79.58.

**pfd**: ran, 574 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pfd/spec/pfd/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/pfd

Key figures: reset_pulse_ps = 81.26, pfd_delay_ps = 41.81, offset_check_ps = -0.002, pump_charge_0_fc = 0.1174, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 537 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/divider/spec/divider/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.0009, delay_ps = 60.43, fcnt_ratio = 16, fcnt_duty_pct = 49.71, power_uw = 14.26.

**loopfilter**: ran, 34 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/loopfilter/spec/loopfilter/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/loopfilter

Key figures: switch_ron_ohm = 23.62, c1_step_uv = 2.8, c1_droop_high_uv = 874.5, c1_droop_low_uv = 382.3.

**model**: pass, 833 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 9.422 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 8.748 MHz | pass |
| phase_margin_fixed | ≥ 35 | 49.95 deg | pass |
| relock | ≤ 5 | 3.112 us | pass |
| jitter | ≤ 4 | 1.514 ps | pass |
| jitter_stretch | ≤ 3 | 1.514 ps | pass |

Key figures: cal_n12_band = 13, cal_n12_code = 36, cal_n12_fail = 0, cal_n16_band = 7, cal_n16_code = 35, cal_n16_fail = 0, bw_n12_mhz = 9.422, bw_n16_mhz = 8.748, pm_fixed_deg = 49.95, relock_us = 3.112.

### Fast transistors, passives high

**ring**: pass, 395 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/ring/spec/ring/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/ring --post 'python3 -m noscal7.benchpost ring'

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.681 GHz | pass |
| range_high | ≥ 4 | 9.896 GHz | pass |
| band_overlap | ≥ 0.001 | 1.019 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.008177 %/% | pass |
| midrail_cover_high | ≥ 4.4 | 8.224 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 2.348 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 6.718 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.602 GHz | pass |
| kvco_lock_low | ≥ 6 | 6.471 GHz/V | pass |
| kvco_lock_high | ≤ 12 | 9.534 GHz/V | pass |

Key figures: f_low_ghz = 1.681, f_high_ghz = 9.896, overlap_min_ghz = 1.019, midrail_low_ghz = 2.348, midrail_high_ghz = 8.224, kvco_lock_min = 6.471, kvco_lock_max = 9.534, pushing_pct_per_pct = 0.008177.

**ldo**: pass, 93 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin | ≥ 45 | 60.33 deg | pass |

Key figures: f_mid = 5.008, kvco_ghz_per_v = 12.08, ldo_step_gain = 0.8281, overshoot_pct = 9.157, dropout = 0.09642, ldo_pm_deg = 60.33, ldo_crossover_mhz = 1121, noise_1mhz_nv = 3.821, noise_10mhz_nv = 2.097.

**buffer**: pass, 85 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/buffer/spec/buffer/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/buffer --post 'python3 -m noscal7.benchpost buffer'

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.55 % | pass |

Key figures: duty_pct = 50.55, f_ghz = 4.567, power_mw = 0.174.

**bias**: pass, 61 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0662 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 1.047 | pass |

Key figures: ibias_pump_ua = 8.725, ibias_ldo_ua = 5.69, vcm_v = 0.3656 to 0.3656, ir1_ratio = 1.047, vcm_error_first_trial_mv = 0.0662, power_uw = 111.5.

**pump**: ran, 23 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pump/spec/pump/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/pump

Key figures: i_lsb_ua = 1.686, mismatch_pct = 0.9294, net_charge_fc = 0.01986, power_uw = 89.4.

**pfd**: ran, 574 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pfd/spec/pfd/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/pfd

Key figures: reset_pulse_ps = 45.27, pfd_delay_ps = 24.39, offset_check_ps = 0.005, pump_charge_0_fc = -0.0141, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 554 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/divider/spec/divider/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000684, delay_ps = 32.85, fcnt_ratio = 16, fcnt_duty_pct = 49.86, power_uw = 19.37.

**loopfilter**: ran, 34 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/loopfilter/spec/loopfilter/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/loopfilter

Key figures: switch_ron_ohm = 11.01, c1_step_uv = -4, c1_droop_high_uv = 52.9, c1_droop_low_uv = -8.6.

**model**: pass, 1167 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 9.84 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 9.644 MHz | pass |
| phase_margin_fixed | ≥ 35 | 60.04 deg | pass |
| relock | ≤ 5 | 3.112 us | pass |
| jitter | ≤ 4 | 1.347 ps | pass |
| jitter_stretch | ≤ 3 | 1.347 ps | pass |

Key figures: cal_n12_band = 21, cal_n12_code = 25, cal_n12_fail = 0, cal_n16_band = 13, cal_n16_code = 24, cal_n16_fail = 0, bw_n12_mhz = 9.84, bw_n16_mhz = 9.644, pm_fixed_deg = 60.04, relock_us = 3.112.
