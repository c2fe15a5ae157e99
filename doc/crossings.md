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
A run that exists is kept, so the target picks up where an interrupted sweep stopped. The sweep of the present
blocks (`make -j3 crossings` at 2e8b4d2, whose circuits are those of the CI run of ca6dd8b) took 1.6 CPU hours
(5612 s) and 36 minutes on three cores. The longest runs were the model bench (448 to 610 s a crossing) and the ring
testbench with its doubled-wire variant (121 to 312 s). When the runs are done,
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

Every block kept working at every crossing. The loop model, characterised from the transistor blocks at each
crossing, calibrated and locked at N = 12 and 16 with bandwidths of 9.58 to 10.63 MHz (9.41 to 10.68 MHz with
doubled wires), a fixed-code phase margin of at least 49.4 degrees and a relock of 3.24 us or less. The estimated
random jitter reads 1.08 to 1.71 ps, the largest at slow and cold. The slow and cold model run, whose band 11 tuning
deck found no operating point on the earlier blocks, now runs. The divider divided by 12 to 16 at 4.4 GHz, the
detector showed no dead zone, and the bias rows held.

No row that is met at the corners was missed, except the pump's match at slow transistors with the passives low.
The misses are:

| Row | Crossing | Figure | Worst at the corners |
|---|---|---|---|
| `kvco_lock_high` | ss, -40 C, 0.665 V | 13.33 GHz/V | the same case, 13.33 |
| `kvco_lock_low` | ff, 125 C, 0.665 V | 4.57 GHz/V | 3.77 (ff, 125 C, 0.735 V) |
| `kvco_lock_low` | ss, 125 C, passives at 0.8 | 5.37 GHz/V | 3.77 |
| `pump_match` | ss, 125 C, passives at 0.8 | 6.016% | 2.82% (ss) |

The two Kvco rows are open at the corners too (`signoff/pending`). The pump testbench now takes its bias current
from the bias block, as the top does, in place of an ideal 10 uA. That current is vdd/2 across a resistor that
tracks R1, so it runs from 7.80 uA at slow and cold to 12.0 uA at fast and hot, and 11.8 uA at ss, 125 C with the
resistors at 0.8. There the UP sources run short of headroom at code 63 and vctrl 0.45 V. UP delivers 113.6 uA
against 120.7 uA for DN, because pcom sits at 0.515 V, only 150 mV below the 0.665 V supply, while the replica leg
that sets pbias copies the steering switch's drop at code 27. With the ideal 10 uA the same crossing read 4.35%. At
ff, 125 C and 0.665 V the worst is now code 1 at 0.45 V (UP 2.272 uA, DN 2.366 uA against a 2.01 uA LSB, 4.04%),
where the unused fins' off-state leakage differs between the two sides. That case read 5.015% with the ideal
source. Cutting the leakage would not help the miss, so the switches are unchanged. The pump runs below were made
again at 6a0518e with the testbench fed from the bias block and set into the generated part in place of the
sweep's pump runs, and every other run below is the sweep's at 2e8b4d2. The miss is listed as
`pump_match_crossing` (design notes, Charge pump).

The LDO rows held at every crossing: noise referred to vctrl at most 2.79, 2.12 and 2.05 nV/rtHz at 1, 3 and 10 MHz
(slow transistors with the passives low, and fast and hot), and a phase margin of at least 69.5 degrees. Its
dropout at the top of the control range reached 109 mV at ff, 125 C and 0.665 V with the resistors at 1.2, against
the 100 mV it was designed for, with the phase margin at 81.2 degrees there.

At ff and 125 C the hold switch leaks more. The loop filter testbench droops 1.30 mV/us with C1 200 mV above vcm at
0.665 V (about 65 nA into 50 pF), against 0.04 mV/us at slow and cold. No row covers it, and the model bench at that crossing
still met every loop row.

<!-- generated by python3 -m noscal7.crossings from build/crossings; edit the text above this line only -->

## Results

| Bench | Typical (reference) | Slow and cold | Fast and hot at low supply | Slow transistors, passives low | Fast transistors, passives high |
|---|---|---|---|---|---|
| ring | not run | miss (kvco_lock_high) | miss (kvco_lock_low) | miss (kvco_lock_low) | pass |
| ldo | pass | pass | pass | pass | pass |
| buffer | pass | pass | pass | pass | pass |
| bias | pass | pass | pass | pass | pass |
| pump | pass | pass | pass | miss (pump_match) | pass |
| pfd | ran | ran | ran | ran | ran |
| divider | ran | ran | ran | ran | ran |
| loopfilter | ran | ran | ran | ran | ran |
| model | not run | pass | pass | pass | pass |

