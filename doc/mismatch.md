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
regulator, ring at band 10, buffer and loads, vctrl at vdd/2, and no trim. The testbench holds the divider's clock
gate with the 25 clock fins behind it as gate load. The whole divider's 298 transistors tripled its run time, and
with the gate load in their place it read every duty cycle within 0.001 points and every frequency within 1e-4 at tt
in all five of its variants (`signoff sim signoff/noscal7.toml buffer --corner tt`, 154 against 51 CPU seconds). Every transistor of the deck draws. The duty cycle of `ck_out` is read against `v(half)` by
the same code as the buffer bench, over four whole cycles after 3 ns of settling. The deck stops at 4.7 ns instead of
the buffer bench's 6.5 ns, which leaves room for four cycles down to 3 GHz, and steps at most 2 ps as the buffer bench
does (1.5 ps at ff, where 2 ps moved one sample's duty by 0.04 points). The slicer's bias settles with a time
constant of about 1 ns, and in 29 samples at tt single cycles moved by at most 0.08% after 3 ns. The bench also fails
a sample whose duty cycle moves by more than 0.1% from the first two cycles read to the last two.

The deck without mismatch is solved once a corner, and every sample starts Newton from its node voltages as a
nodeset. Samples that still fail fall back on gmin stepping. The divider's clock gate is held by its reset devices
while `ck_en` is low (design notes, Mismatch).

The bench prints `duty_pct` once for each sample, `duty_pct_seed_NN` and `f_ghz_seed_NN`, `samples` (the samples
that ran and were measured), `sigma_mv` (10) and the pooled sigma of the offsets it drew. A sample whose run fails
or whose duty cycle can't be read makes it exit non-zero after all samples have run.

Note that vctrl is held at vdd/2, so the regulator's own offset moves the ring's frequency from sample to sample.

| Corner | Measured | Duty cycle | Worst (seed) | Ring | Failed samples |
|---|---|---|---|---|---|
| tt, 25 C | 30 of 30 | 49.25 to 51.90% | 51.90% (8) | | none |
| ss, 125 C | 30 of 30 | 48.75 to 51.73% | 51.73% | | none |
| ff, -40 C | 30 of 30 | 49.62 to 52.22% | 52.22% (8) | 4.28 to 5.28 GHz | none |

Every figure above comes from the schematic, in `signoff sim signoff/noscal7.toml buffer_mismatch --corner C` at
6e6a711, one corner at a time. The worst duty cycles equal those read with the whole divider before the change
(51.898%, 51.725% and 52.222%), and the bench took 3.5 CPU minutes at tt and 5.2 at ff. The ring's range at tt and
ss was not kept from these runs.

## Offset of vctrl at mid-rail

During the band search, `hold` ties C1 to vcm, so vctrl equals vcm and the ring's supply follows from the bias
block's vcm and the regulator. The vcm buffer cancels its own offset by auto-zero. It stores the offset on Caz
during the last 100 cycles of the wait and holds it from the end of the wait until `hold` opens, so vcm equals the
divider node `ref` while the band search and the gain calibration run (design notes, Bias and loop filter). Bench
`vctrl_offset` draws on every transistor of the bias block (its vcm buffer with the auto-zero switches and their
drivers, and also the constant-gm core, which sets the regulator's tail currents), the loop filter's hold switch
and its driver, and the regulator (both input pairs, the load mirror, the tails, the bias diode and the pass
device). That is 52 transistors. The ring only loads vreg, so it does not draw, and neither does the pump's input
diode.

A sampled charge has no DC operating point, so each sample runs the controller's sequence as a transient. It starts
from the operating point in track, samples from 8 ns for 100 reference cycles, raises `azh` at 408 ns and drops `azs`
a cycle later, each through 1 kOhm with 50 ps edges. A running ring would cost about a million time steps, so a
resistor of 180 Ohm, the ring's mean current at vcm, stands in for it. vreg, vcm, vctrl and the bias current are
averaged over the band search's last trial, 180 to 220 cycles into the hold, and vcm is also read in track before the
sample. The read is early on purpose. The sample draws Caz times the offset from the divider and moves `ref` by about
a sixth of the offset, and the held vcm follows `ref` back over the divider's 5 us time constant, so a later read
would understate what the band search sees. By its last trial the regulator's vcm input, which follows the step at the
hold with a time constant of about 70 ns at tt and 125 ns at ss, has settled. The bench fails a sample whose vreg less
vcm moves by more than 0.05 mV from the first half of the read to the second. The transient steps at most 1 ns, which
read vreg within 0.5 uV of a 0.1 ns step at tt, ss and ff for the nominal circuit and seed 3, in copies of the bench's
decks run by hand.

The offset referred to vctrl is the sample's vreg less the vreg of a copy with the same resistor at vctrl = vdd/2
from an ideal source (where the ring testbench puts mid-rail), divided by the regulator's gain from a sweep of vctrl
over vdd/2 +/- 20 mV with the ring as the load. For example, at tt the gain is 0.764, so 10 mV more vreg reads as
13.1 mV of vctrl. The gain into the resistor is 6% higher (0.812 at tt), and both are printed. Dividing by the
gain with the ring keeps the figure on the side of caution for the regulator's own offsets, which make up almost all
of it. Sigma is taken about the circuit without mismatch, not about the mean of the samples, so a shift of the mean
counts too.

The operating point of a bias core can sit in a state that the chip would not power up in, so every sample is also
run from a 1 us supply ramp with the 180 Ohm load, and the bias current into the regulator in hold must agree with
the ramp's within 2% of the nominal current. It did in every sample at every corner.

The bench also prints the step of vcm at the release, vcm in track less vcm in hold, once for each seed and as
`vcm_release_step_3sigma_mv`, with its linearised counterpart. After the release the buffer tracks again, so vcm
steps back by the buffer's offset, and the regulator passes part of that step to vreg through its vcm filter. The
loop and the model take it from this figure.

| Corner | Gain (into 180 Ohm) | Nominal offset | Sigma | Three sigma | Worst (seed) | vcm sigma | Release step, three sigma | Bias current |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.764 (0.812) | -0.07 mV | 17.7 mV | 53.2 mV | -38.4 mV (3) | 2.56 mV | 40.3 mV | 5.05 to 13.8 uA (10.2 nominal) |
| ss, 125 C | 0.731 (0.782) | -0.14 mV | 17.0 mV | 51.0 mV | -34.6 mV (3) | 2.71 mV | 38.9 mV | 7.04 to 10.8 uA (9.1 nominal) |
| ff, -40 C | 0.800 (0.847) | +0.11 mV | 18.5 mV | 55.6 mV | -39.1 mV (3) | 2.28 mV | 42.0 mV | 3.12 to 17.5 uA (10.5 nominal) |

The project row `vctrl_offset_3sigma` holds the three sigma to at most 60 mV at every corner, and it is met at tt,
ss and ff (`signoff sim signoff/noscal7.toml vctrl_offset --corner C -j 1` at edc8152, schematic). The bench took
1.5 to 1.6 CPU minutes a corner with the machine lightly loaded and 2.5 to 2.7 with eight runs on its eight cores,
against about 4 minutes for the record's trial, which read over 2.25 to 2.45 us. Before the auto-zero the three
sigma was 72, 70 and 74 mV, and with the earlier ratio-2 core 122, 155 and 112 mV (design notes, Mismatch).

## Linearised sigma

Thirty seeds give the sigma to within about 13% (one standard error), which is too coarse to tell a 55 mV design
from a 60 mV one. So the bench also finds each transistor's share of the offset. For every drawn transistor it runs
the transient once more with +10 mV of `delvtrand` on that transistor alone and nothing on the others, and refers
the change of vreg to vctrl with the same gain. The share is that change, which is the device's offset at one
sigma of its own draw. The shares add in power to the linearised sigma. That costs one transient per transistor
(52 here), about 0.7 CPU s each.

The bench prints each share (`vctrl_offset_share PATH VALUE mV`, not a figure), the three largest as
`vctrl_offset_contributor_N_mv` with the device on the line `vctrl_offset_contributor_N_device`, and
`vctrl_offset_linear_sigma_mv` and `vctrl_offset_linear_3sigma_mv`. As a check of linearity it also predicts every
seed's offset from the shares and that seed's own draws, and prints the rms of the measured offset less the
prediction as `vctrl_offset_linear_residual_mv`. The release step gets its own linearised figure from the same
runs. A share that can't be read fails the bench.

| Corner | Linearised sigma | Three sigma | Residual | 30 seeds, three sigma | Release step, linearised three sigma |
|---|---|---|---|---|---|
| tt, 25 C | 18.02 mV | 54.1 mV | 2.1 mV | 53.2 mV | 41.3 mV |
| ss, 125 C | 17.96 mV | 53.9 mV | 1.0 mV | 51.0 mV | 39.9 mV |
| ff, -40 C | 18.26 mV | 54.8 mV | 3.5 mV | 55.6 mV | 43.1 mV |

Same runs as above. The 30-seed figures lie within the sampling error of the linearised ones, and the small residual
shows that the offset is linear in the draws at 10 mV sigma.

The shares group by amplifier. Within each pair the two devices give equal and opposite shares, so a pair is worth
1.41 times one device.

| Devices | tt | ss | ff | Share of the variance at tt |
|---|---|---|---|---|
| regulator vctrl pair (`xldo.nin_ctrl`, `xldo.nfb_ctrl`) | 15.1 mV | 15.0 mV | 15.1 mV | 70% |
| regulator load mirror (`xldo.nload_d`, `xldo.nload_o`) | 7.7 mV | 6.9 mV | 8.5 mV | 18% |
| regulator vcm pair (`xldo.nin_cm`, `xldo.nfb_cm`) | 3.2 mV | 3.8 mV | 2.5 mV | 3% |
| vcm buffer input pair (`xbias.nin_fb`, `xbias.nin_ref`) | 3.0 mV | 3.3 mV | 2.5 mV | 3% |
| vcm buffer load mirror (`xbias.nload_d`, `xbias.nload_g`) | 1.7 mV | 1.8 mV | 1.6 mV | 1% |
| auto-zero switches and their drivers | 0.0 mV | 0.0 mV | 0.0 mV | 0% |
| the other 32 transistors | 4.0 mV | 4.5 mV | 4.4 mV | 5% |

The three largest contributors are `xldo.nfb_ctrl` (-10.8 mV at tt), `xldo.nin_ctrl` (+10.6 mV) and `xldo.nload_o`
(-6.0 mV), and the order of the first two swaps at ss. What is left of the buffer is the divider's kick, a sixth of
its offset, read while it decays. Among the others, the regulator's vcm tail, bias diode and pass device give 1 to 3
mV each and the core's mirror up to 1.8 mV (`xbias.nmir_b`).

## How the row was met

While `hold` is asserted vctrl equals vcm, and vcm is also the regulator's second input. Without auto-zero the
buffer's offset moved both regulator inputs and reached vreg about one for one, which is 1/G (1.25 to 1.38) times
as much referred to vctrl. Every differential pair has a fixed 10 mV sigma per device whatever its size, so no
resizing lowers a pair's own 14.1 mV. The buffer's pair gave 17.6 mV and the regulator's vctrl pair 14.2 mV,
together 68 mV of three sigma before any other device counted. The floor was set by the number of uncancelled
amplifiers between the vdd/2 divider and vreg, not by their sizes. Three attempts were made, each with its own
record.

| Record | tt, three sigma (seeds / linearised) | Outcome |
|---|---|---|
| vctrl offset, attempt 1: ratio-32 bias core | 72.0 / 79.1 mV | core no longer collapses, row missed |
| vctrl offset, attempt 2: regulator's second input from the vdd/2 divider | 65.4 / 70.2 mV | row missed, not kept |
| vctrl offset, attempt 3: auto-zeroed vcm buffer | 53.2 / 54.1 mV | row met at tt, ss and ff, built in |

With the buffer's offset cancelled, the regulator sets the floor. Its vctrl pair alone is 15.1 mV of the 18.0 mV
linearised sigma at tt, which is 45 mV of three sigma, so further gains would need the regulator's own pairs
auto-zeroed as well (review P5).

The cover rows `midrail_cover_high_offset` and `midrail_cover_low_offset` stay at 75 mV, which is above every three
sigma measured here.
