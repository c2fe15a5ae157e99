# Random jitter

The random jitter of the output at 3.5 GHz is an estimate, not a measurement. ngspice has no periodic noise
analysis and its devices are silent in a transient, so we take each block's device noise from `.noise` at its own
operating point and shape it by the model's linearised loop. The ASAP7 model cards carry no noise parameters, so
every flicker figure here comes from BSIM-CMG's default flicker coefficients. The 250 MHz reference source itself
is taken as noiseless, and only the reference buffer's own noise is counted on that side.

The model bench prints the estimate at every corner (`noscal7/jitter.py`, called from `noscal7/model_bench.py`),
and the locked row holds `jitter_ps` to at most 4 ps rms, integrated from 10 kHz to 100 MHz. The stretch goal is
3 ps.

```
signoff sim signoff/noscal7.toml model --corner tt
python3 -m noscal7.plots phase_noise build/signoff/noscal7.sim.model/spec/model/tt doc/phase_noise_tt.png
```

## Lock point

The controller calibrates the model at N = 14 (3.5 GHz) from a cold start, as the bench does at 12 and 16,
and we take its band and pump code. vctrl is the point of that band's measured curve at 3.5 GHz, and Kvco is
the curve's slope there. The loop gain G(f) is the model's open-loop gain at that band, code and N, with the
filter, the LDO's fitted poles, the divider and detector delays and half a reference period of sampling delay.

## Sources and their transfer

Each source becomes a one-sided phase spectrum S_phi(f) at the output, and L(f) = S_phi / 2. We sum the sources,
integrate from 10 kHz to 100 MHz and divide by 2 pi f_out.

| Source | Deck at the lock point | Transfer to the output phase |
|---|---|---|
| ring | charge kicks and `.noise` at the ring's bias points (`noscal7/ringnoise.py`) | 1 / \|1 + G\|^2 |
| filter (R1, C1, C2) | vctrl's open-circuit noise, pump off, hold switch open, segment switch closed | \|H_LDO Kvco / f\|^2 / \|1 + G\|^2 |
| LDO | vreg noise with the bias block's vcm, the ring as its measured R and C, divided by the LDO's gain | \|Kvco / f\|^2 / \|1 + G\|^2 |
| pump | output noise current with UP and DN both on at the lock code and vctrl | as timing noise i / (I_cp f_ref) |
| reference buffer | driver of `ref` | (2 pi f_out)^2 \|G / (1 + G)\|^2 |
| detector | driver of `up`, counted for UP and DN | same |
| divider | driver of `fdiv` | same |
| ck_div | buffer's divider clock driver | same |
| ck_out | buffer's output driver | (2 pi f_out)^2, outside the loop |

Every deck instantiates the blocks with the top level's net names and wire loads, runs on the sparse solver
because KLU returns wrong `.noise` results in this ngspice, and leaves its spectrum and log in `jitter/` of the run
folder. A 6 ns transient of the ring on its LDO at the lock point gives the ring's mean current and, from its
admittance, its capacitance at vreg, and the LDO and filter decks load vreg with that resistance and capacitance.
In the filter deck a 1 MH inductor from a source sets vctrl's DC level without adding noise, because vctrl has no
DC path of its own with the pump off and the switch open. The spectra by source and their total go to
`phase_noise.csv` in the run folder as L(f) in dBc/Hz.

The LDO's own noise is read at vreg, so its frequency response is already in the spectrum and its poles are not
applied a second time. The filter's noise reaches vreg through the LDO, so there the fitted poles are applied.
The vcm noise enters the LDO deck through the bias block that feeds it. While the loop is locked the hold switch
is open, so vcm does not reach the filter.

The pump conducts for only the reset pulse of every reference period (duty d = reset pulse x f_ref, about 1.5%).
Slow noise (flicker) is averaged like a signal and scaled by d^2, while the white part adds its power for the
on-time only and is scaled by d. The white floor is read at 5 GHz. The average noise current i then stands for a
timing error i / (I_cp f_ref) at the detector.