A bench marked ran has no row at that crossing, and its key figures below show whether it works.

### Typical (reference)

**ring**: not run.

**ldo**: pass, 47 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner tt --at temp=25 -j 1 --out build/crossings/typical/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin (cap_scale = 0.8, res_scale = 1.2) | ≥ 45 | 75.78 deg | pass |
| ldo_phase_margin | ≥ 45 | 81.17 deg | pass |

Key figures with cap_scale = 0.8, res_scale = 1.2: f_mid = 4.503, kvco_ghz_per_v = 10.53, ldo_step_gain = 0.7805, overshoot_pct = 0.07174, dropout = 0.08379, ldo_pm_deg = 75.78, ldo_crossover_mhz = 1054, noise_1mhz_nv = 1.861, noise_10mhz_nv = 1.648.

Key figures: f_mid = 4.532, kvco_ghz_per_v = 10.34, ldo_step_gain = 0.7741, overshoot_pct = 0.05735, dropout = 0.06735, ldo_pm_deg = 81.17, ldo_crossover_mhz = 839.2, noise_1mhz_nv = 1.72, noise_10mhz_nv = 1.499.

**buffer**: pass, 32 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner tt --at temp=25 -j 1 --out build/crossings/typical/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.39 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.47 % | pass |

Key figures: duty_pct = 50.39, f_ghz = 4.108, power_mw = 0.1393.

Key figures with wire_scale = 2: duty_pct = 50.47, f_ghz = 4.079, power_mw = 0.1504.

**bias**: pass, 4 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner tt --at temp=25 -j 1 --out build/crossings/typical/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0359 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9988 | pass |

Key figures: ibias_pump_ua = 9.988, ibias_ldo_ua = 10.16, vcm_v = 0.3482 to 0.3482, ir1_ratio = 0.9988, vcm_error_first_trial_mv = 0.0359, power_uw = 107.2.

**pump**: pass, 14 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner tt --at temp=25 -j 1 --out build/crossings/typical/pump

| Row | Limit | Figure | Result |
|---|---|---|---|
| pump_match | ≤ 5 | 0.9235 % | pass |

Key figures: ibias_ua = 9.977, i_lsb_ua = 1.668, mismatch_pct = 0.9235, net_charge_fc = 0.01555, power_uw = 84.22.

**pfd**: ran, 190 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner tt --at temp=25 -j 1 --out build/crossings/typical/pfd

Key figures: reset_pulse_ps = 59.38, pfd_delay_ps = 31.43, offset_check_ps = -0.001, pump_charge_0_fc = 0.03569, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 247 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner tt --at temp=25 -j 1 --out build/crossings/typical/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000708, delay_ps = 49.44, fcnt_ratio = 16, fcnt_duty_pct = 49.8, power_uw = 17.17.

**loopfilter**: ran, 11 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner tt --at temp=25 -j 1 --out build/crossings/typical/loopfilter

Key figures: switch_ron_ohm = 16.45, c1_step_uv = -1.2, c1_droop_high_uv = 54.8, c1_droop_low_uv = -6.8.

**model**: not run.

### Slow and cold

**ring**: miss, 312 s of CPU.

    signoff sim signoff/noscal7.toml ring --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/ring

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.151 GHz | pass |
| range_high | ≥ 4 | 8.678 GHz | pass |
| band_overlap | ≥ 0.001 | 1.121 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.2063 %/% | stretch miss |
| midrail_cover_high | ≥ 4.4 | 6.594 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 1.822 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 4.509 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.186 GHz | pass |
| kvco_lock_low | ≥ 6 | 10.09 GHz/V | pass |
| kvco_lock_high | ≤ 12 | 13.33 GHz/V | miss (listed in signoff/pending) |
| range_low (wire_scale = 2) | ≤ 3 | 1.145 GHz | pass |
| range_high (wire_scale = 2) | ≥ 4 | 8.535 GHz | pass |
| band_overlap (wire_scale = 2) | ≥ 0.001 | 1.119 GHz | pass |
| range_low_wire2x (wire_scale = 2) | ≤ 3 | 1.145 GHz | pass |
| range_high_wire2x (wire_scale = 2) | ≥ 4 | 8.535 GHz | pass |
| band_overlap_wire2x (wire_scale = 2) | ≥ 0.001 | 1.119 GHz | pass |
| supply_pushing (wire_scale = 2) | ≤ 0.1 | 0.2097 %/% | stretch miss |
| midrail_cover_high (wire_scale = 2) | ≥ 4.4 | 6.477 GHz | pass |
| midrail_cover_low (wire_scale = 2) | ≤ 2.7 | 1.815 GHz | pass |
| midrail_cover_high_offset (wire_scale = 2) | ≥ 4.4 | 4.423 GHz | pass |
| midrail_cover_low_offset (wire_scale = 2) | ≤ 2.7 | 2.179 GHz | pass |
| kvco_lock_low (wire_scale = 2) | ≥ 6 | 9.968 GHz/V | pass |
| kvco_lock_high (wire_scale = 2) | ≤ 12 | 13.09 GHz/V | miss (listed in signoff/pending) |

