# Logic bench

The controller `noscal7_ctrl` runs in Icarus under cocotb, and the loop model (`noscal7/model.py`) takes the place
of the analog top. The harness in `tb/harness.py` drives `clk_ref` at 250 MHz. At every rising edge it samples the
controller's outputs, hands `band`, `pump_code`, `n_div`, `hold`, `ovr_en`, `ovr_up` and `ck_en` to a
`LoopModel` and advances the model by one reference period. The model returns the times at which `fcnt` toggles,
and the harness drives each toggle at its own time with 1 ps resolution, so the counter sees a real clock that is
asynchronous to `clk_ref`. The model's reference edges fall on the rising edges of `clk_ref`, delayed only by the
reference buffer.

Registers are written and read through the register port. Between accesses the port addresses `status`, so its
phase field is recorded every cycle along with every change of the outputs. The phases of a run (reset, wait,
search, check, gain_up, gain_down, divide, acquire, locked) are read from that record. Note that a write in the
first two cycles after `rst_n` rises is lost, because the release passes the controller's two synchroniser
stages. The harness waits three cycles before its first write.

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
| `make cal N=16 MODE=cal` | one cold start, calibration and lock at the design point, printing band, D, code, bandwidth, lock time and phases (`PARAMETERS=file.json` for other parameters) |

The bench prints each case's figures as `CASE_FIGURE = value` and `CASE_pass`, then `failures` and `cases`. A case
that raises is counted as a failure with its error in a `note:` line. The command exits non-zero only when the
simulation cannot run or leaves no results.

Other benches call the same harness through `noscal7.controller`:

| Function | Runs | Returns |
|---|---|---|
| `run_calibration(parameters, n, mode, folder, offset_s=0.0, cold=True)` | cold start, calibration in mode `cal` or `fixed`, lock | `band`, `d` (None in mode fixed), `code`, `cal_fail`, `locked`, `lock_time_s` (from reset release, None without lock), `release_s`, `phases`, `record`, `waveform` (vctrl and C1 at each reference edge) |
| `run_relock(parameters, folder, n_from=12, n_to=16)` | cold start and lock at `n_from`, then a write of `n_to` | `relock_s` (from the write to `locked`, None without lock), `phases` timed from the write, `band`, `d`, `code`, `cal_fail`, `first_lock_s`, `record`, `waveform` |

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
| `reset_outputs` | reset test | reset asserted 1 ns before the first sample, 32 cycles in reset, 400 after | no output and no `reg_rdata` bit is X or Z at any clock edge |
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
| `fcnt_phase_sweep` | S4 | analog offset 0 to 3.5 ns in eight steps, N = 12 and 16, from vcm | every bandwidth 7.5 to 12.5 MHz |
| `fixed_mode` | mode fixed | N = 16, mode fixed | no gain phase, code 24 (the register default), `locked`, no `cal_fail` |

The sweep's bandwidths come from the linearised loop (`model.open_loop_gain`) for every setting the sweep reaches,
and from the model's swept closed-loop response (`model.closed_loop_response`) for the lowest and the highest of
them, because the swept response takes about 5 s a setting. Both must hold. The cold-start cases print the linear
figure only. Note that the linear figure includes half a reference period of sampling delay, so it reads about 8%
above the swept response (9.36 against 8.63 MHz at N = 16 and code 27), which the linear loop without that delay
matches within 1%.

## Results

From `signoff sim signoff/noscal7.toml logic`, on the model at the design point (synthetic parameters, not
measured). The last run, with k_target at 90, read `failures = 0` and `cases = 15` and took 41 CPU seconds (44 s of wall
time). With 15 cases the bench took 63 to 81 CPU seconds over three earlier runs, at load averages of 9 to 14 on the
shared 8-core machine. The sweep takes about 40% of it.

| Case | Key figures | Result |
|---|---|---|
| `reset_outputs` | 865 samples, none X or Z | pass |
| `cold_start_n12` | band 9 (ideal 10), D 53, code 31, locked 3.70 us after release, 11.87 MHz (linear) | pass |
| `cold_start_n16` | band 4 (ideal 4), D 69, code 31, locked 3.67 us after release, 10.88 MHz (linear) | pass |
| `lowest_gain` | D 40 (exact 38.8), code 54 against 55.7, 3.0% | pass |
| `code_12` | D 139, code 12 against 11.7, 2.9% | pass |
| `code_12_high_pump` | D 134, code 12 against 12.2, 1.3% | pass |
| `code_55` | D 39, code 55 against 55.5, 0.8% | pass |
| `code_beyond_63` | D 31 (code 70 expected), `cal_fail`, code 20 | pass |
| `out_of_reach` | band 0 at 3.5 GHz, `cal_fail` after the band check, code 20 | pass |
| `relock` | 3.11 us from the write, band 4, code 32 | pass |
| `stuck_slow` | fcnt 2.70% slow, `lol` 0.35 us after the fault, no relock | pass |
| `stuck_at_release` | fcnt 1.25% slow, `locked` low over 4 us | pass |
| `early_n_write` | write taken at cycle 10, search 160 cycles after it and 170 after the release, band 4 | pass |
| `fcnt_phase_sweep` | D 51 to 53 at N = 12 and 68 to 69 at N = 16, codes 31 to 32, 10.88 to 11.87 MHz (linear), 9.88 to 10.69 MHz (swept) | pass |
| `fixed_mode` | band 4, code 24, locked 2.55 us after release, phase margin 58.2 degrees | pass |

In the relock case the phases start, from the write of N = 16: wait at 4 ns, search at 0.10 us (the short wait, since
the loop was locked), check at 1.01 us, gain at 1.32 us, divide at 2.49 us, acquire at 2.57 us and locked at
3.11 us.

`code_12_high_pump` first failed (D 178, code 8) because the design point limited the vcm buffer to 40 uA, below
the 49.5 uA test current at I_LSB 25% high. The built buffer delivers 1.0 mA or more at every corner, and the design
point now takes that. The design notes carry the record.
