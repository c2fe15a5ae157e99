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
column. Wire loads stay at 1x except where a row asks for
2x (see below).

## Running them

```
make -j2 crossings
```

Each run is one `signoff sim` call with `--corner` and `--at` overrides and its own `--out` folder under
`build/crossings/CROSSING/BENCH`. The overrides reach the deck, and we checked this in the headers that signoff
writes (`.temp`, `.param vdd` and the scale parameters) and in the `SIGNOFF_*` variables that the model bench reads.
A run that exists is kept, so the target picks up where an interrupted sweep stopped. When the runs are done,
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
run with doubled wire loads at -40 and 125 C, and the ldo testbench runs a second time at resistors 1.2 and
capacitors 0.8. These variants are labelled in the tables.

The ring and buffer testbenches cannot run at the two passive crossings. Their decks never use `{cap_scale}`, and
signoff refuses an override of a parameter that a deck does not use. In those benches the passives sit only in the
LDO (its bench runs at every crossing) and in the bias and filter blocks. The model bench's characterisation runs the
regulator, ring and band bank at the passive crossings with the scaled passives, and its band sweep and tuning
curves stand in for the ring testbench there.

## What we found

FINDINGS