Key figures: f_low_ghz = 1.151, f_high_ghz = 8.678, overlap_min_ghz = 1.121, midrail_low_ghz = 1.822, midrail_high_ghz = 6.594, kvco_lock_min = 10.09, kvco_lock_max = 13.33, pushing_pct_per_pct = 0.2063.

Key figures with wire_scale = 2: f_low_ghz = 1.145, f_high_ghz = 8.535, overlap_min_ghz = 1.119, midrail_low_ghz = 1.815, midrail_high_ghz = 6.477, kvco_lock_min = 9.968, kvco_lock_max = 13.09, pushing_pct_per_pct = 0.2097.

**ldo**: pass, 49 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin (cap_scale = 0.8) | ≥ 45 | 76.42 deg | pass |
| ldo_phase_margin | ≥ 45 | 80.95 deg | pass |

Key figures with cap_scale = 0.8: f_mid = 3.923, kvco_ghz_per_v = 13.57, ldo_step_gain = 0.8051, overshoot_pct = 0.06955, dropout = 0.05667, ldo_pm_deg = 76.42, ldo_crossover_mhz = 980.7, noise_1mhz_nv = 1.639, noise_10mhz_nv = 1.434.

Key figures: f_mid = 3.923, kvco_ghz_per_v = 13.56, ldo_step_gain = 0.8051, overshoot_pct = 0.0462, dropout = 0.0509, ldo_pm_deg = 80.95, ldo_crossover_mhz = 666.5, noise_1mhz_nv = 1.595, noise_10mhz_nv = 1.434.

**buffer**: pass, 40 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.3 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.43 % | pass |
| duty_wire2x (wire_scale = 2) | 47 to 53 | 50.43 % | pass |

Key figures: duty_pct = 50.3, f_ghz = 3.577, power_mw = 0.1036.

Key figures with wire_scale = 2: duty_pct = 50.43, f_ghz = 3.546, power_mw = 0.1119.

**bias**: pass, 5 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0579 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9373 | pass |

Key figures: ibias_pump_ua = 7.81, ibias_ldo_ua = 6.931, vcm_v = 0.3316 to 0.3316, ir1_ratio = 0.9373, vcm_error_first_trial_mv = 0.0579, power_uw = 44.15.

**pump**: pass, 14 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/pump

| Row | Limit | Figure | Result |
|---|---|---|---|
| pump_match | ≤ 5 | 1.486 % | pass |

Key figures: ibias_ua = 7.8, i_lsb_ua = 1.289, mismatch_pct = 1.486, net_charge_fc = -0.01215, power_uw = 60.66.

**pfd**: ran, 219 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/pfd

Key figures: reset_pulse_ps = 68.5, pfd_delay_ps = 37.4, offset_check_ps = -0.001, pump_charge_0_fc = -0.009347, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 257 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.2e-05, ratio_error_max_f4400 = 0.000752, delay_ps = 57.38, fcnt_ratio = 16, fcnt_duty_pct = 49.78, power_uw = 14.19.

**loopfilter**: ran, 13 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/loopfilter

Key figures: switch_ron_ohm = 25.54, c1_step_uv = -1.1, c1_droop_high_uv = 37, c1_droop_low_uv = -6.7.

