# Characterisation

The loop model knows the blocks only through `model.Parameters`, and every one of its numbers is measured at the
corner by short decks of the transistor blocks. `characterise(corner)` in `noscal7/characterise.py` reads the
corner's header and netlist from signoff, runs the decks one after another, and the model and loop benches print
every parameter as a
`model_<name> = <number>` line (arrays flattened with their indices, for example `model_band_06_f_003_ghz` or
`model_pump_up_27_2`, which is code 27 at the third vctrl point) and write `parameters.json` in the run folder.
Any deck that fails, a window without
enough edges, or a level that has not settled stops the run with a message that names the deck.

```
signoff sim signoff/noscal7.toml model --corner tt
```

## Decks

Every deck instantiates the blocks with the top level's net names and wire loads, feeds the supply through 1 Ohm
with 200 pF of decoupling as the loop bench does, and drives every controller output through 1 kOhm. The bias block
supplies the pump and LDO currents and vcm in every deck. Its auto-zero controls `azs` and `azh` are tied low, so
the vcm buffer tracks as it does in lock. In hold its output resistance is the same (design notes, Bias and loop
filter), so `r_hold` stands for the gain calibration too.

| Deck | Blocks | Stimulus | Parameters |
|---|---|---|---|
| `hold_dc` | bias, loopfilter | hold on, dc sweep of +/-10 uA into vctrl | `r_hold` (slope of the C1 node), `vcm` |
| `vcm_slew` | bias, loopfilter | hold on, C1 node from 0 V, C1 made up to 74 pF | `vcm_current_limit` (peak current out of the buffer) |
| `vcm_ramp` | bias, loopfilter | supply from 0 to vdd in 1 us, switch open, 5 us | `vcm_settling` (every 50 ns) |
| `pump` | pump, bias | vctrl held by a source, dc sweep from 0.25 to 0.45 V at each code, UP then DN | `pump_up`, `pump_dn` |
| `leak` | pump, loopfilter, bias, LDO, ring | pump idle at code 27, switch open, vctrl at vcm | `leak` |
| `detector` | refbuf, PFD, pump, bias | 250 MHz with 100 ps edges through 1 kOhm, fdiv with the divider's fitted edge 50 ps late then early, vctrl held by a source | `reset_pulse`, `up_dn_skew`, `refbuf_delay`, `up_width_offset` |
| `bands_vcm_00`, `bands_vcm_16` | bias, LDO, ring, buffer | vctrl at vcm, the band code stepped from 0 to 15 and from 16 to 31, the slower half at 50 steps a cycle of band 15 | every band at vcm |
| `curve_NN` | bias, LDO, ring, buffer | seven vctrl levels from vcm - 0.12 V to vcm + 0.12 V in one run | tuning curve of band NN |
| `ldo_step` | bias, LDO, ring, buffer | 10 mV step of vctrl at the band nearest 4 GHz | `ldo_poles` |
| `delays` | bias, LDO, ring, buffer, divider, PFD as fdiv's load | vctrl at vcm, same band, N = 16 | `buffer_delay`, `divider_delay`, `divider_edge` |

C1 and C2 are read from the loopfilter subcircuit of the corner's netlist and scaled by the header's `cap_scale`.
R1 is measured in both modes at vcm, with C1 held at vcm - 0.1 V to vcm + 0.1 V and a 10 uA probe (`r1_modes`): in
integer mode it is the first segment plus the segment switch, in fractional mode both segments (`r1`, `r1_frac`).
The filter testbench of 1ea490c (schematic, each corner at its own temperature) reads 1517.5, 1825.6 and 1211.8 Ohm
in integer mode and 3000, 3600 and 2400 Ohm in fractional mode at tt, ss and ff. The table below predates the
segment switch and gives R1 as drawn.

## Method

The ring is timed on the rising crossings of ring_n1 over ring_n2. The buffer's AC-coupled slicer re-settles for
about a nanosecond after every band or level step, and `ck_out` edges read through it moved the apparent frequency
by up to 0.9 %. Each level is read over the last three periods of its window, and the run fails when the window
holds fewer than three edges or when those periods differ by more than 0.3 %. The windows are sized from the band's
mid-rail frequency, so a slow corner gets longer ones. The model bench first runs the curve of the band nearest 3.5 GHz at vcm,
and every other band takes that curve scaled to its own mid-rail frequency, which is exact at vcm, where the band
search reads. A band that a calibration, the relock or the jitter estimate ends on then gets its own curve, and
every lock runs again, so no row rests on a scaled curve of the band the loop locks on. The loop bench
measures the curve of the nearer band of the pair around 4.0 GHz, and of any band that its N = 16 calibration
ends on.

