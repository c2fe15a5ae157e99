# Mismatch

ASAP7 has no mismatch models, so we give transistors their threshold offsets ourselves through BSIM-CMG's
`delvtrand` instance parameter. Both mismatch benches (`noscal7/mismatch.py`) run 30 samples with the fixed seeds 1
to 30, and in each sample every drawn transistor gets its own Gaussian offset of 10 mV sigma. The offset of a device
comes from a generator seeded by the sample's seed and the device's hierarchical path (for example
`xdiv.x2.nn3`), so a device keeps its offset in every deck of the same seed. The benches rewrite a copy of the
netlist that signoff writes for the corner, in which every instance gets its own copy of its subcircuit, so the
four divider cells draw separately. The design files are never touched.

A positive `delvtrand` lowers |Vth| of nmos and pmos alike. Before its samples, each bench checks this on one device
of every kind it uses (nmos and pmos in slvt, lvt and rvt): at 1 uA, +10 mV of `delvtrand` moves |Vgs| by
-10.000 mV in every kind at tt, ss and ff, and the bench fails if any kind moves by more than 0.5 mV from that.

## Duty cycle

Bench `buffer_mismatch` runs the buffer testbench (`benches/buffer.sp`) for every sample: the same bias block,
regulator, ring at band 10, buffer, divider at N = 16 and loads, vctrl at vdd/2, and no trim. Every one of its 312
transistors draws. The duty cycle of `ck_out` is read against `v(half)` by the same code as the buffer bench, over
four whole cycles after 3 ns of settling. The deck stops at 4.7 ns instead of 7 ns, which leaves room for four
cycles down to 3 GHz. The slicer's bias settles with a time constant of about 1 ns, and in 29 samples at tt single
cycles moved by at most 0.08% after 3 ns. The bench also fails a sample whose duty cycle moves by more than 0.1%
from the first two cycles read to the last two.

No sample gets a `.nodeset` or a second attempt. The divider's reset devices hold every node of the divider at a
defined level while `ck_en` is low, and without them four samples at ss found no operating point (design notes,
Mismatch).

The bench prints `duty_pct` once for each sample, `duty_pct_seed_NN` and `f_ghz_seed_NN`, `samples` (the samples
that ran and were measured), `sigma_mv` (10) and the pooled sigma of the offsets it drew. A sample whose run fails
or whose duty cycle can't be read makes it exit non-zero after all samples have run.

Note that vctrl is held at vdd/2, so the regulator's own offset moves the ring's frequency from sample to sample.

| Corner | Measured | Duty cycle | Worst (seed) | Sigma | Ring | Failed samples | CPU |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 30 of 30 | 49.22 to 51.85% | 51.85% (8) | 0.64% | 3.55 to 4.33 GHz | none | 13.2 min |
| ss, 125 C | 30 of 30 | 48.82 to 51.76% | 51.76% (20) | 0.68% | 3.14 to 3.70 GHz | none | 11.9 min |
| ff, -40 C | 30 of 30 | 49.58 to 52.16% | 52.16% (8) | 0.66% | 4.12 to 5.05 GHz | none | 14.7 min |

Every figure above comes from the schematic, in `signoff sim signoff/noscal7.toml buffer_mismatch --corner C`, with
two ngspice runs at once. CPU is that of the whole bench, ngspice included, with the machine fully loaded. Every
row was run with the ratio-32 bias core and the divider's reset devices (design notes, Mismatch).

## Offset of vctrl at mid-rail

During the band search, `hold` ties C1 to vcm, so vctrl equals vcm and the ring's supply follows from the bias
block's vcm and the regulator. Bench `vctrl_offset` draws on every transistor of the bias block (its vcm buffer and
also the constant-gm core, which sets the regulator's tail currents), the loop filter's hold switch and its driver,
and the regulator (both input pairs, the load mirror, the tails, the bias diode and the pass device). The hold switch
carries no DC current, so it adds nothing. The ring only loads vreg, so it does not draw, and neither does the
pump's input diode.

For each sample we read vreg at the DC operating point, with the ring as the load and hold asserted. The offset
referred to vctrl is that vreg minus the vreg of the circuit without mismatch at vctrl = vdd/2 from an ideal source,
which is where the ring testbench puts mid-rail, divided by the regulator's gain from a sweep of vctrl over
vdd/2 +/- 20 mV. For example, at tt the gain is 0.763, so 10 mV more vreg reads as 13.1 mV of vctrl. Sigma is taken
about the circuit without mismatch, not about the mean of the samples, so a shift of the mean counts too.

The operating point of a bias core can sit in a state that the chip would not power up in, so every sample is also
run from a 1 us supply ramp with a 180 Ohm load in place of the ring, and the bias current into the regulator at the
operating point must agree with the ramp's within 2% of the nominal current. It did in every sample at every corner.

| Corner | Gain | Nominal offset | Sigma | Three sigma | Worst (seed) | vcm sigma | Bias current |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.763 | -1.9 mV | 24.0 mV | 72 mV | -73.6 mV (3) | 16.0 mV | 5.05 to 13.8 uA (10.2 nominal) |
| ss, 125 C | 0.724 | -2.9 mV | 23.3 mV | 70 mV | -67.7 mV (3) | 15.7 mV | 7.04 to 10.8 uA (9.1 nominal) |
| ff, -40 C | 0.800 | -1.6 mV | 24.7 mV | 74 mV | -76.6 mV (3) | 16.3 mV | 3.12 to 17.5 uA (10.5 nominal) |

The project row `vctrl_offset_3sigma` holds the three sigma to at most 60 mV at every corner, so that the rows
`midrail_cover_high_offset` and `midrail_cover_low_offset`, taken at 60 mV, show cover with three times the measured
offset. It is missed at every corner (`signoff sim signoff/noscal7.toml vctrl_offset --corner C`, schematic, with the
ratio-32 bias core). With the earlier ratio-2 core the three sigma was 122 mV at tt, 155 mV at ss and 112 mV at ff,
because the core lost its current in seed 21 (design notes, Mismatch).

## What the cover rows would need

Three sigma of 60 mV is a sigma of 20 mV of vctrl, and we measure 23.3 to 24.7 mV. To show cover at three times the
measured offset, the offset rows would have to be read at vcm - 75 mV (band 0) and vcm + 75 mV (band 31). That lies
inside the linear control range of vcm +/- 100 mV, so the bank could give it with more range. Otherwise the offset
itself must come down in the vcm buffer and the regulator's input pairs. The breakdown below has draws on one block
at a time, at tt, and was made with the ratio-2 core (`python3 -m noscal7.mismatch offset --blocks BLOCK` by hand on
the tt run folder, schematic). It was not repeated with the ratio-32 core.

| Draws on | Transistors | Sigma | Three sigma | Worst (seed) |
|---|---|---|---|---|
| bias block | 23 | 40.0 mV | 120 mV | -193 mV (21) |
| regulator | 10 | 17.6 mV | 52.8 mV | -35.0 mV (17) |
| hold switch and its driver | 4 | 0.003 mV | 0.008 mV | |
| all three | 37 | 40.8 mV | 122 mV | -190 mV (21) |

Seed 21 dominated those figures, because its bias current collapsed to 0.1 uA. Without it the bias block gave
19.9 mV, mostly the vcm buffer's own offset, and all three blocks 22.4 mV, close to the 24.0 mV that the ratio-32
core gives with every seed at tt.
