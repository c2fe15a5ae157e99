# Ring phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the ring's phase noise is
estimated from two simulated quantities: the ring's impulse sensitivity function (ISF), from small charge kicks in
one transient, and the noise current of its own devices, from `.noise` at bias points taken around one cycle.
Every figure here is such an estimate, and the flicker part rests on BSIM-CMG's default noise parameters because
the ASAP7 model cards carry none. `noscal7/ringnoise.py` does the work, and `ring_phase_noise(corner, band, vctrl,
ledger)` returns the ring's phase noise at one band and control voltage as

S_phi(f) = thermal / f^2 + flicker / f^3 (one-sided, rad^2/Hz),

which the jitter estimate adds to the noise of the LDO, bias and loop. L(f) is S_phi / 2.

## Impulse sensitivity function

One transient holds two copies of the oscillator as the characterisation builds it (bias, LDO, ring and buffer with
its load, at the given band and vctrl). One copy gets triangular current pulses of 0.5 fC into ring_n1, the other
carries the same sources at zero amplitude. Both copies share one time grid, so the numerical phase error of the
simulator cancels in their difference, which it would not between two runs. After 2 ns of settling there are 24
positive kicks stepping through the period, 6 negative kicks repeating every fourth phase, and two slots without a
kick, each slot three periods long plus the step to the next phase. The period for this schedule comes from a short
run of one copy up to 3.6 ns, because the last kick lands about 90 periods after the first, and a guess 1 % off
would leave gaps in the period.

A kick's phase shift is the change of the mean edge offset between the copies (crossings of ring_n1 over ring_n2,
both directions, found on a cubic through four samples) across its slot, read from one period after the kick to
just before the next. The kick's phase is counted from the kicked copy's previous rising edge. h(theta) is the
shift over the charge, in rad/C, and an earlier edge counts as a positive shift. The run fails when any of these
checks, each taken against the rms shift of the positive kicks, is exceeded:

| Check | What it compares | Limit |
|---|---|---|
| linearity | a negative kick against the positive ISF at its phase | 15 % |
| recovery | the offset over the first and second half of a slot's settled edges | 10 % |
| quiet drift | the change of offset across a slot with no kick | 5 % |

## Device noise

The quiet copy is sampled at 16 phases of one period. At each, a `.noise` deck holds ring_n1, ring_n2, ring_n3 and
vreg at the sampled voltages with sources, and the current of the ring_n1 source, turned into a voltage by a
noiseless CCVS, is the output. That gives the short-circuit noise current into the kicked node, and ngspice prints
it by device and by generator. Each device's flicker coefficient is its 1/f generator's density times frequency at
1 MHz (the sum over devices must fall as 1/f to 1 % up to 100 MHz), and its white part is the rest of its density
at the ring frequency. The deck uses the sparse solver, because KLU gives wrong `.noise` results in this ngspice.

## Combination

With h(theta) and the white density S_w(theta) interpolated onto a grid of 720 phases, the white noise gives

thermal = 3 mean(h^2 S_w) / (2 pi)^2,

and the flicker of every device d, a stationary 1/f process whose amplitude follows the bias, upconverts through
the mean of the ISF weighted by that amplitude,

flicker = 3 sum_d mean(h sqrt(K_d))^2 / (2 pi)^2, with S_d(f) = K_d(theta) / f.

Combining flicker by device rather than as a node total matters, because devices that are on in different parts
of the cycle do not add coherently. The factor 3 takes the other two nodes as copies of ring_n1. ring_n1 carries
the buffer's 3 fF input and 1 fF more wire than the others, against about 480 fF on the node at band 13 (a 0.5 fC
kick lifts it by 1.05 mV), so the ring is symmetric to well within the accuracy of the estimate.

## Results

