# noscal7

noscal7 is the sampling-clock PLL of a time-interleaved ADC in a 7 nm receiver. It multiplies a 250 MHz reference
by N = 12 to 16 to make a 3.0 to 4.0 GHz clock, in an integer-N charge-pump loop of about 10 MHz bandwidth. The
oscillator is a three-stage single-ended inverter ring on a supply that a PMOS LDO regulates from the control
voltage, with a 5-bit switched-capacitor band bank. Two calibrations run before every lock: a band search by
frequency counting with vctrl held at mid-rail, and a two-point estimate of the loop gain that sets the pump's 6-bit
DAC so that the bandwidth holds over N and PVT. It is a pre-layout design on the ASAP7 predictive FinFET kit. The
circuits are hand-written SPICE and the scripts are Python.

```
ref 250 MHz -> refbuf -> PFD -UP/DN-> pump -> vctrl -+- R1 - C1 -+      +-----> LDO -vreg-> ring -> buffer -> ck_out (ADC)
                          ^  ^ override    6-bit code |  hold sw -> vcm  |  C2          ^ band[4:0]   |
                          |  +----------+             +------------------+                            v
                          +---- fdiv <--+---- divider (4 x TSPC 2/3, N = 12..16) <------------ ck_div -+
                                              +-- fcnt = f/16 -> controller (rtl/): sequencer, band search,
                                                                 gain calibration, lock detect, registers
bias (constant-gm): I_LSB and amplifier currents, vcm = VDD/2 buffered
```

## Results

Every figure comes from the schematic: ASAP7 FinFETs with ideal R and C scaled per corner and estimated wire loads,
no layout. The ring, buffer, ldo and bias rows are transistor runs of those blocks (`signoff sim
signoff/noscal7.toml BENCH --corner C`). The bandwidth, phase-margin and relock rows come from the loop model,
characterised from the transistor blocks at each corner and run with the controller RTL in Icarus around it (model
bench). The lock, spur and power rows come from the whole transistor top closed on itself (loop bench), and the
agreement row compares the model, started from the same release state, with that run. The logic rows come from the
cocotb bench at the model's design point. Random jitter is not estimated yet, and no figure here is one. Where a
cell names fewer corners or temperatures than the row holds at, the others were not run for this table;
`signoff run` runs them all.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| lowest frequency reached | at most 3.0 GHz | 1.78 GHz | ff, 25 C | ring bench |
| highest frequency reached | at least 4.0 GHz | 7.07 GHz | ss, 125 C | ring bench |
| smallest overlap of adjacent bands | at least 1 MHz | 574 MHz | tt, 125 C | ring bench |
| band 0 at vcm - 60 mV (project row) | at least 4.4 GHz | 4.48 GHz | ss, -40 C | ring bench |
| band 31 at vcm + 60 mV (project row) | at most 2.7 GHz | 2.62 GHz | ff, -40 C | ring bench |
| Kvco at the lock point (project rows) | 6 to 12 GHz/V | 4.60 to 13.28 GHz/V, **not met** | tt, 125 C and ss, -40 C | ring bench |
| supply pushing (stretch) | at most 0.1 %/% | 0.058 %/% | ss, -40 C | ring bench |
| output duty cycle, no trim | 47 to 53% | 50.0 to 50.8%, doubled wires included | every corner and temperature | buffer bench |
| LDO phase margin (project rows) | at least 45 deg | 52.0 deg (59.8 to 88.2 deg at the corners) | ff with R +20% and C -20% | ldo bench |
| LDO noise referred to vctrl, 1, 3 and 10 MHz, 125 C (project rows) | at most 3 nV/rtHz | 6.40 to 8.94, 3.60 to 4.01 and 2.48 to 3.13 nV/rtHz, **not met** | tt, ss, ff at 125 C | ldo bench |
| vcm error at the first band trial after a cold start (project row) | at most 5 mV | 0.06 mV | ss | bias bench |
| I_LSB*R1 against nominal (project row) | 0.75 to 1.25 | 0.937 to 1.070 | corners and temperature ends | bias bench |
| bandwidth after calibration, N = 12 | 7.5 to 12.5 MHz | 9.48 MHz (tt), 8.04 MHz (ff), not measured at ss | tt, ss, ff | model bench |
| bandwidth after calibration, N = 16 | 7.5 to 12.5 MHz | 7.97 MHz (tt), 9.97 MHz (ff), not measured at ss | tt, ss, ff | model bench |
| phase margin at the fixed code 24 | at least 35 deg | 58.8 deg (tt), 53.0 deg (ff), not measured at ss | tt, ss, ff | model bench |
| relock N = 12 to 16 | at most 5 us | 3.24 us (tt), 3.10 us (ff), not measured at ss | tt, ss, ff | model bench |
| lock error, last 16 reference cycles of a settled run | at most 10 ps | 0.253 ps (tt, settled at 368.5 ns), 0.147 ps (ss, settled at 248.5 ns) | tt, ss | loop bench, 460 ns |
| reference spur | at most -35 dBc | -82.0 dBc (tt), -83.2 dBc (ss) | tt, ss | loop bench, 460 ns |
| power at 4.0 GHz | at most 20 mW | 2.35 mW | tt | loop bench, 460 ns |
| model against transistors, phase-step response | at most 20% | 28.9% (ss), 19.2% (tt), **not met** | ss | loop bench, 460 ns |
| logic bench failures and cases | 0, at least 8 | 0 of 15 | design point | logic bench |
| random jitter | at most 4 ps | not built yet | | |
| duty under mismatch | 47 to 53% | not built yet (mismatch bench) | | |
| flow slack and routing | | not built yet (the controller RTL is built, `make lint` is clean) | | |

