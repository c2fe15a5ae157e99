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
no layout. The table gives the worst figure of each row over the corners and temperatures that `signoff run
signoff/noscal7.toml` ran in the CI run of d26c01a (on a clean clone with an empty HOME, 33 minutes of wall time and
175 CPU minutes on eight cores, the layout flow and the four planted faults included), or the figure of each corner where the cell lists them. The ring, buffer, ldo and
bias rows are transistor runs of those blocks. The bandwidth, phase-margin and relock rows come from the loop model,
characterised from the transistor blocks at each corner and run with the controller RTL in Icarus around it (model
bench). The lock and spur rows come from the loop bench's settling run, in which the reference buffer, detector,
pump, loop filter and bias are transistors and the regulator, ring, buffer and divider are a block fitted to their
benches at the same corner. The power row comes from ten reference cycles of the whole transistor top, which also
show the divider's count and the sign of the correction (the specification's two-run scheme, used at every
corner because the whole top took 51 CPU minutes at tt). The agreement row compares the model, started from the
same release state, with the settling run. The logic rows come from the cocotb bench at the model's design point. The controller's
slack, routing and power come from the flow bench, which takes the RTL through the stock OpenROAD flow on asap7 and
times the routed block in OpenSTA with its extracted parasitics (`doc/design_notes.md`, Controller layout flow).
Random jitter is an estimate, not a simulated transient: the ring's phase noise comes from its impulse sensitivity
function (charge kicks in one transient) and the `.noise` of its devices at the cycle's bias points, and every other
block's noise from its own `.noise` deck, each shaped by the model's linearised loop at the N = 14 calibrated code
(`doc/jitter.md`, `doc/ring_noise.md`). Flicker comes from BSIM-CMG's defaults, because the ASAP7 cards carry no
noise parameters, and the reference source is taken as noiseless. The mismatch rows come from 30 fixed seeds of a
10 mV sigma threshold offset (`delvtrand`) on every transistor of the bench (`doc/mismatch.md`), and the doubled-wire
rows from the same benches at `wire_scale = 2`, which stands in for the layout step. The ring ISF check is a make
target outside CI and predates the bank and regulator repairs.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| lowest frequency reached | at most 3.0 GHz | 1.85 GHz | ff, 125 C | ring bench |
| highest frequency reached | at least 4.0 GHz | 7.84 GHz | ss, 125 C | ring bench |
| smallest overlap of adjacent bands | at least 1 MHz | 522 MHz | ff, 125 C | ring bench |
| band 0 at vcm (project row) | at least 4.4 GHz | 6.53 GHz | ss, 25 C | ring bench |
| band 31 at vcm (project row) | at most 2.7 GHz | 2.36 GHz | ff, -40 C | ring bench |
| band 0 at vcm - 75 mV, the measured offset (project row) | at least 4.4 GHz | 4.51 GHz | ss, -40 C | ring bench |
| band 31 at vcm + 75 mV (project row) | at most 2.7 GHz | 2.66 GHz | ff, -40 C | ring bench |
| Kvco at the lock point (project rows) | 6 to 12 GHz/V | 3.77 to 13.34 GHz/V, **not met** | ff, 125 C and ss, -40 C | ring bench |
| supply pushing, settled (stretch) | at most 0.1 %/% | 0.136 to 0.219 %/%, **not met** (0.011 %/% or less read 2.6 ns after a step) | ff, -40 C and ss, 25 C | ring bench |
| output duty cycle, no trim | 47 to 53% | 50.03 to 50.81%, doubled wires included | every corner and temperature | buffer bench |
| LDO phase margin (project rows) | at least 45 deg | 61.8 deg (69.0 to 89.6 deg at every corner and temperature) | ff, -40 C with R +20% and C -20% | ldo bench |
| LDO noise referred to vctrl, 1, 3 and 10 MHz, 125 C (project rows, estimate from `.noise`) | at most 3 nV/rtHz | 2.41, 2.19 and 2.14 nV/rtHz | ss, 125 C | ldo bench |
| vcm error at the first band trial after a cold start (project row) | at most 5 mV | 0.057 mV | ss | bias bench |
| I_LSB*R1 against nominal (project row) | 0.75 to 1.25 | 0.937 to 1.069 | corners and temperature ends | bias bench |
| bandwidth after calibration, N = 12 | 7.5 to 12.5 MHz | 10.36 MHz (tt), 10.04 MHz (ss), 10.27 MHz (ff) | tt, ss, ff | model bench |
| bandwidth after calibration, N = 16 | 7.5 to 12.5 MHz | 10.39 MHz (tt), 10.22 MHz (ss), 10.49 MHz (ff) | tt, ss, ff | model bench |
| phase margin at the fixed code 24 | at least 35 deg | 59.4 deg (tt), 60.6 deg (ss), 54.6 deg (ff) | tt, ss, ff | model bench |
| relock N = 12 to 16 | at most 5 us | 3.24 us (tt), 3.11 us (ss), 3.11 us (ff) | tt, ss, ff | model bench |
| lock error, last 16 reference cycles of a settled run | at most 10 ps | 0.034 ps (tt, settled at 288.5 ns), 0.061 ps (ss, 220.5 ns), 0.006 ps (ff, 288.5 ns) | tt, ss, ff | loop bench, settling run, 460 ns |
| reference spur | at most -35 dBc | -87.4 dBc (tt), -84.1 dBc (ss), -87.05 dBc (ff) | tt, ss, ff | loop bench, settling run |
| power at 4.0 GHz | at most 20 mW | 2.94 mW analog, plus 1.59 mW for the controller (the flow's vectorless estimate), 4.53 mW in all | tt | loop bench, ten transistor cycles; flow bench, OpenSTA at the typical library |
| model against the settling run, phase-step response | at most 20% | 2.8% (tt), 15.2% (ss), 7.9% (ff) | tt, ss, ff | loop bench |
| logic bench failures and cases | 0, at least 8 | 0 of 25 | design point | logic bench |
| random jitter, 10 kHz to 100 MHz at 3.5 GHz (estimate) | at most 4 ps (stretch 3 ps) | 1.22 ps (tt), 1.43 ps (ss), 0.95 ps (ff) | tt, ss, ff | model bench, `.noise` and ring ISF |
| ring ISF check, seeded noise transient against the ISF estimate | within 30% | ratio 1.03 (tt), 1.05 (ss), 0.99 (ff), before the bank and regulator repairs | tt, ss, ff | ringcheck bench (`make ringcheck`) |
| duty under mismatch, 30 seeds at 10 mV on every transistor | 47 to 53% | 48.76 to 52.22%, 30 of 30 at each corner | tt, ss, ff | buffer_mismatch bench |
| vctrl offset at mid-rail, three sigma (project row) | at most 60 mV | 71.9 mV (tt), 69.8 mV (ss), 74.1 mV (ff), **not met** (linearised 79.0, 79.2 and 78.7 mV) | tt, ss, ff | vctrl_offset bench, 30 seeds |
| bandwidth after calibration, doubled wires (project rows) | 7.5 to 12.5 MHz | N = 12: 10.27 (tt), 10.18 (ss), 10.47 MHz (ff); N = 16: 10.26, 10.07, 10.03 MHz | tt, ss, ff | model bench at `wire_scale = 2` |
| phase margin at code 24, doubled wires (project row) | at least 35 deg | 59.3 (tt), 60.5 (ss), 54.4 deg (ff) | tt, ss, ff | model bench at `wire_scale = 2` |
| lock error, doubled wires (project row) | at most 10 ps | 0.007 ps, settled at 148.5 ns | tt | loop bench at `wire_scale = 2`, settling run |
| random jitter, doubled wires (project row) | at most 4 ps | 1.22 (tt), 1.41 (ss), 0.96 ps (ff) | tt, ss, ff | model bench at `wire_scale = 2` |
| pump UP/DN match, vctrl 0.25 to 0.45 V (project row) | at most 5% | 0.93% (tt), 4.35% (ss), 0.93% (ff) | tt, ss, ff | pump bench |
| controller setup slack, slow and fast library, 5% derate | at least 0 | 1.539 ns (slow), 1.752 ns (fast) | routed block | flow bench, stock ORFS flow and OpenSTA |
| controller hold slack, slow and fast library, 5% derate | at least 0 | 0.063 ns (slow), 0.018 ns (fast) | routed block | flow bench |
| controller route violations | 0 | 0 (3304 cells, 836 um2 of core) | routed block | flow bench |
| planted faults caught | each of four | 4 of 4 (two in the pump, one in the RTL, one in the SDC) | | `signoff run`, faults |

Both calibration modes are measured at tt, ss and ff around the model in `doc/modes.md` (`make -j3 modes` at
83b490e). Mode cal holds the bandwidth at 10.04 to 10.49 MHz. Mode fixed, at code 24, gives 6.47 to 8.64 MHz and misses
the bandwidth row at ss (6.47 MHz at N = 12 and 6.58 MHz at N = 16), which is the spread that the gain calibration
removes. It relocks about 1.2 us sooner, because it leaves out the gain calibration. `doc/datasheet.md`
(`make datasheet`) gathers the results, both modes, the figures and the integration notes.

At tt the controller calibrating the model picks band 10 and code 30 (k_target = 90), as the band search and gain
estimate on transistors do, and the settling run starts about 43 ps off (read from the plot) and settles to a static error of +7.7 ps (it was -3.4 ps before the regulator's repair, see the
design notes). The first ten errors of the settling run lie within 0.52 ps (tt), 2.45 ps (ss) and 0.60 ps (ff) of
the whole transistor top's over the same cycles.

`doc/lock_transient_tt.png` (CI run of fa2de7a) shows vctrl, the C1 node and the phase error of the settling run, with the ten
transistor cycles and the model's response from the same release state, `doc/ring_tuning_tt.png` the ring's 32 tuning curves at tt, and `doc/phase_noise_tt.png` the estimated phase noise by
source at tt. `doc/controller_layout.png` (`make flow` at c438d4a, the RTL of the CI run) shows the routed controller.
`doc/loop.md` describes the loop bench, the model and the bring-up on behavioural stand-ins, `doc/controller.md`
the controller, `doc/logic_bench.md` the logic bench, `doc/design_review.rst` the review findings and the tests that
cover them, and `doc/design_notes.md` the failures met on the way.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog 13, Verilator and
Yosys with `read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and KLayout, Python 3 with the packages in `requirements.txt` (cocotb among them), and the sign-off
command `signoff`, which runs every bench at its corners and judges the figures against the specification. Only a
run whose last line reads SIGNOFF PASS is signed off. While rows stay open the run ends SIGNOFF OPEN, and the open
rows are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | RTL lint, the unit tests, then `signoff run signoff/noscal7.toml` timed, the CPU minutes of each bench at each corner read from its run folders, and the open items (what CI runs) |
| `make loop CORNER=ss` | the blocks characterised for the lock, band and code from the controller calibrating the model at N = 16, the settling run and the ten transistor cycles at one corner, the model from the same release state, then `doc/lock_transient_ss.png` |
| `make loop-calibration` | the band search and two-point gain estimate on the whole transistor top at tt, printed beside the model's band and code (outside CI, as no row reads it) |
| `make bench BLOCK=ring CORNER=ff` | one block bench at one corner (for the ring, also `doc/ring_tuning_ff.png`) |
| `make cal N=16 MODE=cal` | the blocks characterised at `CORNER` (default tt) by the model bench, then the controller RTL in Icarus around that model: cold start, calibration (or `MODE=fixed`) and lock, printing band, D, code, bandwidth and lock time |
| `make flow` | the stock ORFS flow on asap7 for the controller from an empty `build/flow/`, its timing at the slow and fast libraries with a 5% derate, then `doc/controller_layout.png` |
| `make -j3 modes` | the model bench at tt, ss and ff, then both calibration modes around each corner's model (bandwidth and phase margin at N = 12 and 16, relock, jitter estimate) into `doc/modes.md` |
| `make datasheet` | `doc/datasheet.md` from `doc/datasheet.in.md`, the tables of the last `signoff run` and `doc/modes.md`; a figure that no run made is printed as missing |
| `make lint` | Verilator lint and a Yosys synthesis of the controller RTL, failing on any warning |
| `make wire2x` | the ring, buffer and model benches at tt, ss and ff and the loop bench at tt with doubled wire loads, then the margin table `doc/wire2x.md` against the report of the last `signoff run` |
| `make -j2 crossings` | each block's shortest bench at the four crossings of the ranges, outside CI (about 4 CPU hours), then `doc/crossings.md` |
| `make ringcheck` | the ring's ISF estimate at the N = 14 lock point at tt against 1000 cycles with seeded noise currents |

`make datasheet` writes `doc/datasheet.md` from the last `signoff run` (`build/signoff/noscal7/spec`) and `doc/modes.md`.
The logic bench
and `make cal` are described in `doc/logic_bench.md`, the controller in `doc/controller.md`, the loop model and
the loop bench in `doc/loop.md`, and the characterisation that feeds the model in `doc/characterise.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `noscal7` that only wires them |
| `benches/` | ngspice testbenches, one a block, and `behavioural/` with the stand-ins used to bring the loop up |
| `rtl/` | the controller `noscal7_ctrl` in SystemVerilog |
| `tb/` | the cocotb harness and the logic bench's cases |
| `noscal7/` | the deck runner under every bench (`runner.py`), the loop model (`model.py`), the characterisation of the blocks (`characterise.py`), the loop and model benches (`loop.py`, `model_bench.py`), the runs of the controller around the model (`controller.py`), the jitter estimate (`jitter.py`, `ringnoise.py`, `ringcheck.py`), the mismatch benches (`mismatch.py`), the generators of the margin and crossing tables (`margins.py`, `crossings.py`), the measurements, the ring and buffer post script and the plots |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `flow/` | the controller's layout flow script, its SDC and its timing and picture scripts |
| `tests/` | pytest tests of the model and the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, notes on the controller, loop, logic bench, jitter, ring noise, mismatch, doubled wires and crossings, and plots |