**model**: pass, 516 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ss --at temp=-40 --at vdd=0.665 -j 1 --out build/crossings/slow_cold/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 9.945 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 9.729 MHz | pass |
| phase_margin_fixed | ≥ 35 | 58.7 deg | pass |
| relock | ≤ 5 | 3.108 us | pass |
| jitter | ≤ 4 | 1.705 ps | pass |
| jitter_stretch | ≤ 3 | 1.705 ps | pass |
| bandwidth_n12 (wire_scale = 2) | 7.5 to 12.5 | 9.789 MHz | pass |
| bandwidth_n16 (wire_scale = 2) | 7.5 to 12.5 | 10.56 MHz | pass |
| phase_margin_fixed (wire_scale = 2) | ≥ 35 | 57.44 deg | pass |
| relock (wire_scale = 2) | ≤ 5 | 3.236 us | pass |
| jitter (wire_scale = 2) | ≤ 4 | 1.701 ps | pass |
| jitter_stretch (wire_scale = 2) | ≤ 3 | 1.701 ps | pass |
| bandwidth_n12_wire2x (wire_scale = 2) | 7.5 to 12.5 | 9.789 MHz | pass |
| bandwidth_n16_wire2x (wire_scale = 2) | 7.5 to 12.5 | 10.56 MHz | pass |
| phase_margin_fixed_wire2x (wire_scale = 2) | ≥ 35 | 57.44 deg | pass |
| jitter_wire2x (wire_scale = 2) | ≤ 4 | 1.701 ps | pass |

Key figures: cal_n12_band = 14, cal_n12_code = 22, cal_n12_fail = 0, cal_n16_band = 8, cal_n16_code = 22, cal_n16_fail = 0, bw_n12_mhz = 9.945, bw_n16_mhz = 9.729, pm_fixed_deg = 58.7, relock_us = 3.108.

Key figures with wire_scale = 2: cal_n12_band = 14, cal_n12_code = 22, cal_n12_fail = 0, cal_n16_band = 7, cal_n16_code = 21, cal_n16_fail = 0, bw_n12_mhz = 9.789, bw_n16_mhz = 10.56, pm_fixed_deg = 57.44, relock_us = 3.236.

### Fast and hot at low supply

**ring**: miss, 294 s of CPU.

    signoff sim signoff/noscal7.toml ring --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/ring

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.688 GHz | pass |
| range_high | ≥ 4 | 9.52 GHz | pass |
| band_overlap | ≥ 0.001 | 0.5784 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.1628 %/% | stretch miss |
| midrail_cover_high | ≥ 4.4 | 8.224 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 2.029 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 7.045 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.237 GHz | pass |
| kvco_lock_low | ≥ 6 | 4.57 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high | ≤ 12 | 6.375 GHz/V | pass |
| range_low (wire_scale = 2) | ≤ 3 | 1.684 GHz | pass |
| range_high (wire_scale = 2) | ≥ 4 | 9.409 GHz | pass |
| band_overlap (wire_scale = 2) | ≥ 0.001 | 0.5783 GHz | pass |
| range_low_wire2x (wire_scale = 2) | ≤ 3 | 1.684 GHz | pass |
| range_high_wire2x (wire_scale = 2) | ≥ 4 | 9.409 GHz | pass |
| band_overlap_wire2x (wire_scale = 2) | ≥ 0.001 | 0.5783 GHz | pass |
| supply_pushing (wire_scale = 2) | ≤ 0.1 | 0.1635 %/% | stretch miss |
| midrail_cover_high (wire_scale = 2) | ≥ 4.4 | 8.122 GHz | pass |
| midrail_cover_low (wire_scale = 2) | ≤ 2.7 | 2.024 GHz | pass |
| midrail_cover_high_offset (wire_scale = 2) | ≥ 4.4 | 6.951 GHz | pass |
| midrail_cover_low_offset (wire_scale = 2) | ≤ 2.7 | 2.233 GHz | pass |
| kvco_lock_low (wire_scale = 2) | ≥ 6 | 4.537 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high (wire_scale = 2) | ≤ 12 | 6.313 GHz/V | pass |

Key figures: f_low_ghz = 1.688, f_high_ghz = 9.52, overlap_min_ghz = 0.5784, midrail_low_ghz = 2.029, midrail_high_ghz = 8.224, kvco_lock_min = 4.57, kvco_lock_max = 6.375, pushing_pct_per_pct = 0.1628.

Key figures with wire_scale = 2: f_low_ghz = 1.684, f_high_ghz = 9.409, overlap_min_ghz = 0.5783, midrail_low_ghz = 2.024, midrail_high_ghz = 8.122, kvco_lock_min = 4.537, kvco_lock_max = 6.313, pushing_pct_per_pct = 0.1635.

