# Logic bench

The controller `noscal7_ctrl` runs in Icarus under cocotb, and the loop model (`noscal7/model.py`) takes the place
of the analog top. The harness in `tb/harness.py` drives `clk_ref` at 250 MHz. At every rising edge it samples the
controller's outputs, hands `band`, `pump_code`, `n_div`, `hold`, `ovr_en`, `ovr_up`, `ck_en`, `azs`, `azh` and
`frac_mode` to a `LoopModel` and advances the model by one reference period. The model returns the times at which
`fcnt` toggles and `fdiv` rises, and the harness drives each edge at its own time with 1 ps resolution, so the
counter and the modulator see real clocks that are asynchronous to `clk_ref`. `fdiv` is driven high for 1 ns (less
if the next rise comes sooner), and a rise that would land on a `clk_ref` edge is moved 1 ps later. The model's
reference edges fall on the rising edges of `clk_ref`, delayed only by the reference buffer.

In fractional mode the model needs each cycle's modulus at the divider crossing that starts the cycle, which it
reaches up to one reference period ahead of the simulator. So the harness runs its own `noscal7.mash.Mash` on the
fraction and N it has written, and hands the model N + y through `LoopModel.modulus`. It starts that modulator when
it sees `hold` fall with `frac_mode` high, at the `clk_ref` edge that raises the controller's run request. The
first `fdiv` rise after that edge is edge 0 of the run, edges 0 to 2 start cycles of N, and edge k from 3 on starts a
cycle of N + y[k − 3], as the controller's two synchroniser stages and its clear edge give it. At every rise from
edge 0 until `hold` rises again the harness reads `n_div` just before it drives `fdiv` high, which is the modulus
of the cycle that the edge starts, and compares it with what the model took. A difference fails the case at its
next clock edge with the edge and both values, so the model never runs on a sequence that the RTL does not make.
Outside a run the model takes N from `n_div`, as it always has.

Registers are written and read through the register port. Between accesses the port addresses `status`, so its
phase field is recorded every cycle along with every change of the outputs. The phases of a run (reset, wait,
search, check, gain_up, gain_down, divide, acquire, locked) are read from that record. Note that a write in the
first two cycles after `rst_n` rises is lost, because the release passes the controller's two synchroniser
stages. The harness waits three cycles before its first write. `ck_en` rises on the third edge, one after the logic
leaves reset, so the phase called reset in a record lasts one cycle longer than the logic's reset.

Every case starts cold unless the table says otherwise. The model starts with vctrl and the C1 node at 0 V, vcm
follows the parameters' settling curve from the start of the supply ramp, and reset is held for 250 cycles (a 1 us
ramp). The parameters come from `model.design_point()`, with the overrides the table names. The bench has no corner.

For the fcnt phase sweep the analog side is delayed against `clk_ref` by a fraction of a period, as a clock tree
would delay it. The model takes the controls sampled at each edge from its own time of that edge, so `ck_en`,
the ring and `fcnt` all move by the offset. Shifting only the model's time origin would not move `fcnt`, because the
divider starts counting when `ck_en` rises, and that edge comes from `clk_ref`.

## Running it

| Command | What it does |
|---|---|
| `signoff sim signoff/noscal7.toml logic` | the whole bench (bench `logic`, command `python3 -m tb.logic`) |
| `python3 -m tb.logic relock stuck_slow` | some cases only, in `build/logic` |
| `make cal N=16 MODE=cal` | one cold start, calibration and lock around the model of `CORNER` (the model bench characterises it first), printing band, D, code, bandwidth, phase margin, lock time and phases (`PARAMETERS=file.json` for parameters already made, `PARAMETERS=design` for the design point) |

The bench prints each case's figures as `CASE_FIGURE = value` and `CASE_pass`, then `failures` and `cases`. A case
that raises is counted as a failure with its error in a `note:` line. The command exits non-zero only when the
simulation cannot run or leaves no results.

