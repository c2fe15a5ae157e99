# Kvco at the lock point: the threshold-tracking regulator

Kvco at a lock frequency f is G S f, where G is the regulator's gain from vctrl and S = d(ln f)/d(vreg) the ring's
slope at the lock band. On the built regulator G S runs from 1.36 /V at ff, 125 C to 3.36 /V at ss, -40 C
(fixed-supply ring deck, `signoff sim signoff/noscal7.toml ring_vreg --corner tt -j 1` and `--corner ss,ff --at
temp=-40,125 -j 2`), against the 2.0 to 3.0 /V that 6 to 12 GHz/V over 3.0 to 4.0 GHz needs, because vreg at vcm
follows vdd/2 and not the ring's threshold. This attempt holds vreg at vcm near the threshold instead.

The variant `ldo_vt` compares vctrl with vcm in one pair, which only injects current, and closes the loop between
the sense line and vref in the other, so vreg = vref + 140 mV + G (vctrl - vcm). vref is an rvt diode fed with a
copy of the constant-gm regulator current, at about 0.13 uA a fin, which falls about 60 mV from -40 to 125 C and
differs little between ss and ff (diode deck, `signoff sim signoff/noscal7.toml vt_ref --corner tt,ss,ff --at
temp=-40,25,125 -j 1`). All figures come from the schematic.

The benches `ring_vt` and `ldo_vt` below were copies of the ring and ldo testbenches of the time with `ldo_vt` in place of `ldo`, and are not kept in the tree. Ring testbench with `ldo_vt` in place of `ldo`, `signoff sim signoff/noscal7.toml ring_vt --corner ss,ff --at
temp=125,-40 -j 1`, `--corner tt -j 1`, `--corner tt --at temp=-40,125 -j 1` and `--corner ss,ff --at temp=25 -j 1`,
normal wires:

| Case | Diode fins | `kvco_lock_min` (GHz/V) | `kvco_lock_max` (GHz/V) | band 0 at vcm - 60 mV (GHz) |
|---|---|---|---|---|
| tt, 25 C | 100 | 8.09 | 10.45 | 5.15 |
| ss, -40 C | 100 | 7.24 | 9.87 | 5.30 |
| ss, 125 C | 100 | 8.21 | 11.45 | 4.25 |
| ff, -40 C | 100 | 6.81 | 9.54 | 6.32 |
| ff, 125 C | 100 | 7.56 | 9.94 | 5.47 |
| tt, -40 C | 75 | 6.68 | 9.41 | 6.02 |
| tt, 25 C | 75 | 7.31 | 10.06 | 5.38 |
| tt, 125 C | 75 | 7.27 | 9.63 | 5.11 |
| ss, -40 C | 75 | 6.63 | 8.89 | 5.49 |
| ss, 25 C | 75 | 7.30 | 10.34 | 4.85 |
| ss, 125 C | 75 | 7.79 | 9.95 | 4.48 |
| ff, -40 C | 75 | 6.20 | 8.49 | 6.53 |
| ff, 25 C | 75 | 6.83 | 9.15 | 5.89 |
| ff, 125 C | 75 | 6.71 | 9.42 | 5.71 |

| limit | | at least 6 | at most 12 | at least 4.4 |

Both Kvco rows are met in every case run. With 75 fins every cover, range and overlap row of the ring testbench is
met too, at every corner and temperature. With 100 fins band 0 read 4.25 GHz at vcm - 60 mV at ss and 125 C. With
doubled wires and 75 fins, Kvco reads 6.59 to 9.50 GHz/V at ss and -40 C and 6.69 to 9.35 GHz/V at ff and 125 C
(`--at wire_scale=2`), and the other four doubled-wire variants were not run.

The variant is not merged, for three reasons measured in the same work. Its control pair compresses beyond 60 mV
when cold, so the slope at the lock point is about 13% above what the ring bench and the gain calibration read (gain
0.82 at vcm, 0.72 over +/- 60 mV at tt and -40 C, `vt_ref`). vcm noise now reaches vctrl one for one, and the
regulator's noise referred to vctrl at tt and 125 C reads 22.1, 8.65 and 4.69 nV/rtHz at 1, 3 and 10 MHz against
6.51, 3.38 and 2.70 (`signoff sim signoff/noscal7.toml ldo_vt --corner tt --at temp=125 -j 1`), and 18.1 and 28.2
nV/rtHz at 1 MHz at ss and ff at 125 C against 5.76 and 7.91 (`--corner ss,ff --at temp=125`, estimates from
BSIM-CMG's default flicker, because the ASAP7 cards carry no noise parameters). The settled supply push at vreg with
vctrl held is -2.50 mV for +1% of vdd at tt, against +0.69 mV (`vt_ref`). On the other hand the phase margin rose to
92.4 deg at tt and 125 C and 66.0 deg at ff with the passives at the other extremes, with 88 mV of dropout there.

## Why the rows stay open

Meeting both Kvco rows together with the noise and offset rows takes more than this trial. Review P5 (review of
the release candidate and of the fractional mode's plan) worked it out. Every amplifier's noise reaches vctrl
through the control pair's gm, which carried 362 of the regulator's 835 uA in the trial, and that gave the
22 nV/rtHz at 1 MHz above, and 4.7 to 5.0 nV/rtHz at 10 MHz where the slow filters no longer help. About 1.4 mA in
the control pair before degeneration would bring it to 2.5 nV/rtHz, and three to four times that once the pair is
degenerated to stay linear over +/- 60 mV when cold. The reference pair's offset reaches vreg one for one, so the
two pairs alone give 69 to 79 mV of three sigma, and both would have to be auto-zeroed. That is 1.5 to 3 mW more
on a 2.9 mW analog total, and two more sampled loops.

The regulator therefore stays as built, and `kvco_lock_low` and `kvco_lock_high` stay printed as unmet at their
measured figures (3.77 GHz/V at ff, 125 C and 13.34 GHz/V at ss, -40 C in the CI run of ab5183c), with this record
and the two before it (the gate-capacitance bank and the regulator's gain) as their three attempts. The gain
calibration carries the spread. It measures Icp R1 Kvco at every lock and sets the pump code, so the calibrated
bandwidth holds at 10.0 to 10.5 MHz over the 3.5-times spread, with codes of 30 to 37 at the corners. Mode fixed
has no such correction, and it misses the bandwidth row at ss for that reason (6.47 MHz at N = 12, `doc/modes.md`).