**ldo**: pass, 42 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_noise_1mhz (res_scale = 1.2) | ≤ 3 | 2.311 nV/rtHz | pass |
| ldo_noise_3mhz (res_scale = 1.2) | ≤ 3 | 2.082 nV/rtHz | pass |
| ldo_noise_10mhz (res_scale = 1.2) | ≤ 3 | 2.046 nV/rtHz | pass |
| ldo_phase_margin (res_scale = 1.2) | ≥ 45 | 81.19 deg | pass |
| ldo_noise_1mhz | ≤ 3 | 2.325 nV/rtHz | pass |
| ldo_noise_3mhz | ≤ 3 | 1.822 nV/rtHz | pass |
| ldo_noise_10mhz | ≤ 3 | 1.757 nV/rtHz | pass |
| ldo_phase_margin | ≥ 45 | 86.36 deg | pass |

Key figures with res_scale = 1.2: f_mid = 4.561, kvco_ghz_per_v = 7.745, ldo_step_gain = 0.7473, overshoot_pct = 0.06262, dropout = 0.1088, ldo_pm_deg = 81.19, ldo_crossover_mhz = 834.5, noise_1mhz_nv = 2.311, noise_10mhz_nv = 2.046.

Key figures: f_mid = 4.629, kvco_ghz_per_v = 7.508, ldo_step_gain = 0.7442, overshoot_pct = 0.06235, dropout = 0.0841, ldo_pm_deg = 86.36, ldo_crossover_mhz = 722.2, noise_1mhz_nv = 2.325, noise_10mhz_nv = 1.757.

**buffer**: pass, 43 s of CPU.

    signoff sim signoff/noscal7.toml buffer --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/buffer

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.61 % | pass |
| duty (wire_scale = 2) | 47 to 53 | 50.68 % | pass |
| duty_wire2x (wire_scale = 2) | 47 to 53 | 50.68 % | pass |

Key figures: duty_pct = 50.61, f_ghz = 4.174, power_mw = 0.1405.

Key figures with wire_scale = 2: duty_pct = 50.68, f_ghz = 4.15, power_mw = 0.1511.

**bias**: pass, 4 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0107 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.961 | pass |

Key figures: ibias_pump_ua = 12.01, ibias_ldo_ua = 14.11, vcm_v = 0.3292 to 0.3292, ir1_ratio = 0.961, vcm_error_first_trial_mv = 0.0107, power_uw = 162.5.

**pump**: pass, 13 s of CPU.

    signoff sim signoff/noscal7.toml pump --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/pump

| Row | Limit | Figure | Result |
|---|---|---|---|
| pump_match | ≤ 5 | 4.041 % | pass |

Key figures: ibias_ua = 12, i_lsb_ua = 2.011, mismatch_pct = 4.041, net_charge_fc = 0.02503, power_uw = 97.96.

**pfd**: ran, 209 s of CPU.

    signoff sim signoff/noscal7.toml pfd --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/pfd

Key figures: reset_pulse_ps = 58.73, pfd_delay_ps = 30.85, offset_check_ps = -0.001, pump_charge_0_fc = 0.1047, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 253 s of CPU.

    signoff sim signoff/noscal7.toml divider --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 7.2e-05, ratio_error_max_f4400 = 0.000856, delay_ps = 48.23, fcnt_ratio = 16, fcnt_duty_pct = 49.8, power_uw = 17.58.

**loopfilter**: ran, 15 s of CPU.

    signoff sim signoff/noscal7.toml loopfilter --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/loopfilter

Key figures: switch_ron_ohm = 14.5, c1_step_uv = 1.2, c1_droop_high_uv = 1303, c1_droop_low_uv = 912.5.

**model**: pass, 480 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/crossings/fast_hot_low_supply/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 10.53 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 10.24 MHz | pass |
| phase_margin_fixed | ≥ 35 | 49.4 deg | pass |
| relock | ≤ 5 | 3.108 us | pass |
| jitter | ≤ 4 | 1.077 ps | pass |
| jitter_stretch | ≤ 3 | 1.077 ps | pass |
| bandwidth_n12 (wire_scale = 2) | 7.5 to 12.5 | 10.68 MHz | pass |
| bandwidth_n16 (wire_scale = 2) | 7.5 to 12.5 | 9.958 MHz | pass |
| phase_margin_fixed (wire_scale = 2) | ≥ 35 | 49.22 deg | pass |
| relock (wire_scale = 2) | ≤ 5 | 3.232 us | pass |
| jitter (wire_scale = 2) | ≤ 4 | 1.011 ps | pass |
| jitter_stretch (wire_scale = 2) | ≤ 3 | 1.011 ps | pass |
| bandwidth_n12_wire2x (wire_scale = 2) | 7.5 to 12.5 | 10.68 MHz | pass |
| bandwidth_n16_wire2x (wire_scale = 2) | 7.5 to 12.5 | 9.958 MHz | pass |
| phase_margin_fixed_wire2x (wire_scale = 2) | ≥ 35 | 49.22 deg | pass |
| jitter_wire2x (wire_scale = 2) | ≤ 4 | 1.011 ps | pass |