Other benches call the same harness through `noscal7.controller`:

| Function | Runs | Returns |
|---|---|---|
| `run_calibration(parameters, n, mode, folder, offset_s=0.0, cold=True, fraction=None)` | cold start, calibration in mode `cal` or `fixed`, lock | `band`, `d` (None in mode fixed), `code`, `cal_fail`, `locked`, `lock_time_s` (from reset release, None without lock), `release_s`, `phases`, `record`, `waveform` (vctrl and C1 at each reference edge), `fraction`, `modulus_checked` (the `fdiv` edges whose `n_div` was compared) |
| `run_relock(parameters, folder, n_from=12, n_to=16, mode="cal", tail_cycles=0, lock_cycles=16, fraction=None)` | cold start and lock at `n_from`, `lock_cycles` in lock, then a write of `n_to`, and `tail_cycles` after the relock | `relock_s` (from the write to `locked`, None without lock), `phases` timed from the write, `band`, `d`, `code`, `cal_fail`, `first_lock_s` (from reset release), `write_s`, `record`, `waveform`, `fraction`, `modulus_checked` |

A `fraction` F (0 to 65535) writes `frac_lo`, `frac_hi` and `frac_en` before N, so both runs lock in fractional mode
on N + F/2^16, and None leaves integer mode. With a fraction N must be 12 to 15, or 16 with F = 0, and the parameters
must carry `r1_frac`. Either is checked before the simulation starts and raises `ValueError`.

Both build the RTL and run Icarus in `folder`. The parameters reach the simulation as a JSON file named by
`NOSCAL7_PARAMETERS`, and the result comes back as `folder/result.json`. A failed build or simulation, or a missing
or garbled result, raises `SimulationError` with the log to read.

## Cases

The ideal band is the model's `band_for`, which is the band that locks nearest vcm. The ideal code is
24 x 90 x N / (16 D), unrounded, with D taken from the exact frequencies of the two gain phases. Those are measured
from the `fcnt` toggles, so the ideal carries no count quantisation. The code from its own count is the same
formula with the controller's `gain_count`, rounded, which checks the divider.

