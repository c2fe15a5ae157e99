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
                                              +-- fcnt = f/16 -> controller: sequencer, band search,
                                                                 gain calibration, lock detect, registers
bias (constant-gm): I_LSB and amplifier currents, vcm = VDD/2 buffered
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with the packages in
`requirements.txt`, and the sign-off command `signoff`, which runs every bench at its corners and judges the figures
against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stay open the
run ends SIGNOFF OPEN, and the open rows are listed in `signoff/pending`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | band search, gain estimate and the transistor lock run at `CORNER=tt` (the default), then `doc/lock_transient_tt.png` |
| `make test` | the unit tests, then `signoff run signoff/noscal7.toml` and the open items |
| `make bench BLOCK=ring CORNER=tt` | one block bench at one corner (for the ring, also `doc/ring_tuning_tt.png`) |

The specification's other targets (`make cal`, `make wire2x`, `make datasheet`) are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `noscal7` that only wires them |
| `benches/` | ngspice testbenches, one a block, and `behavioural/` with the stand-ins used to bring the loop up |
| `noscal7/` | the loop bench (`loop.py`), the measurements (`measure.py`) and the plots |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design notes, controller rules and plots |