Key figures: cal_n12_band = 17, cal_n12_code = 44, cal_n12_fail = 0, cal_n16_band = 11, cal_n16_code = 45, cal_n16_fail = 0, bw_n12_mhz = 10.53, bw_n16_mhz = 10.24, pm_fixed_deg = 49.4, relock_us = 3.108.

Key figures with wire_scale = 2: cal_n12_band = 17, cal_n12_code = 45, cal_n12_fail = 0, cal_n16_band = 11, cal_n16_code = 44, cal_n16_fail = 0, bw_n12_mhz = 10.68, bw_n16_mhz = 9.958, pm_fixed_deg = 49.22, relock_us = 3.232.

### Slow transistors, passives low

**ring**: miss, 121 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/ring/spec/ring/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/ring --post 'python3 -m noscal7.benchpost ring'

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.459 GHz | pass |
| range_high | ≥ 4 | 8.024 GHz | pass |
| band_overlap | ≥ 0.001 | 0.5831 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.2134 %/% | stretch miss |
| midrail_cover_high | ≥ 4.4 | 6.751 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 1.777 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 5.723 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 1.996 GHz | pass |
| kvco_lock_low | ≥ 6 | 5.369 GHz/V | miss (listed in signoff/pending) |
| kvco_lock_high | ≤ 12 | 7.221 GHz/V | pass |

Key figures: f_low_ghz = 1.459, f_high_ghz = 8.024, overlap_min_ghz = 0.5831, midrail_low_ghz = 1.777, midrail_high_ghz = 6.751, kvco_lock_min = 5.369, kvco_lock_max = 7.221, pushing_pct_per_pct = 0.2134.

**ldo**: pass, 23 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_noise_1mhz | ≤ 3 | 2.787 nV/rtHz | pass |
| ldo_noise_3mhz | ≤ 3 | 2.118 nV/rtHz | pass |
| ldo_noise_10mhz | ≤ 3 | 2.009 nV/rtHz | pass |
| ldo_phase_margin | ≥ 45 | 90.8 deg | pass |

Key figures: f_mid = 3.933, kvco_ghz_per_v = 7.2, ldo_step_gain = 0.7457, overshoot_pct = 0.07188, dropout = 0.06167, ldo_pm_deg = 90.8, ldo_crossover_mhz = 342, noise_1mhz_nv = 2.787, noise_10mhz_nv = 2.009.

**buffer**: pass, 17 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/buffer/spec/buffer/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/buffer --post 'python3 -m noscal7.benchpost buffer'

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.16 % | pass |

Key figures: duty_pct = 50.16, f_ghz = 3.566, power_mw = 0.1104.

**bias**: pass, 4 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0114 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 0.9413 | pass |

Key figures: ibias_pump_ua = 11.77, ibias_ldo_ua = 12.16, vcm_v = 0.3304 to 0.3304, ir1_ratio = 0.9413, vcm_error_first_trial_mv = 0.0114, power_uw = 108.7.

**pump**: miss, 13 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pump/spec/pump/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/pump

| Row | Limit | Figure | Result |
|---|---|---|---|
| pump_match | ≤ 5 | 6.016 % | miss |

Key figures: ibias_ua = 11.76, i_lsb_ua = 1.928, mismatch_pct = 6.016, net_charge_fc = 0.01314, power_uw = 92.45.

**pfd**: ran, 192 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pfd/spec/pfd/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/pfd

Key figures: reset_pulse_ps = 81.26, pfd_delay_ps = 41.81, offset_check_ps = -0.002, pump_charge_0_fc = 0.1174, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 216 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/divider/spec/divider/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 0.0001, ratio_error_max_f4400 = 0.00092, delay_ps = 67.01, fcnt_ratio = 16, fcnt_duty_pct = 49.71, power_uw = 15.12.

**loopfilter**: ran, 12 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/loopfilter/spec/loopfilter/ss_temp_-40.0_vdd_0.665 --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/crossings/slow_passives_low/loopfilter

Key figures: switch_ron_ohm = 23.63, c1_step_uv = 2.9, c1_droop_high_uv = 882.2, c1_droop_low_uv = 378.7.