| Case | Finding | Setup | Pass when |
|---|---|---|---|
| `reset_outputs` | reset test, M11 | reset asserted 1 ns before the first sample, 32 cycles in reset, 400 after | no output and no `reg_rdata` bit is X or Z at any clock edge, and `ck_en` rises on the third edge after `rst_n`, one after the logic leaves reset |
| `cold_start_n12`, `cold_start_n16` | R1, R3, L4 | design point, N = 12 and 16 | band within one step of the ideal, `locked`, no `cal_fail` |
| `lowest_gain` | R4 | `kvco_scale` set for D near 37, N = 16 | code within 6% of the ideal and equal to the code from its own count, `locked` |
| `code_12` | R10 | R1 50% high, `kvco_scale` for code 12, N = 12 | code 12, and as for `lowest_gain` |
| `code_12_high_pump` | R10, L5 | I_LSB 50% high, `kvco_scale` for code 12, N = 12 | as for `code_12` |
| `code_55` | R10 | `kvco_scale` for code 55, N = 16 | code 55, and as for `lowest_gain` |
| `code_beyond_63` | R10 | `kvco_scale` for code 70, N = 16, `fixed_code` written to 20 | `cal_fail` and code 20 |
| `out_of_reach` | R6 | every band 30% slow (`frequency_scale=0.7`), N = 16, `fixed_code` 20 | band 0, `cal_fail` and code 20 |
| `relock` | R5 | lock at N = 12, then N = 16 written | locked within 5 us of the write, band within one step, no `cal_fail` |
| `stuck_slow` | S1 | lock at N = 16, then the band's curve capped 2.7% below 4.0 GHz | `locked` low and `lol` set, `locked` not asserted again in the next 640 cycles, with `fcnt` measured 2.7% slow |
| `stuck_at_release` | S1 | N = 16, the band's curve capped at 3.95 GHz when the loop is released | `locked` never asserted in 1000 cycles, with `fcnt` measured 1.25% slow |
| `early_n_write` | S2 | N = 16 written ten cycles after reset release, C1 from 0 V | first band trial at least 160 cycles after the write and after the release, band within one step, `locked` |
| `fcnt_phase_sweep` | S4, M7 | analog offset 0 to 3.5 ns in eight steps, N = 12 and 16, from vcm | every bandwidth 7.5 to 12.5 MHz, an odd D among the 16 runs, and D within 2 over the eight runs at each N |
| `fixed_mode` | mode fixed | N = 16, mode fixed | no gain phase, code 24 (the register default), `locked`, no `cal_fail` |
| `count_accuracy` | M7 | cold start at N = 16, and N = 13 from vcm with the analog side 1.5 ns late, each run to lock and 16 windows on | every search, check and gain count and every lock window within one count of f·T/8, at least 5, 1, 2 and 8 of them a run, an odd count, no empty snapshot, both runs locked |
| `test_code_write` | M9 | N = 16, `test_code` written to 48 100 cycles into the gain calibration | the pump ran at 24 throughout, the code equals the rounded 24 x 90 x N / (16 D) from its own D, the register reads 48, `locked`, no `cal_fail` |
| `lock_timeout` | lock timeout | N = 16, the band's curve capped at 3.95 GHz at the release, `auto_relock` clear | `lol` rises 1024 to 1056 cycles after the release (the end of the 32nd window), `locked` never, and the loop stays released for 500 cycles more |
| `lock_timeout_relock` | lock timeout | as `lock_timeout` with `auto_relock` set, the cap lifted when `lol` rises | `lol` at the timeout, the first band trial at least 160 cycles after it, `locked` again on a band within one step, `lol` still set, no `cal_fail` |
| `auto_relock_slow` | M8 | `auto_relock` set, lock at N = 16, then the band's curve capped 3% below 4.0 GHz, the cap lifted at the first band trial | `fcnt` measured 3% slow, at least 160 cycles from `lol` to the first trial, `locked` again on a band within one step, `lol` still set |
| `start_restart` | M8 | lock at N = 16, then 1 written to `start` | `locked` falls, the first trial 48 cycles after the write (the short wait, since the loop was locked), `locked` again on a band within one step, `ctrl` reads 0, no `lol`, no `cal_fail` |
| `lol_clear` | M8 | lock at N = 16 without `auto_relock`, the band's curve capped 2.7% slow until `lol` rises, then restored | the loop locks again with `lol` still set, a `status` write of 0 leaves it set, a write of bit 1 clears it, and over 600 cycles it stays clear, `locked` stays high and the sequence does not restart |
| `gain_dropout` | M10 | every band's curve flat, as with the regulator in dropout, scaled so that band 4 sits at exactly 4.0 GHz, N = 16, `fixed_code` 20 | D of 0, so `cal_fail` without a division, and code 20 |
| `code_below_one` | M10 | N = 16, `k_target` written to 1, `fixed_code` 20 | a division (its code about 0.33), `cal_fail` and code 20 |
| `check_miss_fast` | M10 | every band three times as fast (`frequency_scale=3.0`), N = 16, `fixed_code` 20 | band 31, `cal_fail` after the band check, no gain phase, code 20 |
| `autozero_cold_start` | auto-zero | 30 mV of buffer offset, N = 16 from reset without a write; after lock, N written and reset asserted 20 cycles into the hold | the wait of reset as in the sequence, C1 within 2 mV of vcm plus the offset at the end of the sample and of vcm when the first trial counts, `azs` and `azh` low in the cycle after reset is asserted with `hold` high, no `lol` |
| `autozero_n_write` | auto-zero | 30 mV of offset, lock at N = 12, then N = 16 written | both waits as in the sequence (160 after the first write, 48 after the second), C1 as above, the search, check, gain and division between sample and release, relock within 5 us, no `lol` |
| `autozero_lol` | auto-zero | 30 mV of offset, as `auto_relock_slow` | the 160-cycle wait from the edge that sets `lol` as in the sequence, C1 as above, `locked` again |
| `autozero_write_in_hold` | auto-zero | 30 mV of offset, N = 16 written again 40 cycles into the gain calibration | `azh` falls at the write, the 160-cycle wait from it as in the sequence, C1 as above, `locked` |
| `frac_target_code` | fractional mode | cold start at N = 12 + 58982/2^16 (12.9), `k_frac` written to 90 | the band equals the one that the five trial counts give against 4(N + F/2^16) (`search_band`) and lies within one step of the ideal, the pump ran at 12 throughout, the code equals round(12 · 90 · N16 / (256 D)) from its own D and lies within 6% of the ideal, `locked` held for 32 windows on N + F/2^16 within 0.1%, the registers read back, no `cal_fail` |
| `frac_lock_detect` | fractional mode | cold start at N = 14 + 21845/2^16, 57.33 counts a window | `locked`, held for 32 windows without `lol`, every lock window within one count of f·T/8, no empty snapshot, the VCO on N + F/2^16 within 0.1% |
| `frac_write_in_lock` | fractional mode | lock at N = 13 + 1/2, then `frac_lo` and 64 cycles later `frac_hi` of 43690 (2/3) written | the low byte alone leaves the loop locked and reads back the old byte, the high byte restarts with the 48-cycle wait, `locked` again within 5 us on N + 2/3 within 0.1% for 16 windows, band within one step, both bytes read 43690, no `lol` |
| `frac_mode_switch` | fractional mode | integer lock at N = 14, F = 21845 written, then `frac_en` set and later cleared | the fraction write leaves the loop locked, each switch restarts with the 48-cycle wait, `frac_mode` changes twice and only between rows where `hold` was already high, each lock holds 16 windows on its own N within 0.1% with the code from its own D (12 and `k_frac` in fractional mode, 24 and `k_target` in integer mode), `status` shows the mode, and `n_div` stays at 14 after the return |
| `frac_zero` | fractional mode | cold start at N = 16 with `frac_en` and F = 0 | fractional mode all the same (`status`, the pump at 12, the code from its own D with `k_frac`), `n_div` takes more than one value and stays within 13 to 20, `locked` held for 32 windows on 16 f_ref within 0.1%, no `lol` |

