# vctrl offset, attempt 1: ratio-32 bias core

Row `vctrl_offset_3sigma`, three sigma of the vctrl offset at mid-rail, at most 60 mV. Bench `vctrl_offset`, 30 fixed
seeds with 10 mV sigma of `delvtrand` on each of the 37 transistors of the bias block, the hold switch and its driver,
and the regulator.

## Change

The first runs of the bench found the constant-gm core without a nonzero operating point in some samples (seed 21
at 0.10 uA against 10.1 uA at tt). A beta multiplier with a ratio of 2 is worth about 23 mV of gate-source
difference in weak inversion, and the offsets of its four devices add up to 20 mV sigma. The core was changed in
commit 96ad6d5:

| Device | Before | After |
|---|---|---|
| `Nref_b` | 2 fins (ratio 2) | 32 fins (ratio 32) |
| `Nmir_a`, `Nmir_b`, `Nout_ldo`, `Ntail_ref` | 40 nm | 100 nm, same fin counts |
| `Rgm` | 7.7 kOhm | 23.3 kOhm (10.16 uA at tt) |
| `Nstart_sense`, `Rstart` | 20 nm, 2 fins | a copy of `Nref_a`, 1 MOhm |

## Figures

From `signoff sim signoff/noscal7.toml vctrl_offset --corner C` on the schematic, as given in the design notes
(section Mismatch).

| Corner | Three sigma, ratio 2 | Three sigma, ratio 32 | Sigma, ratio 32 | Bias current, ratio 32 (nominal) |
|---|---|---|---|---|
| tt, 25 C | 122 mV | 72 mV | 24.0 mV | 5.05 to 13.8 uA (10.2) |
| ss, 125 C | 155 mV | 70 mV | 23.3 mV | 7.04 to 10.8 uA (9.1) |
| ff, -40 C | 112 mV | 74 mV | 24.7 mV | 3.12 to 17.5 uA (10.5) |

## Outcome

The collapse of the core was mended and every sample's bias current now agrees with that of a 1 us supply ramp.
The row is still missed at every corner. What is left is the vcm buffer's own offset and the regulator's input
pairs, which the core does not touch.