**model**: pass, 448 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 -j 1 --out build/crossings/slow_passives_low/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 10.6 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 10.54 MHz | pass |
| phase_margin_fixed | ≥ 35 | 51.1 deg | pass |
| relock | ≤ 5 | 3.104 us | pass |
| jitter | ≤ 4 | 1.254 ps | pass |
| jitter_stretch | ≤ 3 | 1.254 ps | pass |
| bandwidth_n12 (wire_scale = 2) | 7.5 to 12.5 | 10.07 MHz | pass |
| bandwidth_n16 (wire_scale = 2) | 7.5 to 12.5 | 10.46 MHz | pass |
| phase_margin_fixed (wire_scale = 2) | ≥ 35 | 49.98 deg | pass |
| relock (wire_scale = 2) | ≤ 5 | 3.232 us | pass |
| jitter (wire_scale = 2) | ≤ 4 | 1.263 ps | pass |
| jitter_stretch (wire_scale = 2) | ≤ 3 | 1.263 ps | pass |
| bandwidth_n12_wire2x (wire_scale = 2) | 7.5 to 12.5 | 10.07 MHz | pass |
| bandwidth_n16_wire2x (wire_scale = 2) | 7.5 to 12.5 | 10.46 MHz | pass |
| phase_margin_fixed_wire2x (wire_scale = 2) | ≥ 35 | 49.98 deg | pass |
| jitter_wire2x (wire_scale = 2) | ≤ 4 | 1.263 ps | pass |

Key figures: cal_n12_band = 13, cal_n12_code = 40, cal_n12_fail = 0, cal_n16_band = 7, cal_n16_code = 39, cal_n16_fail = 0, bw_n12_mhz = 10.6, bw_n16_mhz = 10.54, pm_fixed_deg = 51.1, relock_us = 3.104.

Key figures with wire_scale = 2: cal_n12_band = 14, cal_n12_code = 41, cal_n12_fail = 0, cal_n16_band = 7, cal_n16_code = 39, cal_n16_fail = 0, bw_n12_mhz = 10.07, bw_n16_mhz = 10.46, pm_fixed_deg = 49.98, relock_us = 3.232.

### Fast transistors, passives high

**ring**: pass, 163 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/ring/spec/ring/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/ring --post 'python3 -m noscal7.benchpost ring'

| Row | Limit | Figure | Result |
|---|---|---|---|
| range_low | ≤ 3 | 1.673 GHz | pass |
| range_high | ≥ 4 | 11.25 GHz | pass |
| band_overlap | ≥ 0.001 | 1.024 GHz | pass |
| supply_pushing | ≤ 0.1 | 0.1085 %/% | stretch miss |
| midrail_cover_high | ≥ 4.4 | 9.274 GHz | pass |
| midrail_cover_low | ≤ 2.7 | 2.337 GHz | pass |
| midrail_cover_high_offset | ≥ 4.4 | 7.005 GHz | pass |
| midrail_cover_low_offset | ≤ 2.7 | 2.644 GHz | pass |
| kvco_lock_low | ≥ 6 | 6.72 GHz/V | pass |
| kvco_lock_high | ≤ 12 | 9.182 GHz/V | pass |

Key figures: f_low_ghz = 1.673, f_high_ghz = 11.25, overlap_min_ghz = 1.024, midrail_low_ghz = 2.337, midrail_high_ghz = 9.274, kvco_lock_min = 6.72, kvco_lock_max = 9.182, pushing_pct_per_pct = 0.1085.

**ldo**: pass, 29 s of CPU.

    signoff sim signoff/noscal7.toml ldo --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/ldo

| Row | Limit | Figure | Result |
|---|---|---|---|
| ldo_phase_margin | ≥ 45 | 69.47 deg | pass |

Key figures: f_mid = 5.256, kvco_ghz_per_v = 12.85, ldo_step_gain = 0.8289, overshoot_pct = 1.659, dropout = 0.09805, ldo_pm_deg = 69.47, ldo_crossover_mhz = 1179, noise_1mhz_nv = 1.574, noise_10mhz_nv = 1.497.

**buffer**: pass, 31 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/buffer/spec/buffer/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/buffer --post 'python3 -m noscal7.benchpost buffer'

| Row | Limit | Figure | Result |
|---|---|---|---|
| duty | 47 to 53 | 50.62 % | pass |

Key figures: duty_pct = 50.62, f_ghz = 4.754, power_mw = 0.1814.

**bias**: pass, 5 s of CPU.

    signoff sim signoff/noscal7.toml bias --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/bias

| Row | Limit | Figure | Result |
|---|---|---|---|
| vcm_cold_start | ≤ 5 | 0.0668 mV | pass |
| ilsb_r1_spread | 0.75 to 1.25 | 1.047 | pass |

