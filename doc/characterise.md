# Characterisation

The loop model knows the blocks only through `model.Parameters`, and every one of its numbers is measured at the
corner by short decks of the transistor blocks. `python3 -m noscal7.characterise` (bench `characterise`) reads the
corner's header and netlist from signoff, runs the decks one after another, prints every parameter as a
`model_<name> = <number>` line (arrays flattened with their indices, for example `model_band_06_f_003_ghz` or
`model_pump_up_27_2`, which is code 27 at the third vctrl point) and writes `parameters.json` in the run folder.
A bench that runs the model calls `characterise(corner)` for the same parameters. Any deck that fails, a window without
enough edges, or a level that has not settled stops the run with a message that names the deck.

```
signoff sim signoff/noscal7.toml characterise --corner tt
```

## Decks

Every deck instantiates the blocks with the top level's net names and wire loads, feeds the supply through 1 Ohm
with 200 pF of decoupling as the loop bench does, and drives every controller output through 1 kOhm. The bias block
supplies the pump and LDO currents and vcm in every deck.

| Deck | Blocks | Stimulus | Parameters |
|---|---|---|---|
| `hold_dc` | bias, loopfilter | hold on, dc sweep of +/-10 uA into vctrl | `r_hold` (slope of the C1 node), `vcm` |
| `vcm_slew` | bias, loopfilter | hold on, C1 node from 0 V, C1 made up to 74 pF | `vcm_current_limit` (peak current out of the buffer) |
| `vcm_ramp` | bias, loopfilter | supply from 0 to vdd in 1 us, switch open, 5 us | `vcm_settling` (every 50 ns) |
| `pump` | pump, bias | vctrl held by a source, dc sweep from 0.25 to 0.45 V at each code, UP then DN | `pump_up`, `pump_dn` |
| `leak` | pump, loopfilter, bias, LDO, ring | pump idle at code 27, switch open, vctrl at vcm | `leak` |
| `detector` | two refbufs, PFD, pump, bias | 250 MHz with 100 ps edges through 1 kOhm, divider edge 50 ps late then early | `reset_pulse`, `up_dn_skew`, `refbuf_delay` |
| `bands_vcm` | bias, LDO, ring, buffer | vctrl at vcm, the band code stepped from 0 to 31 in one run | every band at vcm |
| `curve_NN` | bias, LDO, ring, buffer | seven vctrl levels from vcm - 0.12 V to vcm + 0.12 V in one run | tuning curve of band NN |
| `ldo_step` | bias, LDO, ring, buffer | 10 mV step of vctrl at the band nearest 4 GHz | `ldo_poles` |
| `delays` | bias, LDO, ring, buffer, divider | vctrl at vcm, same band, N = 16 | `buffer_delay`, `divider_delay` |

R1, C1 and C2 are read from the loopfilter subcircuit of the corner's netlist and scaled by the header's
`res_scale` and `cap_scale`.

## Method

The ring is timed on the rising crossings of ring_n1 over ring_n2. The buffer's AC-coupled slicer re-settles for
about a nanosecond after every band or level step, and `ck_out` edges read through it moved the apparent frequency
by up to 0.9 %. Each level is read over the last three periods of its window, and the run fails when the window
holds fewer than three edges or when those periods differ by more than 0.3 %. The windows are sized from the band's
mid-rail frequency, so a slow corner gets longer ones. Curves are run for the bands whose mid-rail frequency lies
between 2.8 and 4.3 GHz, and the other bands keep their single point at vcm, which is all the band search uses.

The divider takes three quarters of the run time of an oscillator deck, so the tuning decks load `ck_div` with 2 fF
in place of its clock input. The `delays` deck runs the real divider at the band nearest 4 GHz and prints how far
its frequency lies from that band's curve at vcm.

The LDO is characterised by the ring frequency itself, because that is what the model integrates. The frequency of
each ring cycle after a 10 mV step of vctrl is fitted with the cycle means of a step through one or two real poles,
and a second pole is kept only when it lowers the residual by a quarter. The response overshoots, so real poles
fit it only roughly. The run prints the residual and the overshoot as a note.

`r_hold` is the dc slope, so it holds the switch and the vcm buffer's output resistance together. The pump leak is
taken at the calibrated code of the design point (27) with the LDO input and the open switch on vctrl.

## Results

Schematic, pre-layout, from `signoff sim signoff/noscal7.toml characterise --corner CORNER`.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
RESULTS