The ring at the N = 14 lock point (3.5 GHz). The tt row comes from `make ringcheck`, and the ss and ff rows from
`ring_phase_noise` run by hand at the lock points that the same bench found at ss and ff. These are estimates from
simulated sensitivities and device noise on the schematic with estimated wire loads, with flicker from BSIM-CMG's
defaults.

| Corner | Temperature (C) | Band | vctrl (V) | ISF rms (rad/pC) | thermal (rad^2 Hz) | flicker (rad^2 Hz^2) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | Flicker corner (kHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 13 | 0.3524 | 4.51 | 500 | 2.41e8 | -94.3 | -115.8 | 482 | 261 |
| ss | 125 | 9 | 0.3280 | 6.66 | 1046 | 2.87e8 | -91.8 | -112.7 | 274 | 181 |
| ff | -40 | 17 | 0.3663 | 3.25 | 307 | 1.84e8 | -96.1 | -117.9 | 601 | 229 |

The CPU column is the function alone, as the model bench runs it, and it varies by a third with the load of the
machine (between 163 and 261 s at tt in these runs). The white density into ring_n1, averaged over the cycle, is
3.8e-22 A^2/Hz at tt. In the kick runs the negative kicks agree with the positive ISF within 2 %, the amplitude has
recovered to within 1 % of a kick's shift when the phase is read, and a slot with no kick moves the copies apart by
at most 1.1 % of a kick's shift. With doubled wire loads at the tt lock point the ring ran at 3.4825 GHz and the
function gave L(1 MHz) = -94.4 dBc/Hz (hand run).

At 2 fC, a kick's phase shift read 12 ns later differs from the one read a period after it by under 0.3 %, so the
slow path through vreg and the LDO adds nothing that the slots miss (a hand run of two kicks on the tt lock point).
The `.noise` decks hold vreg, so the part of the ring devices' noise that returns through vreg is not counted.

## Check with seeded noise

The method is checked on the free-running ring by the ringcheck bench. `make ringcheck` runs it at tt:

```
signoff sim signoff/noscal7.toml ringcheck --corner tt
```

The bench finds the band and vctrl of N = 14 from the band sweep and that band's tuning curve, runs the ISF and
noise decks there, and then runs the ring for 1000 cycles with a current source on each ring node. Each source is a
PWL through Gaussian samples every 5 ps from a fixed seed, as loud as the mean white noise into ring_n1 times 10.
The variance of the rising edges' wander over 4 cycles, per cycle, is compared with 3 mean(h^2) S / (8 pi^2 f^3)
for the same source density S, with each harmonic of h weighted by the sources' sinc^4 spectrum (under 2 % at the
third). The response is linear, so the scale only lifts the wander above numerical noise. The bench fails when the
ratio lies outside 0.7 to 1.3.

| Corner | Cycles | Measured (fs per cycle) | Predicted (fs per cycle) | Ratio at 4 cycles | Ratio at 1 cycle | Ratio at 16 cycles | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1003 | 84.1 | 82.8 | 1.033 | 0.960 | 1.214 | 1443 |
| ss | 1004 | 121.5 | 118.3 | 1.054 | 0.905 | 1.284 | 1363 |
| ff | 1002 | 63.8 | 64.2 | 0.988 | 0.984 | 1.065 | 1436 |

The jitter per cycle is given back at the ring's own noise level, divided by the scale. The ss and ff rows come
from the same command with `--corner ss` and `--corner ff`, run before the kick schedule took its period from the
probe run. At tt that change moved the ISF rms by 0.2 % and the thermal coefficient by 0.5 %.

From 1000 cycles the ratio at 4 cycles has a statistical spread of about 8 % (one sigma, from random walks of the
same length), that at one cycle 5 % and that at 16 cycles 14 %. The ratio at 4 cycles agrees within its spread at
every corner. At 16 cycles it reads 1.5 sigma above 1 at tt and 2 sigma at ss, which may hint at a slow part that
the ISF misses. Two earlier hand runs of 600 cycles at tt with other seeds read 1.29 and 1.11 at 4 cycles.