Key figures: ibias_pump_ua = 8.725, ibias_ldo_ua = 5.527, vcm_v = 0.3656 to 0.3656, ir1_ratio = 1.047, vcm_error_first_trial_mv = 0.0668, power_uw = 111.4.

**pump**: pass, 14 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pump/spec/pump/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/pump

| Row | Limit | Figure | Result |
|---|---|---|---|
| pump_match | ≤ 5 | 0.8878 % | pass |

Key figures: ibias_ua = 8.713, i_lsb_ua = 1.473, mismatch_pct = 0.8878, net_charge_fc = 0.02444, power_uw = 78.18.

**pfd**: ran, 189 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/pfd/spec/pfd/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/pfd

Key figures: reset_pulse_ps = 45.27, pfd_delay_ps = 24.39, offset_check_ps = 0.005, pump_charge_0_fc = -0.0141, dead_zone_ps = 0, ovr_up_ok = 1, ovr_dn_ok = 1.

**divider**: ran, 209 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/divider/spec/divider/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/divider

Key figures: ratio_n12_f2800 = 12, ratio_n12_f4400 = 12, ratio_n13_f4400 = 13, ratio_n14_f4400 = 14, ratio_n15_f4400 = 15, ratio_n16_f2800 = 16, ratio_n16_f4400 = 16, ratio_n8_f4400 = 8, ratio_error_max_f2800 = 1.6e-05, ratio_error_max_f4400 = 0.000664, delay_ps = 37.82, fcnt_ratio = 16, fcnt_duty_pct = 49.86, power_uw = 20.42.

**loopfilter**: ran, 11 s of CPU.

    python3 -m noscal7.crossings rerun build/crossings/slow_cold/loopfilter/spec/loopfilter/ss_temp_-40.0_vdd_0.665 --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/crossings/fast_passives_high/loopfilter

Key figures: switch_ron_ohm = 11.01, c1_step_uv = -4.1, c1_droop_high_uv = 52.9, c1_droop_low_uv = -8.5.

**model**: pass, 610 s of CPU.

    signoff sim signoff/noscal7.toml model --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 -j 1 --out build/crossings/fast_passives_high/model

| Row | Limit | Figure | Result |
|---|---|---|---|
| bandwidth_n12 | 7.5 to 12.5 | 10.63 MHz | pass |
| bandwidth_n16 | 7.5 to 12.5 | 9.576 MHz | pass |
| phase_margin_fixed | ≥ 35 | 60.34 deg | pass |
| relock | ≤ 5 | 3.236 us | pass |
| jitter | ≤ 4 | 1.15 ps | pass |
| jitter_stretch | ≤ 3 | 1.15 ps | pass |
| bandwidth_n12 (wire_scale = 2) | 7.5 to 12.5 | 10.56 MHz | pass |
| bandwidth_n16 (wire_scale = 2) | 7.5 to 12.5 | 9.414 MHz | pass |
| phase_margin_fixed (wire_scale = 2) | ≥ 35 | 60.36 deg | pass |
| relock (wire_scale = 2) | ≤ 5 | 3.108 us | pass |
| jitter (wire_scale = 2) | ≤ 4 | 1.144 ps | pass |
| jitter_stretch (wire_scale = 2) | ≤ 3 | 1.144 ps | pass |
| bandwidth_n12_wire2x (wire_scale = 2) | 7.5 to 12.5 | 10.56 MHz | pass |
| bandwidth_n16_wire2x (wire_scale = 2) | 7.5 to 12.5 | 9.414 MHz | pass |
| phase_margin_fixed_wire2x (wire_scale = 2) | ≥ 35 | 60.36 deg | pass |
| jitter_wire2x (wire_scale = 2) | ≤ 4 | 1.144 ps | pass |

Key figures: cal_n12_band = 21, cal_n12_code = 28, cal_n12_fail = 0, cal_n16_band = 14, cal_n16_code = 28, cal_n16_fail = 0, bw_n12_mhz = 10.63, bw_n16_mhz = 9.576, pm_fixed_deg = 60.34, relock_us = 3.236.

Key figures with wire_scale = 2: cal_n12_band = 21, cal_n12_code = 28, cal_n12_fail = 0, cal_n16_band = 14, cal_n16_code = 28, cal_n16_fail = 0, bw_n12_mhz = 10.56, bw_n16_mhz = 9.414, pm_fixed_deg = 60.36, relock_us = 3.108.
