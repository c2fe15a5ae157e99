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
four whole cycles after 3 ns of settling. The deck stops at 4.7 ns instead of the buffer bench's 6.5 ns, which leaves room for four
cycles down to 3 GHz, and steps at most 2 ps as the buffer bench does (1.5 ps at ff, where 2 ps moved one sample's duty by 0.04 points). The slicer's bias settles with a time constant of about 1 ns, and in 29 samples at tt single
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

## Linearised sigma

Thirty seeds give the sigma to within about 13% (one standard error), which is too coarse to tell a 60 mV design
from a 70 mV one. So the bench also finds each transistor's share of the offset. For every drawn transistor it runs
the operating point once more with +10 mV of `delvtrand` on that transistor alone and nothing on the others, and
refers the change of vreg to vctrl with the same gain. The share is that change, which is the device's offset at one
sigma of its own draw. The shares add in power to the linearised sigma. That costs one operating point per
transistor (37 here), 2 to 11 s of CPU.

The bench prints each share (`vctrl_offset_share PATH VALUE mV`, not a figure), the three largest as
`vctrl_offset_contributor_N_mv` with the device on the line `vctrl_offset_contributor_N_device`, and
`vctrl_offset_linear_sigma_mv` and `vctrl_offset_linear_3sigma_mv`. As a check of linearity it also predicts every
seed's offset from the shares and that seed's own draws, and prints the rms of the measured offset less the
prediction as `vctrl_offset_linear_residual_mv`. A share that can't be read fails the bench.

| Corner | Linearised sigma | Three sigma | Residual | 30 seeds, three sigma | CPU before | CPU with the shares |
|---|---|---|---|---|---|---|
| tt, 25 C | 26.35 mV | 79.1 mV | 2.4 mV | 72.0 mV | 41.9 s | 47.5 s |
| ss, 125 C | 26.47 mV | 79.4 mV | 1.2 mV | 69.9 mV | 38.2 s | 40.5 s |
| ff, -40 C | 26.23 mV | 78.7 mV | 4.7 mV | 74.1 mV | 36.5 s | 47.0 s |

Figures from `signoff sim signoff/noscal7.toml vctrl_offset --corner C -j 1`, schematic. CPU is user plus system
time of the whole command, ngspice included, with two ngspice runs at once on a loaded machine. The 30-seed figures
lie within the sampling error of the linearised ones, and the small residual shows that the offset is linear in
the draws at 10 mV sigma.

The shares group by amplifier. Within each pair the two devices give equal and opposite shares, so a pair is worth
1.41 times one device.

| Devices | tt | ss | ff | Share of the variance at tt |
|---|---|---|---|---|
| vcm buffer input pair (`xbias.nin_fb`, `xbias.nin_ref`) | 17.6 mV | 18.2 mV | 16.8 mV | 44% |
| regulator vctrl pair (`xldo.nin_ctrl`, `xldo.nfb_ctrl`) | 14.2 mV | 13.9 mV | 14.2 mV | 29% |
| vcm buffer load mirror (`xbias.nload_d`, `xbias.nload_g`) | 10.4 mV | 9.9 mV | 10.7 mV | 16% |
| regulator load mirror (`xldo.nload_d`, `xldo.nload_o`) | 7.3 mV | 6.4 mV | 8.2 mV | 8% |
| regulator vcm pair (`xldo.nin_cm`, `xldo.nfb_cm`) | 3.3 mV | 3.9 mV | 2.6 mV | 2% |
| the other 27 transistors | 3.7 mV | 4.7 mV | 4.0 mV | 2% |

The three largest contributors are `xbias.nin_fb` (-12.4 mV at tt), `xbias.nin_ref` (+12.4 mV) and `xldo.nfb_ctrl`
(-10.1 mV), with `xldo.nin_ctrl` (+10.0 mV) fourth. The order is the same at ff, and at ss the regulator's two
vctrl devices swap places. None of the other 27 transistors gives more than 3 mV. The regulator's tails, bias diode
and pass device give 1 to 3 mV each, the core's mirror up to 1.5 mV (`xbias.nmir_b`), and the pump current loop,
the start-up, the hold switch and its driver nothing that the bench resolves.

## Why the row is missed

While `hold` is asserted vctrl equals vcm, and vcm is also the regulator's second input. The buffer's offset
therefore moves both regulator inputs and reaches vreg about one for one, which is 1/G (1.25 to 1.38) times
as much referred to vctrl. Every differential pair has a fixed 10 mV sigma per device whatever its size, so no resizing
lowers a pair's own 14.1 mV. The buffer's pair alone gives 17.6 mV and the regulator's vctrl pair 14.2 mV, together
22.6 mV of sigma or 68 mV of three sigma, which is over the 60 mV limit before any other device counts. The floor is
set by the number of amplifiers between the vdd/2 divider and vreg, not by their sizes.

Two ways remain: fewer uncancelled amplifiers in that path, or an offset that is cancelled in a phase of its own.
The attempts are listed below, each with its own record.

| Record | tt, three sigma (seeds / linearised) | Outcome |
|---|---|---|
| vctrl offset, attempt 1: ratio-32 bias core | 72.0 / 79.1 mV | core no longer collapses, row missed |
| vctrl offset, attempt 2: regulator's second input from the vdd/2 divider | 65.4 / 70.2 mV | row missed, not kept |
| vctrl offset, attempt 3: auto-zeroed vcm buffer | 53.2 / 53.8 mV | row met at tt, ss and ff, not in the design yet |

The auto-zeroed buffer samples its own offset on 2 pF at the end of the wait after reset and holds it through the
band search and the gain calibration, so vcm equals the divider node while `hold` is asserted. What is left is the
regulator: 17.7 mV of sigma at tt, of which its vctrl pair gives 15.1 mV. To go into the design it needs two
controller outputs, the ports tied low in every testbench that holds the bias block, and an offset bench that runs
a transient, because a sampled charge has no DC operating point (record of attempt 3).

## What the cover rows would need

Three sigma of 60 mV is a sigma of 20 mV of vctrl, and we measure 23.3 to 24.7 mV. To show cover at three times the
measured offset, the offset rows would have to be read at vcm - 75 mV (band 0) and vcm + 75 mV (band 31), or at
vcm +/- 80 mV for the linearised figure. That lies inside the linear control range of vcm +/- 100 mV, so the bank
could give it with more range.