The loop rows above come from `signoff sim signoff/noscal7.toml loop --corner tt` and `--corner ss` on the present
tree (460 ns after the release). At tt the band search picks band 9 and the gain estimate code 26, the run starts
43.6 ps off and settles at 368.5 ns with window means of -5.93 and -5.56 ps. At ss it picks band 6 and code 34. The
ff run had not finished when this table was written, and no CI run of the present tree completed.

`doc/lock_transient_tt.png` shows vctrl, the C1 node and the phase error of the transistor run with the model's
response from the same release state, and `doc/ring_tuning_tt.png` the ring's 32 tuning curves at tt.
`doc/loop.md` describes the loop bench, the model and the bring-up on behavioural stand-ins, `doc/controller.md`
the controller, `doc/logic_bench.md` the logic bench, `doc/design_review.rst` the review findings and the tests that
cover them, and `doc/design_notes.md` the failures met on the way.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog 13, Verilator and
Yosys with `read_slang`, Python 3 with the packages in `requirements.txt` (cocotb among them), and the sign-off
command `signoff`, which runs every bench at its corners and judges the figures against the specification. Only a
run whose last line reads SIGNOFF PASS is signed off. While rows stay open the run ends SIGNOFF OPEN, and the open
rows are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | RTL lint, the unit tests, then `signoff run signoff/noscal7.toml` and the open items (what CI runs) |
| `make loop CORNER=ss` | band search, gain estimate and the transistor lock run at one corner, the model from the same release state, then `doc/lock_transient_ss.png` |
| `make bench BLOCK=ring CORNER=ff` | one block bench at one corner (for the ring, also `doc/ring_tuning_ff.png`) |
| `make cal N=16 MODE=cal` | the blocks characterised at `CORNER` (default tt) by the model bench, then the controller RTL in Icarus around that model: cold start, calibration (or `MODE=fixed`) and lock, printing band, D, code, bandwidth and lock time |
| `make lint` | Verilator lint and a Yosys synthesis of the controller RTL, failing on any warning |

The specification's other targets (`make wire2x`, `make datasheet`) are not built yet and say so. The logic bench
and `make cal` are described in `doc/logic_bench.md`, the controller in `doc/controller.md`, the loop model and
the loop bench in `doc/loop.md`, and the characterisation that feeds the model in `doc/characterise.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `noscal7` that only wires them |
| `benches/` | ngspice testbenches, one a block, and `behavioural/` with the stand-ins used to bring the loop up |
| `rtl/` | the controller `noscal7_ctrl` in SystemVerilog |
| `tb/` | the cocotb harness and the logic bench's cases |
| `noscal7/` | the loop model (`model.py`), the characterisation of the blocks (`characterise.py`), the loop and model benches (`loop.py`, `model_bench.py`), the runs of the controller around the model (`controller.py`), the measurements, the ring and buffer post script and the plots |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | pytest tests of the model and the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design notes, controller, loop and logic bench notes, and plots |
