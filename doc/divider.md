# Divider

The divider (`spice/divider.sp`) divides the buffered VCO clock `ck_div` by N = 8 to 31 into `fdiv` for the
detector, and by 16 into `fcnt` for the controller's counter. It is a chain of four TSPC 2/3 cells after Vaucher
(`spice/divcell.sp`, x0 to x3) with range extension, a separate divide-by-16 ripple, a clock gate on `ck_en` and
a program register between the `n` pins and the cells. In reset the gated clock is held low and every hold node
is pulled to a defined level, so the operating point needs no `.nodeset`.

| Port | Direction | Function |
|---|---|---|
| ck_div | in | VCO clock from the buffer, 3.0 to 4.4 GHz |
| ck_en | in | clock enable and reset, low in reset |
| n4 to n0 | in | modulus, 8 to 31 |
| fdiv | out | one pulse a cycle, one `ck_div` period wide, to the detector |
| fcnt | out | `ck_div`/16 at 50% duty at every N |

## Integer mode

With `n` held, the chain divides by N. For N of 16 and more (n4 high) all four cells take part, and below 16
the chain ends at x2, so that N = 8 to 15. `fdiv` rises one flip-flop delay after the gated clock whatever N is,
because x0's end-of-cycle flip-flop is clocked by it directly. The first cycle after `ck_en` rises divides by
the pins as they were in reset.

## Fractional mode

In fractional mode the modulator, clocked by `fdiv`, sets a new modulus of 9 to 20 after every rising edge of
`fdiv`, at most 400 ps after it. The cells read their program bits at different points of a cycle. Counted in
input periods from the edge that raises `fdiv`, x1 reads at 0 and x0 at +1 for the cycle that this edge starts,
while x2 and x3 read two and six periods before it. A modulus that went straight to the cells would therefore
reach some cells a cycle early, so the bits go through a register that loads two periods after `fdiv` rises.
By then x0 has read its bit, and the earliest read for the next cycle comes at +3 (x3, after a cycle of 9).
The register is transparent in reset.

A modulus set after edge k thus divides the cycle that starts at edge k + 1, exactly one cycle after it was set,
at 3.0 and at 4.0 GHz alike. For example, at N = 14 + 1/3 the modulator might write 15, 14, 16 after three
successive edges, and the three cycles that follow the next edge last 15, 14 and 16 periods.

Below 16 the chain ends at x2, but x3 is still clocked. Left running it would divide at a phase of its own, and
the first cycle of 16 or more after a run of short cycles would last 15, 23 or 31 periods depending on how many
short cycles had passed. So x3 is parked while the bits and the running cycle both say the range is short. Its
clock is then held low with the outputs in the state that a long cycle leaves them in, and it is released two
periods into the last short cycle, in time for its first edge six periods before that cycle ends.

## Verification

The divider bench (`benches/divider.sp`) checks every integer ratio from 12 to 16 and 8 at 4.4 GHz, the delay,
the divide-by-16 tap and the levels held in reset. The fractional bench (`benches/divider_frac.sp`) drives the
pins from a state machine clocked by `fdiv`, as the modulator does, and times each cycle against the modulus set
one cycle before it. At 3.0 GHz every change comes 30 ps after `fdiv` rises and at 4.0 GHz 400 ps after, the two
ends of the modulator's window. Each clock times ten cycles: steps from 15 to 16 after three, one and two short
cycles, a random short modulus from a fixed seed, and the longest modulus, 20, followed by the shortest, 9. Its
figure `wrong_cycles` must be 0 at every corner. A long random sequence of 9 to 20 is not run, because on
transistors it would cost more than 25 CPU minutes a corner.

The figures below come from the schematic at each corner, from `signoff sim signoff/noscal7.toml divider_frac`
and `signoff sim signoff/noscal7.toml divider` on commit 70bb569, with
the setup margin from the ten-cycle pattern with late changes at 400 ps, which gave 0 wrong cycles at every
corner. The register adds about 2 to 3 ps to the delay
from `ck_div` to `fdiv`, through the load on the output driver and the larger clock gate.

| Figure | tt | ss | ff |
|---|---|---|---|
| wrong cycles, 3.0 and 4.0 GHz | 0 | 0 | 0 |
| worst cycle error (periods) | 0.0011 | 0.0012 | 0.0009 |
| register load after `fdiv` rises, 4.0 GHz (ps) | 508 | 512 | 506 |
| setup margin after a change at 400 ps, 4.0 GHz (ps) | 106 | 111 | 104 |
| `ck_div` to `fdiv` delay, integer mode (ps) | 51.7 | 70.2 | 39.5 |

The fractional bench runs at a 3 ps step, because at ff a 4 ps step stopped the run with a time step too small
where x3's clock first falls. It costs about 120 s of CPU a corner.