`count_accuracy` reads each count where the controller takes it, on the controller's own `measure_count` and
`sample_count` with their strobes (`CountLog` in `tb/harness.py`), so a fault between the counter and the
controller fails it (review P4). At each rising edge of `clk_ref` it notes the edges at which the counter's window
enable rises and falls, the count each window returns, and the edge of each snapshot request with the running total
it returns. The expected count of a window of T is
f·T/8, with f the mean frequency of the harness's `fcnt` toggles over the window (`Harness.frequency`). A lock
window is the difference of two running totals, modulo 1024. Since both counters count the edges between the same
two `clk_ref` edges, each count is the number of `fcnt` edges in the window and lies within one count of f·T/8.

The auto-zero cases read `azs` and `azh` from the record. A wait is as in the sequence when, from the edge that
restarts it (the write, the edge that sets `lol`, or the edge one before `ck_en` rises after reset), the buffer
tracks for exactly 60 cycles and samples for exactly 100 (24 and 24 in the 48-cycle wait), has both high for
exactly one cycle, which must be the first cycle of the search, then holds until the edge that opens `hold` and
tracks from that same edge. Over the whole record the states must change only from track to sample, sample to
both high, both high to hold and hold to track, and both must be low in every row with `ck_en` low. The cases
run the design point with a buffer offset of 30 mV (`vcm_offset`), so the model's C1 shows that the states reach
the model through the harness. It must sit at vcm plus 30 mV in the last cycle of the sample and at vcm when the
first trial starts counting. The checks are `autozero_misses`, `autozero_order` and `autozero_in_reset` in
`noscal7/controller.py`.

