# Fractional mode in the loop model

In fractional mode the divider takes a new modulus every reference cycle, N_int plus the output of a MASH 1-1-1
(−3 to +4), so the mean modulus is N_int + F / 2^16. The loop model (`noscal7/model.py`) follows it cycle by
cycle. At each divider edge it asks `LoopModel.modulus` for the modulus of the cycle that starts there, and the
runs here answer from the Python MASH (`noscal7/mash.py`), which matches the modulator RTL bit for bit. With
`frac_mode` set, R1 is both filter segments in series (`r1_frac`, measured by the characterisation) and the
bleed current `bleed` flows into vctrl. This design has no bleed yet, so `bleed` is 0. The detector and pump keep
their measured UP and DN tables, skew and reset pulse, so the pump's nonlinearity meets the same sequence that
the divider will see.

## Runs in the model bench

The model bench (`noscal7/model_bench.py`) runs the fractional mode at every corner after the integer rows and
the jitter estimate, at two settings:

| F | N | Spur frequency | Record |
|---|---|---|---|
| 21845 | 14 + 1/3 | 83.3 MHz | 100000 reference cycles |
| 64 | 14 + 2^-10 | 245 kHz | 25000 reference cycles |

For each setting the controller RTL in Icarus calibrates the model from power-up with `frac_en` set, as it does
in integer mode, and the harness feeds the model the modulus of every cycle from its own MASH while it checks
that the controller drives the same `n_div`. At the band and code that the calibration found, the bench then
prints the following.

- The bandwidth (`fracF_bw_mhz`) from `closed_loop_response` with `frac_mode` set. The modulator is taken out for
  this run, and the model divides by exactly N every cycle, because its shaped noise would swamp a 5 ps test
  modulation.
- The phase margin (`fracF_pm_deg`) of the linearised loop with `r1_frac`.
- The modulator's own jitter through the loop (`fracF_sequence_jitter_ps`). The model starts in lock at the mean
  N, settles for 2000 cycles and then records. We read the VCO's time error at every divider edge as the edge
  time less the time at which an ideal carrier at N f_ref reaches the same ring phase, so the modulator's known
  phase steps drop out and only the VCO's response remains. A Hann-windowed periodogram of that error is
  integrated from 10 kHz to 100 MHz. Beside it the bench prints a linear estimate of the same jitter
  (`fracF_sequence_linear_ps`), in which the last quantiser's error is white and uniform, shaped twice by
  (1 - 1/z) in the divider's phase and passed by the linearised loop as the reference is.
- The fractional spur (`fracF_spur_dbc`), the largest tone of the same spectrum at the spur frequency
  (F / 2^16) f_ref and its first eight harmonics, folded below f_ref / 2. A tone counts when its peak bin stands
  13 dB above the mean noise around it, which is taken from the median of the 32 bins beside the tone's lobe. Where none does, the figure is the detection limit, the
  weakest tone the record would have shown, which is pessimistic. The record holds at least ten periods of the
  spur. Above f_ref / 8 the shaped noise is strong, so we make that record four times longer to bring the
  detection limit well below −50 dBc.
- The random jitter at the fractional loop's shape (`fracF_random_jitter_ps`). It reuses the sources of the
  integer estimate at N = 14 (`doc/jitter.md`). The ring's spectrum is scaled by (N / 14)^2, the filter's noise
  deck is run again with both R1 segments, and the pump's deck is run again at the fractional code. The pump's
  noise flows for the reset pulse plus the mean size of the phase error in the recorded run, which the
  modulator's phase makes about 200 ps rms.
- The total jitter (`fracF_jitter_ps`), the random estimate and the modulator's jitter added in power.
- The relock in fractional mode (`fracF_relock_us`): the controller locks at N = 12 + F / 2^16, N = 14 is written,
  and the time from that write to `locked` is printed.

The fractional rows are read in the normal wire-load variant only. The variant with doubled wire loads skips
these runs and says so. All of them together print their CPU time as `fractional_cpu_s`, which is part of
`model_bench_cpu_s`.

A single corner runs with the controller around the model by `make cal N=14 FRAC=21845` (or any other N and F).
This prints the calibration and the loop's figures without the random estimate, which needs the block noise of
the whole bench.

## Results

The figures below come from the model bench at b79b705 (`signoff sim signoff/noscal7.toml model --corner C`,
normal wire loads), so they are model figures on blocks characterised from their schematics. The jitter figures
are estimates, in ps rms from 10 kHz to 100 MHz, and their flicker comes from BSIM-CMG's default parameters
because the ASAP7 cards carry none.

| Figure | Row | tt 1/3 | tt 2^-10 | ss 1/3 | ss 2^-10 | ff 1/3 | ff 2^-10 |
|---|---|---|---|---|---|---|---|
| band, code | | 13, 8 | 13, 8 | 9, 9 | 10, 9 | 17, 7 | 17, 7 |
| bandwidth (MHz) | 4 to 6 | 5.07 | 5.36 | 4.99 | 4.71 | 4.72 | 5.11 |
| phase margin (deg) | at least 45 | 62.1 | 62.1 | 61.7 | 62.0 | 58.4 | 59.1 |
| modulator's jitter, model (ps) | | 2.32 | 2.57 | 1.57 | 1.55 | 3.00 | 3.40 |
| modulator's jitter, linear (ps) | | 1.99 | 2.17 | 1.41 | 1.37 | 2.51 | 2.81 |
| random jitter (ps) | | 2.12 | 2.18 | 2.51 | 2.47 | 1.74 | 1.79 |
| of which R1 (ps) | | 1.70 | 1.76 | 1.97 | 1.91 | 1.38 | 1.45 |
| jitter (ps) | at most 4, stretch 3 | 3.15 | 3.37 | 2.96 | 2.92 | 3.47 | 3.84 |
| spur (dBc) | at most -50 | -56.4 (limit) | -67.9 | -60.6 (limit) | -71.9 | -53.7 (limit) | -68.6 |
| relock (us) | at most 5 | 3.22 | 3.22 | 3.34 | 3.21 | 3.22 | 3.22 |

Every row is met at every corner. The 3 ps stretch goal is met at ss only. At N = 14 + 1/3 no tone stands out
at 83.3 MHz, and the figure is the record's detection limit. At N = 14 + 2^-10 a tone is found at the spur
frequency (the 240 kHz bin, next to 245 kHz) at every corner.

R1 with both segments is the largest random source in fractional mode. Its noise at vctrl is twice that of
integer mode and the narrower loop passes more of it, so it gives 1.4 to 2.0 ps against 0.7 to 1.0 ps in integer
mode. At ff the modulator's jitter is the larger part, because R and C at 0.8 leave the least phase margin and the
most peaking. The model's figure for the modulator stays 11% to 21% above the linear estimate at every corner and
fraction, which fits an estimate that takes the quantiser's error as white.

The fractional runs took 66, 70 and 79 CPU seconds at tt, ss and ff (`fractional_cpu_s`), within a model bench of
350, 356 and 399 s. The 100000-cycle record at N = 14 + 1/3 takes about half of that.