### Edges

For a logic edge we integrate the driver's noise charge over its transition. The driver's input is held low with a
source, so its PMOS pulls the output, which a second source holds at vdd/2, and `.noise` gives the short-circuit
noise current S_i(f) and the drive current I. A second copy with the real load (the detector for ref and fdiv, the
pump's switch gates for up, the divider's clock input for ck_div and 50 fF for ck_out) gives the node capacitance C from its admittance at 1 GHz.
The edge takes t = C vdd / 2I to cross, and:

- noise faster than the edge gives each edge its own error of variance S_white t / 2I^2, which we spread over
  the band as a sampled white sequence (f_ref for the loop's edges, f_out for ck_out);
- slower noise shifts every edge by t i / I, so it adds (t / I)^2 (S_i - S_white) directly.

We count every active stage of the path as noisy as its driver: two in the reference buffer, two on each of the
UP and DN paths of the detector, five from ck_div to fdiv in the divider (clock gate, flip-flop and driver), four
from the slicer to ck_div and six from the slicer to ck_out. We chose the charge method over the output noise
at a static switching point because the static point holds every stage of a chain at its trip point at once,
which multiplies the low-frequency noise by the whole chain's DC gain, and because a flip-flop has no static
switching point. Our stage count is coarse, but these sources are a small part of the total.

## Results

Figures from the model bench (`signoff sim signoff/noscal7.toml model --corner CORNER`), model with block
`.noise`, in ps rms from 10 kHz to 100 MHz at 3.5 GHz. The ff run was made before the detector counted its DN
path as well as its UP path. It printed 0.016 ps for the UP path alone, and the table gives that figure times
the square root of two. The ff total does not change in its third decimal.

| Source | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| ring | 0.672 | 0.939 | 0.512 |
| filter (R1) | 0.903 | 1.093 | 0.719 |
| LDO with vcm | 0.513 | 0.713 | 0.404 |
| pump | 0.286 | 0.346 | 0.286 |
| reference buffer | 0.052 | 0.093 | 0.033 |
| detector | 0.035 | 0.063 | 0.023 |
| divider | 0.100 | 0.179 | 0.064 |
| ck_div | 0.035 | 0.062 | 0.023 |
| ck_out | 0.014 | 0.024 | 0.008 |
| **total (`jitter_ps`)** | **1.276** | **1.659** | **1.015** |

The sources add in power, so the total is the root of the sum of squares. The lock point and the cost of each
estimate were:

| | tt | ss | ff |
|---|---|---|---|
| band, code | 13, 27 | 9, 32 | 17, 26 |
| vctrl (V) | 0.3524 | 0.3280 | 0.3663 |
| Kvco at the lock point (GHz/V) | 7.07 | 7.12 | 7.17 |
| L(f) of the total at 1 MHz (dBc/Hz) | -106.9 | -103.8 | -111.1 |
| `jitter_cpu_s`, calibration and ngspice included | 215 | 235 | 165 |

The row is met at every corner, and so is the 3 ps stretch goal. R1 of the loop filter is the largest source at
every corner, followed by the ring. Both peak near the loop's crossover (about 2 to 3 MHz in the plot), where the
loop neither tracks the ring nor filters vctrl. The model bench runs ss only at 125 C and ff only at -40 C. The
ring bench reads a higher Kvco at the lock point at ss and -40 C (see the open Kvco rows), where the filter and LDO
terms grow about in proportion to Kvco at a calibrated bandwidth, and the model has not been run there.

The phase noise by source at tt is in `doc/phase_noise_tt.png`, drawn from `phase_noise.csv` of the model
bench's tt folder in the CI run of ca6dd8b, whose total is 1.223 ps.

![Phase noise by source at tt](phase_noise_tt.png)