In `gain_dropout` the flat level is put at exactly 16 f_ref, so that both gain windows hold exactly 256 edges and
D is 0. At any other level the two counts differ by quantisation alone, and D would be −1, 0 or +1, and +1 leads
to a code beyond 63 instead. In `check_miss_fast` the design point's band 31 is the slowest band, at 1.59 GHz
(bands fall from 5.0 GHz at band 0), so a scale of 1.3 would leave it at 2.06 GHz, below the target. A scale of 3.0
puts band 31 at 4.75 GHz, 18.9% above 4.0 GHz. The timeout cases cap the band at the release as
`stuck_at_release` does, because a loop released at fixed code 1 (18 degrees of phase margin, crossover 0.6 MHz)
locks in the model within 2 us of the release and cannot show the timeout.

The fractional cases run the design point with `r1_frac` set to 3.0 kOhm, both 1.5 kOhm segments of R1 in series,
as a design value, because the design point carries no measured R1 of fractional mode (`R1_FRAC` in `tb/cases.py`).
Their frequency is the mean over the lock windows from the `fcnt` toggles. The modulator's own phase moves the
toggles by up to about 2 VCO periods, about 0.06% of a 4 us span, so the cases allow 0.1%, which still tells apart a
fraction that is off by 1/64. Every fractional case also passes the harness's check of `n_div` on every `fdiv` edge
of its runs. `frac_target_code` uses N = 12.9 and `k_frac` = 90 so that both the band and the code depend on the
fraction. Its target of 51.6 counts puts the trial that reads 51 below it, where 4·12 = 48 would keep it, and its
code of 15 would be 14 with N rounded to 12.

The sweep's bandwidths come from the linearised loop (`model.open_loop_gain`) for every setting the sweep reaches,
and from the model's swept closed-loop response (`model.closed_loop_response`) for the lowest and the highest of
them, because the swept response takes about 5 s a setting. Both must hold. The cold-start cases print the linear
figure only. Note that the linear figure includes half a reference period of sampling delay, so it reads about 8%
above the swept response (9.36 against 8.63 MHz at N = 16 and code 27), which the linear loop without that delay
matches within 1%.

## Results

