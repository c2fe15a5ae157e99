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

All figures below come from the schematic: ASAP7 FinFETs with ideal R and C scaled per corner and estimated wire
loads, no layout. The ring and buffer figures are the worst over tt, ss and ff at -40, 25 and 125 C, from
`signoff sim signoff/noscal7.toml ring --corner tt` and `--corner ss,ff` (and the same for `buffer`). The loop
figures are from `signoff sim signoff/noscal7.toml loop --corner tt` (what `make loop` runs) and `--corner ss`,
`--corner ff`, the whole transistor top closed on itself. Random jitter is not estimated yet, and no figure here
is one.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| lowest frequency reached | at most 3.0 GHz | 1.80 GHz | ff, 125 C | ring bench |
| highest frequency reached | at least 4.0 GHz | 5.84 GHz | ss, 125 C | ring bench |
| smallest overlap of adjacent bands | at least 1 MHz | 856 MHz | ss, 125 C | ring bench |
| the same three, wire loads doubled | as above | 1.79, 5.79 and 0.855 GHz | ff or ss, 125 C | ring bench |
| highest band at mid-rail (project row) | at least 4.4 GHz | 4.75 GHz | ss, 125 C | ring bench |
| lowest band at mid-rail (project row) | at most 2.7 GHz | 2.68 GHz | ff, -40 C | ring bench |
| supply pushing (stretch) | at most 0.1 %/% | 0.001 %/% | ff | ring bench |
| output duty cycle, no trim | 47 to 53% | 49.9 to 50.8% | every corner | buffer bench |
| output duty cycle, wire loads doubled | 47 to 53% | 49.9 to 50.9% | every corner | buffer bench |
| lock error, last 16 reference cycles | at most 10 ps | 4.65 ps peak-to-peak | tt | loop bench |
| the same at ss | at most 10 ps | 1.57 ps peak-to-peak | ss | loop bench |
| the same at ff | at most 10 ps | 4.26 ps peak-to-peak | ff | loop bench |
| reference spur | at most -35 dBc | -68.3 dBc (tt), -76.5 dBc (ss), -72.7 dBc (ff) | tt, ss, ff | loop bench |
| power at 4.0 GHz | at most 20 mW | 2.23 mW | tt | loop bench |
| bandwidth, phase margin, relock, jitter, model agreement | | not built yet (loop model) | | |
| duty under mismatch | 47 to 53% | not built yet (mismatch bench) | | |
| logic bench failures (model, design point) | 0 | 0 of 15 cases | no corner | logic bench |
| relock N = 12 to 16 (model, design point) | at most 5 us | 3.10 us | no corner | logic bench |
| flow slack | | not built yet (the controller RTL is built, `make lint` is clean) | | |

In the tt lock run the band search picks band 6 (3.903 GHz at mid-rail), the two-point estimate reads 4.719 and
2.962 GHz at vctrl 0.407 and 0.288 V, so D = 113 counts and the pump code is 17. The run starts 43.6 ps off, the
16-cycle peak-to-peak error stays under 10 ps from 104 ns on, and every reference cycle of the last 16 holds
exactly 16 VCO cycles. At ss the search picks band 2, D = 89 and code 21, and at ff band 14, D = 106 and code 18. `doc/lock_transient_tt.png` shows vctrl, the C1 node and the phase error, and
`doc/ring_tuning_tt.png` the ring's 32 tuning curves at tt. `doc/loop.md` describes the loop bench and the
bring-up on behavioural stand-ins, `doc/design_review.rst` the review findings and the tests that cover them, and
`doc/design_notes.md` the failures met on the way.

The ring's gain from vctrl is 12 to 15 GHz/V at the lock point, above the 6 to 12 GHz/V that the plan assumes,
and its band step is 6.5% at band 0 where the plan asks for 4%. Both are explained in the design notes.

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
