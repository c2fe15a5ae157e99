# Controller

The controller `noscal7_ctrl` is not built yet. This page holds the rules that its RTL and its bench must follow, so
that the cases found in review are designed in from the start. Until the RTL exists, the loop bench plays the
controller's part at the start of the lock run: it runs the band search and the two-point gain estimate on the
transistor deck and hands the chosen band and pump code to the lock run as preset codes.

## Sequence

After reset, or a write of N, the sequencer runs the band search, then the gain calibration (mode cal) or loads the
fixed code (mode fixed), then releases the loop and waits for lock. `hold` is asserted during reset.

| Wait before the first band trial | When |
|---|---|
| 160 reference cycles | after reset, after a loss of lock, and after a write of N while `locked` was low |
| 24 reference cycles | after a write of N while `locked` was high |

A write of N never shortens a wait that is already running. The short wait is only safe when C1 was sitting near
vcm in lock; after reset or a lost lock C1 may start from 0 V or a rail, and the vcm buffer needs most of the
160 cycles to bring it back to mid-rail.

## Counting

`fcnt` (f_VCO/16, 187 to 275 MHz) is counted in its own clock domain. Two counters are used, one on the rising and
one on the falling edge, each with its own window enable synchronised from `clk_ref`, and their frozen counts are
added and returned by handshake. A single enable would open the window for a whole number of `fcnt` periods, so a
count of both edges would always be even and the resolution would drop to two counts.

The logic bench sweeps the phase of `fcnt` against `clk_ref` and reports the worst bandwidth over the sweep.

## Band search

For each band bit, MSB first, the bit is tried, the ring settles for 8 reference cycles and `fcnt` is counted over
32 cycles against the target 4N. The bit is kept while the count is above the target. After the last bit the
search compares the two bands around the target and takes the nearer one, then checks it over 64 cycles and raises
`cal_fail` when the count misses the target by more than 8%.

## Lock detection

The lock counter runs without restarting from the release of the loop. At the end of every 32-cycle window its
total is compared with 4N times the number of windows since release. Four windows in a row within one count assert
`locked`. A total that drifts more than two counts from that line clears `locked`, sets the sticky `lol` and, with
`auto_relock`, restarts the sequence. A locked loop never drifts, so a VCO that is stuck a few percent off
frequency at the end of its range is caught within a few windows, where a per-window comparison with a two-count
tolerance would pass it.