The divider takes three quarters of the run time of an oscillator deck, so the tuning decks load `ck_div` with 2 fF
in place of its clock input. The `delays` deck runs the real divider at the band nearest 4 GHz and prints how far
its frequency lies from that band's curve at vcm.

The divider's output edge is slow (about 26 ps from 10% to 50% and 47 ps from 50% to 90% at tt, into the
detector's input), and the detector's flip-flops switch on it before its 50% point. The `delays` deck therefore
loads fdiv with the real detector, held clear by its override, and fits its rising edge with a tanh through one
RC (`divider_edge`). The `detector` deck drives fdiv with that fitted edge, and the loop bench's settling run uses
the same edge. In the `detector` deck the pump's charge into the vctrl source is also integrated over each cycle.
Against what the detector's timing and the pump's dc currents give, it shows the UP pulse carrying the charge of a
few picoseconds more width than DN, which the model applies as `up_width_offset`. It sets most of the loop's
static phase error. It is measured at code 27 and applied as the same width at every code, which is exact only if the extra charge grows with the code. Its source inside the pump is not traced yet; switching charge at the pump's outputs is the
likely one.

The LDO is characterised by the ring frequency itself, because that is what the model integrates. The frequency of
each ring cycle after a 10 mV step of vctrl is fitted with the cycle means of a step through one or two real poles,
and a second pole is kept only when it lowers the residual by a quarter. The response overshoots, so real poles
fit it only roughly. The run prints the residual and the overshoot as a note.

`r_hold` is the dc slope, so it holds the switch and the vcm buffer's output resistance together. The pump leak is
taken at the calibrated code of the design point (27) with the LDO input and the open switch on vctrl.

## Results

Schematic, pre-layout, from a design-time bench that ran `python3 -m noscal7.characterise` alone at each corner,
before the gate-capacitance band bank, the new regulator and the bias repairs were merged. The model and loop benches
print the figures of the present blocks in their logs.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| vdd | 0.700 | 0.665 | 0.735 | V |
| R1, C1, C2 | 1500, 62.0, 3.20 | 1800, 74.4, 3.84 | 1200, 49.6, 2.56 | Ohm, pF, pF |
| r_hold | 24.7 | 41.4 | 15.1 | Ohm |
| vcm | 0.3481 | 0.3294 | 0.3658 | V |
| vcm_current_limit | 1.67 | 1.03 | 2.69 | mA |
| vcm 2 us into the cold start | 0.3277 | 0.2847 | 0.3610 | V |
| leak | -2.30 | -2.09 | -2.55 | nA |
| pump UP, DN at code 27, vctrl 0.35 V | 45.34, 45.10 | 38.27, 38.26 | 49.74, 49.54 | uA |
| largest UP/DN mismatch | 0.79 | 3.20 | 0.85 | % |
| reset_pulse | 59.9 | 81.8 | 45.7 | ps |
| up_dn_skew | -1.72 | -1.25 | -1.48 | ps |
| refbuf_delay | 31.4 | 44.7 | 22.0 | ps |
| buffer_delay | 24.9 | 34.6 | 17.3 | ps |
| divider_delay | 56.8 | 82.0 | 40.0 | ps |
| ldo_poles | 1.88, 1.88 | 0.68, 0.68 | 2.02 | GHz |
| band 0 and band 31 at vcm | 5.585, 1.740 | 4.689, 1.192 | 6.618, 2.660 | GHz |
| bands with curves | 5 to 14 | 1 to 7 | 12 to 28 |  |
| Kvco at vcm, band nearest 4 GHz | 14.7 (band 6) | 12.2 (band 2) | 15.2 (band 14) | GHz/V |
| CPU time of the whole characterisation | 243 | 178 | 650 | s |

The corners are the configuration's own: tt at 25 C, ss at 125 C and ff at -40 C. ff runs at a 2 ps time step
(the others at 4 ps), which doubles its cost. The full band
tables and pump grids are in each run's `parameters.json` and in its log.

A few of these figures matter outside the model. vcm is still 20 mV (tt) and 45 mV (ss) below its settled value
2 us into a cold start, which is the slow vdd/2 reference. `r_hold` reaches 41 Ohm at ss, against 25 Ohm for the
switch and 20 Ohm for the buffer in the plan. The LDO step overshoots by 14.5 % at tt and 27.8 % at ff, so the
fitted poles (residual 4.8 % and 7.7 % of the step) stand in for an underdamped response, and at ss it is
overdamped (0.1 % overshoot, residual 1.0 %). The `delays` deck's frequency lies within +352, +864 and -117 ppm of
the tuning decks at tt, ss and ff, which bounds the effect of the divider stand-in together with the drift after
the operating point.