At commit e726787, where `n_div` comes from the modulator's flip-flop in both modes, `signoff sim
signoff/noscal7.toml logic` read `failures = 0` and `cases = 34` in 69 CPU seconds on the same model, and the table
below gives its figures. Three integer cases read otherwise than at 41d0bcb, all from the later arrival of a new N
at the divider (see the relock phases below): `relock` 3.34 us (3.21 before), `autozero_n_write` 3.33 us (3.20) and
`count_accuracy` 11 odd counts (10). The fractional cases read the same, but for the integer lock of
`frac_mode_switch` at −0.08 ppm (−0.09).

At commit 41d0bcb, which adds the fractional mode, `signoff sim signoff/noscal7.toml logic -j 1 --out
build/logic_check` read `failures = 0` and `cases = 34` in 84 CPU seconds (85 s of wall time on the shared
machine), on the model at the design point (synthetic parameters, not measured), with `r1_frac` of 3.0 kOhm for the
fractional cases. By the simulator's own times the five fractional cases took 12.5 s of it. The 29 earlier cases
printed exactly the figures of the run of f1f3286. `python3 -m tb.logic` on a copy of the parent commit 89c4cb4, run in
on the same machine just before, printed the same lines for them in 63 CPU seconds, so driving `fdiv` costs the integer cases
about a tenth more time and changes none of their figures.

From `signoff sim signoff/noscal7.toml logic -j 1 --out build/logic_check` at commit f1f3286, on the model at the
design point (synthetic parameters, not measured). The run read `failures = 0` and `cases = 29` and took 57 CPU
seconds (56 s of wall time, with two model benches running beside it on the shared 8-core machine). By the
simulator's own times the four auto-zero cases took 4.7 s of it, `count_accuracy` 2.1 s and the sweep 10.7 s. At
commit d0d491c, before the auto-zero, the same command read 0 failures in 25 cases in 47 CPU seconds, and at
commit 5578890 the same cases took 41, so the run-to-run spread on the shared machine is about as large as the
new cases' share.

| Case | Key figures | Result |
|---|---|---|
| `reset_outputs` | 865 samples, none X or Z, `ck_en` high from the third edge | pass |
| `cold_start_n12` | band 10 (ideal 10), D 52, code 31, locked 3.70 us after release, 10.99 MHz (linear) | pass |
| `cold_start_n16` | band 3 (ideal 4), D 73, code 30, locked 3.68 us after release, 11.63 MHz (linear) | pass |
| `lowest_gain` | D 36 (exact 36.7), code 60 against 58.9, 1.9% | pass |
| `code_12` | D 138, code 12 against 11.7, 2.9% | pass |
| `code_12_high_pump` | D 140, code 12 against 11.7, 2.9% | pass |
| `code_55` | D 39, code 55 against 55.5, 0.8% | pass |
| `code_beyond_63` | D 30 (code 70 expected), `cal_fail` after the division, code 20 | pass |
| `out_of_reach` | band 0 at 3.5 GHz, `cal_fail` after the band check, code 20 | pass |
| `relock` | 3.34 us from the write, band 4, code 32 | pass |
| `stuck_slow` | fcnt 2.70% slow, `lol` 0.35 us after the fault, no relock | pass |
| `stuck_at_release` | fcnt 1.25% slow, `locked` low over 4 us | pass |
| `early_n_write` | write taken at cycle 10, search 160 cycles after it and 170 after the release, band 3 | pass |
| `fcnt_phase_sweep` | D 51 to 53 at N = 12 (bands 9 and 10) and 68 to 69 at N = 16 (band 4), spreads 2 and 1, 11 of 16 D odd, codes 31 to 32, 10.88 to 11.87 MHz (linear), 9.88 to 10.69 MHz (swept) | pass |
| `fixed_mode` | band 3, code 24, locked 2.43 us after release, phase margin 58.4 degrees | pass |
| `count_accuracy` | 10 search, 2 check, 4 gain and 40 lock-window counts, worst 0.77, 0.61, 0.63 and 0.98 count, 11 odd, no empty snapshot | pass |
| `test_code_write` | write 0.77 us before the division, pump at 24 throughout, D 73, code 30 (48 would have given 59.2) | pass |
| `lock_timeout` | fcnt 1.25% slow, `lol` 1031 cycles (32.2 windows) after the release, `locked` never | pass |
| `lock_timeout_relock` | `lol` after 1031 cycles, first trial 160 cycles later, locked again 3.65 us after `lol` on band 4 | pass |
| `auto_relock_slow` | fcnt 3.00% slow, `lol` 0.26 us after the fault, first trial 160 cycles after `lol`, locked again 3.78 us after `lol` on band 4 | pass |
| `start_restart` | first trial 48 cycles after the write, locked again 3.20 us after it, band 4, code 31, no `lol` | pass |
| `lol_clear` | `lol` set through the relock and a write of 0, clear after a write of bit 1 and for 600 cycles on | pass |
| `gain_dropout` | band 4 flat at 4.000 GHz, D 0, no division, `cal_fail`, code 20 | pass |
| `code_below_one` | D 73, code 0.33 from the count, `cal_fail` after the division, code 20 | pass |
| `check_miss_fast` | band 31 at 4.75 GHz (18.9% fast), `cal_fail` after the band check, code 20 | pass |
| `autozero_cold_start` | track 60, sample 100, both high 1, hold 617 cycles, C1 at +29.95 and -0.03 mV, both low and `hold` high after reset, locked 3.66 us after release | pass |
| `autozero_n_write` | first wait 60, 100, 1 and 621 cycles, the wait after the write 24, 24, 1 and 617, C1 at +30.00 and 0.00 mV, relock 3.33 us | pass |
| `autozero_lol` | 60, 100, 1 and 619 cycles from `lol`, first trial 160 cycles after it, locked again 3.66 us after it | pass |
| `autozero_write_in_hold` | `azh` falls at the write, then 60, 100, 1 and 618 cycles, locked | pass |
| `frac_target_code` | trial counts 38, 51, 63, 56 and 53 against 51.6, band 8 (from the counts 8, ideal 8), pump at 12, D 57 (exact 55.8), code 15 from the count, 3.9% below the ideal 15.6, locked 3.71 us after release, 32 windows, frequency −3 ppm, 1178 `fdiv` edges checked | pass |
| `frac_lock_detect` | band 6 (ideal 6), code 8, locked 0.67 us after the release, 37 lock windows, worst 0.67 count, 32 windows without `lol`, frequency −0.5 ppm, 1193 edges checked | pass |
| `frac_write_in_lock` | locked through the low byte, which reads 0 until the commit, first trial 48 cycles after the high byte, locked again 3.22 us after it on band 6 (ideal 7), code 8, frequency −12 ppm, 879 edges checked over two runs | pass |
| `frac_mode_switch` | both switches 48-cycle waits, `frac_mode` changed twice, both in hold, fractional lock 3.35 us after the switch with D 61 and code 8, integer lock 3.22 us after the switch back with D 61 and code 31, frequency −0.9 and −0.1 ppm, `n_div` at 14 only after the return | pass |
| `frac_zero` | band 4 (ideal 4), pump at 12, D 68, code 8, `n_div` from 14 to 18 with a mean of 16.0009 over the run, 32 windows, frequency +5 ppm, 1169 edges checked | pass |

Since `ck_en` now rises one cycle after the logic leaves reset (review M11), the divider starts at another phase of
the ring, and the cold start at N = 16 now reads band 4 at 62 counts (exact 62.6) and band 3 at 66 (exact 66.2). The
tie keeps band 3, one step from the ideal, with D 73 and code 30 instead of band 4, D 69 and code 31. The bench
allows one step, which is the search's resolution, and `tests/test_controller.py` now does the same.

In the relock case the phases start, from the write of N = 16: wait at 4 ns, search at 0.19 us (the short wait, since
the loop was locked), check at 1.10 us, gain at 1.41 us, divide at 2.59 us, acquire at 2.67 us and locked at
3.34 us. The 48-cycle short wait added 96 ns to the 3.11 us of the 24-cycle wait before the auto-zero, and the
gain windows now fall at another phase of `fcnt`, so the code reads 32 where it read 31, within the quantisation
of the count. Since `n_div` comes from the modulator's flip-flop in integer mode too, a new N reaches the divider
up to one `fdiv` cycle later than it did, the loop is released at another divider phase, and `locked` rises one
lock window later than the 3.21 us that the case read before.

`code_12_high_pump` first failed (D 178, code 8) because the design point limited the vcm buffer to 40 uA, below
the 49.5 uA test current at I_LSB 25% high. The built buffer delivers 1.0 mA or more at every corner, and the design
point now takes that. The design notes carry the record.

## Planted fault

`tests/faults/even_count.patch` (for `patch -p1` from the project's root) clocks the fall counter in
`rtl/noscal7_fcnt_counter.sv` by `fcnt` instead of `~fcnt`. Both counters then count the rising edges, so every
count is twice the rising-edge count and always even. On a copy of commit f1f3286 with the patch applied,
`python3 -m tb.logic` read `failures = 3` of 29 (57 CPU seconds), and the same commit without it read
`failures = 0` (the run above). The figures below are those of that run, and they are the same as on a copy of
commit d0d491c, where `signoff sim signoff/noscal7.toml logic` read 3 failures of 25. The odd-count checks catch
it whatever the bands. On a copy of commit 17670b1 with the patch, `python3 -m tb.logic` read `failures = 4` of 34
(86 CPU seconds): the same three cases and `frac_lock_detect`, whose lock windows reached 1.34 counts off with no odd
count among them. On a copy of e726787 with the patch, `signoff sim signoff/noscal7.toml logic` read the same four
failures of 34 with the same figures (69 CPU seconds).

| Case | Figures with the fault |
|---|---|
| `fcnt_phase_sweep` | no odd D in 16 runs, D 52 to 54 at N = 12, and at N = 16 D 70 on band 4 and 74 on band 3 (spread 4) |
| `count_accuracy` | no odd count, worst errors 1.77 (search), 1.18 (check) and 1.50 (gain) counts |
| `code_55` | D 40 against 39.0 exact, code 54 against 55 |

## Checks of the checks

These faults were planted on scratch copies of the project and never committed. Each was run with
`python3 -m tb.logic` and the cases named.

| Fault on the copy | Cases run | Result |
|---|---|---|
| `azs` falls on the edge that raises `azh`, so sample goes straight to hold (copy of 2ca493c) | the four auto-zero cases | all four fail, with sample to hold at the end of each wait |
| `azs` falls one edge before `azh` rises, so both are low for a cycle between sample and hold (copy of 2ca493c) | the four auto-zero cases | all four fail, with sample to track and track to hold |
| bit 0 of `measure_count` cleared where the controller takes it from the counter (copy of 2ca493c) | `count_accuracy` | fails, worst errors 1.41 (search), 1.63 (check) and 1.37 (gain) counts, 3 odd counts, all of them lock windows |
| the same fault, with `CountLog` of commit c8b6e80, which read the counts inside the counter | `count_accuracy` | passes, worst errors 0.77, 0.63 and 0.63 counts and 12 odd counts |

The last two rows are review P4. Before the change the case read the count on the counter's own port, upstream of
the fault, so it could not see it. Each auto-zero case checks the whole order and the overlap at its own restart,
so a wrong order fails every one of them and not only the case written for it.

The fractional cases were checked the same way, on copies of commit 41d0bcb with one change each to
`rtl/noscal7_ctrl.sv`, running the five fractional cases.

| Fault on the copy | Cases that fail | What they read |
|---|---|---|
| the band search compares the count with 4·N, without the fraction (copy of daf13c3, where the comparison takes 4N rounded down) | `frac_target_code` | band 9 against 8 from its own counts (38, 51, 43, 47, 49 against 51.6) and an ideal of 8 |
| the lock line adds 4·N a window, without the fraction | `frac_target_code`, `frac_lock_detect`, `frac_write_in_lock`, `frac_mode_switch` | no lock, `lol` from the timeout; `frac_zero` passes, since its line lacks only the 2^−16 of the dither |
| N rounded to a whole number in the gain code | `frac_target_code` | code 14 where its D of 57 gives 15 |
| the pump at the whole test code in fractional mode | `frac_target_code`, `frac_mode_switch`, `frac_zero` | the pump at 24, D 110 and code 16 at N = 12.9 |
| a write of `frac_hi` does not restart | `frac_write_in_lock` | no restart, the loop left on 13.5 (−12192 ppm), `locked` lost three windows later and `lol` set |
| a change of `frac_en` does not restart | `frac_mode_switch` | no relock into fractional mode |
| `frac_mode` taken on the edge of the `ctrl` write, together with `hold` | `frac_mode_switch` | two changes of `frac_mode`, neither with `hold` high before it |
| fractional mode only for a fraction other than 0 | `frac_zero` | `frac_mode` low, the pump at 24, band 3 and code 30 |
| the modulator's run request through one synchroniser stage | all five | the harness's `n_div` check, for example edge 3 of the run reading 15 where the model divided by 12 |

