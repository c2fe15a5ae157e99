# Controller

The controller `noscal7_ctrl` (`rtl/noscal7_ctrl.sv`) runs on `clk_ref` at 250 MHz and drives the analog top. Every
time it starts, it holds the C1 node at vcm, searches the band by counting `fcnt`, measures the loop gain with the
pump forced up and then down, turns that measurement into a pump code and releases the loop. It then watches a
running count of `fcnt` to decide lock. It also drives the auto-zero of the vcm buffer in the bias block, so that
vcm sits at VDD/2 without the buffer's offset while the band and the gain are measured. The counter lives in the
`fcnt` domain (`rtl/noscal7_fcnt_counter.sv` and `rtl/noscal7_edge_counter.sv`) and the code is computed by a
restoring divider (`rtl/noscal7_divider.sv`). In fractional mode a MASH 1-1-1 (`rtl/noscal7_dsm.sv`) in the `fdiv`
domain changes the divider's modulus every cycle (see Fractional mode). `make lint` runs Verilator with `-Wall` and
a Yosys synthesis with warnings as errors on these files.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | reset, asserted asynchronously and released through a two-flop synchroniser |
| fcnt | in | 1 | f_VCO/16 from the divider, counted in its own domain |
| fdiv | in | 1 | the divider's output, which clocks the modulator |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register write port, written on the rising edge of `clk_ref` while `reg_we` is high |
| reg_rdata | out | 8 | register read data, combinational from `reg_addr` |
| band | out | 5 | ring band |
| pump_code | out | 6 | pump DAC code |
| n_div | out | 5 | divider ratio from a flop of the `fdiv` domain: N in integer mode, N + y in fractional mode |
| hold, ovr_en, ovr_up | out | 1 each | C1 to vcm, detector override and its sign |
| ck_en | out | 1 | divider clock enable, low in reset and high from the third `clk_ref` edge after `rst_n` rises |
| azs | out | 1 | vcm buffer samples its offset on Caz (see Auto-zero) |
| azh | out | 1 | vcm buffer holds the sampled offset, so that vcm equals the VDD/2 reference |
| frac_mode | out | 1 | high in fractional mode, opens the switch across the second R1 segment; changes only while `hold` is high |
| locked, lol, cal_fail | out | 1 each | status |

Every output comes from a flip-flop or from a multiplexer of flip-flops, so none is unknown once reset has been
applied. The logic leaves reset on the second rising edge after `rst_n` rises, so the first register write that
takes effect is the one presented at the third edge. Writes during those two cycles are lost. `ck_en` is a flop of
the synchronised reset domain and rises one edge after the logic (review M11). It drives the analog clock gate,
so it must never come from the first synchroniser stage, whose output may be metastable for a while after a late
release. Reads are combinational, and an address that is not driven reads 0 in simulation.

## Sequence

After reset the sequence runs by itself. It runs again after a write of N, after a write of 1 to `start`, after a
change of `frac_en`, after a write of `frac_hi` in fractional mode, and after a loss of lock or a lock timeout when
`auto_relock` is set. The outputs in each phase are these:

| Phase | Code | hold | ovr_en | ovr_up | pump_code | Buffer | Cycles |
|---|---|---|---|---|---|---|---|
| wait | 0 | 1 | 1 | 1 | 0 | track, then sample | 160 or 48 |
| band search | 1 | 1 | 1 | 1 | 0 | hold (the first cycle sample and hold) | 5 trials of about 45, then 1 |
| band check | 2 | 1 | 1 | 1 | 0 | hold | about 77 |
| gain calibration | 3 | 1 | 1 | 1, then 0 | test_code | hold | about 293 |
| code division | 4 | 1 | 1 | 1 | 0 | hold | 20 |
| released | 5 | 0 | 0 | 1 | new or fixed code | track | until the next start |

A trial, the band check and each gain direction end with the crossing of the count into `clk_ref` (see
Counting), which takes 4 to 6 cycles, so their lengths vary by a cycle or two. The phase code is readable in
`status`. In reset the outputs are those of the wait phase, with `band` at 0, `ck_en` low and the buffer in track.

| Wait before the first band trial | When |
|---|---|
| 160 reference cycles | after reset, after a loss of lock or a lock timeout, and after any other restart while `locked` was low |
| 48 reference cycles | after a write of N, `start`, `frac_hi` or a new `frac_en` while `locked` was high |

A write of N during a wait starts the 160-cycle wait again, since `locked` is low there, so a write never shortens a
wait. The same holds for the other writes that restart the sequence. The short wait is only safe when C1 was sitting
near vcm in lock. After reset or a lost lock C1 may start from 0 V or a rail, and the vcm buffer needs most of the
160 cycles to bring it back to mid-rail. A restart in the middle of a measurement drops that measurement, and
`locked` falls at once without setting `lol`.

**Auto-zero.** The vcm buffer stores its own offset on a capacitor Caz and cancels it in hold. Its three states
are set by `azs` and `azh`:

| State | azs | azh | vcm |
|---|---|---|---|
| track | 0 | 0 | the VDD/2 reference plus the buffer's offset |
| sample | 1 | 0 | the same, and Caz takes up the offset |
| hold | 0 | 1 | the VDD/2 reference |

Every wait ends with a sample, so the offset is cancelled at every entry into the band search, whatever started
the sequence. The wait tracks first while the buffer pulls C1 towards vcm, and then samples:

| Wait | Track | Sample | Then |
|---|---|---|---|
| 160 cycles | cycles 0 to 59 | cycles 60 to 159 | one cycle with both high, then hold |
| 48 cycles | cycles 0 to 23 | cycles 24 to 47 | the same |

Cycle 0 is the first cycle after the edge that restarts the sequence, or after the logic leaves reset. `azh` rises
on the edge that ends the wait, the same edge that sets the first band trial (or the override band), and `azs` falls
one edge later, so both are high for the first cycle of the search. That order matters, because with both low
between sample and hold Caz would be shorted and the sample lost, while with both high the buffer's loop is open
and its feedback gate keeps the sampled level. The buffer holds through the search, the check, the gain
calibration and the division, and `azh` falls on the edge that opens `hold`, so the buffer tracks in lock. A restart
from any state and reset (asynchronously) return both to 0 at once. Both are flip-flop outputs, so neither
glitches.

The offset cannot be kept across a lock, because in track both plates of Caz sit at vcm. So vcm steps by the
buffer's offset at every release, 16 mV sigma, and the regulator passes about a quarter of that to the ring
through its 2 us vcm filter, which the loop follows (see the design notes, Controller around the model).

**Band search.** For each band bit, MSB first, the bit is set, the ring settles for 8 reference cycles and `fcnt`
is counted over 32 cycles. The target is 4N (N·32/8), so one count is 62.5 MHz. The bit is kept while the count
is above the target, since a larger code adds capacitance and lowers the frequency. The search then takes the
nearer of the two bands around the target. Both were counted during the search, because the band found is the
last trial that was kept and the band above it is the last trial that was rejected. If the count of the band
above is closer to the target (strictly), the band is stepped up by one. When every trial was rejected, band 0
is taken without a comparison, since band 0 itself was never counted. When every trial was kept, band 31 is taken.

**Band check.** The chosen band settles for 8 cycles and is counted over 64 cycles against 8N. A miss of more
than 8% (25·|count − 8N| > 16N) raises `cal_fail`, skips the gain calibration and releases the loop at the fixed
code. For example, at N = 16 the check passes counts from 118 to 138.

**Gain calibration.** In mode cal the pump is forced at `test_code`, first UP (`ovr_up` = 1) and then DN. Each
direction settles for 16 cycles and is counted over 128 cycles. The pump is turned round on the edge that closes
the UP window, so the 16 cycles of DN settling overlap the crossing of the UP count. With D = count⁺ − count⁻
the new code is

    code = round(test_code · k_target · N / (16 · D))

where `k_target` is K with four fractional bits (90 is K = 5.625). Fractional mode uses half the test code and
`k_frac` in place of `k_target` (see Fractional mode). The test code is latched when the pump takes it at the start
of the gain calibration, and the division uses that copy, so a write of `test_code` during the calibration takes
effect at the next one (review M9). The divider computes q = floor(test_code · k_target · N / (8D)) in 19 cycles, one
quotient bit a cycle, and the code is (q + 1)/2 rounded down, which is the rounded quotient by 16D. With N in
sixteenths (N16 = 16N) the dividend is floor(test_code · k · N16 / 16), which leaves q as it was, so the divider
keeps its 19 bits and integer mode gives the same codes as before. A D of zero or less skips the division. Either
that, or a code outside 1 to 63, raises `cal_fail` and the loop is released at `fixed_code`. At the design point
(test code 24, K = 5.625, N = 14, D = 61) the code is 31. In mode fixed the gain calibration is skipped and
`fixed_code` is loaded right after the band check. During the division the pump code is 0 and `ovr_up` is 1, so vctrl
returns to vcm before the release.

**Release.** `hold` and `ovr_en` fall and the pump takes its code on the same edge. The override stays on until
then because it also holds the detector's flip-flops clear.

## Counting

`fcnt` (187 to 275 MHz) is counted in its own clock domain. Two counters are used, one on the rising and
one on the falling edge, each with its own window enable synchronised from `clk_ref` by two flip-flops clocked on
its own edge, and their frozen counts are added and returned by handshake. A single enable would open the window
for a whole number of `fcnt` periods, so a count of both edges would always be even and the resolution would drop
to two counts. With two enables both counters count the edges that fall within the same `clk_ref` window, so the
sum is f_VCO·T/8 within one count and odd counts occur. For example, band 5 at 4.00 GHz over 32 cycles reads 63
or 64.

The crossing works as follows.

1. The enable is a `clk_ref` flip-flop that is high for exactly W cycles (32, 64 or 128).
2. Each counter sees it after its two synchroniser stages and counts every edge while its synchronised enable is
   high. The first edge with the enable high loads 1, so the counter clears itself at the start of each window.
   It stops on the same edge that drops its synchronised enable, and holds its count.
3. Both synchronised enables return to `clk_ref` through two flip-flops each. When both read low, the counts are
   frozen, and the sum is captured on the next `clk_ref` edge.

The counts are therefore stable for about two `clk_ref` cycles (8 ns) before they are captured, so the paths from the
`fcnt` domain into `clk_ref` need only a maximum delay of one `clk_ref` period. The close of a window to its count in
`clk_ref` takes 4 to 6 cycles at 187 to 275 MHz. A counter whose enable never came back high during the window reads
0, and so does a window whose enables have not fallen 24 cycles after it closed. Both cases would come from a stopped
`fcnt`, and they stop the sequence from hanging.

The `fcnt` flip-flops are reset by the synchronised reset. `fcnt` is held low until `ck_en` rises one cycle after
that release, and every one of those flip-flops loads its reset value until the first window opens 160 cycles
later anyway. Each counter is 10 bits wide, which holds 128 cycles of `fcnt` up to 2 GHz.

## Lock detection

The lock counter runs without restarting from the release of the loop. In this phase both counter enables stay
high, and every 32 cycles `clk_ref` requests a snapshot of the running counts by toggling a request line that is
synchronised into each `fcnt` edge domain. Each counter copies its count on the edge that acknowledges the
request, and the acknowledge returns through two flip-flops, so the snapshot is read under the same rule as a
frozen count. The first request leaves 32 cycles after the counter enable rises, and the sum is compared with 4N
times the number of windows since release. The arithmetic is modulo 1024, which is far beyond any drift that
matters.

Four windows in a row within one count assert `locked`. A total that drifts more than two counts from that line
clears `locked`, sets the sticky `lol` and, with `auto_relock`, restarts the sequence with the 160-cycle wait.
A locked loop never drifts, so a VCO that is stuck a few percent off frequency at the end of its range is caught
within a few windows, where a per-window comparison with a two-count tolerance would pass it. For example, a VCO
held 2.7% slow at N = 16 loses 1.7 counts a window and never asserts `locked`.

Before `locked` rises, a window that is more than one count off the line moves the line to that window's total
and restarts the run of good windows. We need this because the release carries an unknown phase between `fdiv`
and the reference of up to one `fdiv` period. The loop takes it out by gaining or losing up to N VCO cycles,
which is up to N/8 counts (2 at N = 16), so a line fixed at the release would leave about half of all
releases a count or two off for good. After `locked` rises, the line is never moved while it holds. Without
`auto_relock`, a loss of lock moves the line to the present total, so a loop that recovers asserts `locked`
again while `lol` keeps the record.

A loop that has not asserted `locked` by the end of the 32nd window after the release, about 1030 cycles
(4.1 µs) on, is treated as a lost lock. `lol` is set and, with `auto_relock`, the sequence restarts with the
160-cycle wait. Without `auto_relock` the detector keeps running, so a loop that locks later still asserts
`locked`. The windows are counted only until `locked` first rises, and a later loss is judged by the line alone.
A normal release locks after about 8 windows. The logic bench's timeout cases read `lol` 1031 cycles after the
release.

A snapshot that is not acknowledged within 24 cycles counts as a window off the line. `lol` is cleared by reset
or by writing 1 to bit 1 of `status`. `cal_fail` is cleared when a sequence starts.

## Fractional mode

With `frac_en` (bit 3 of `ctrl`) set, the loop locks on (N + F/2^16)·f_ref, where F is the 16-bit fraction in
`frac_lo` and `frac_hi` and N the `n_div` register. N should be 12 to 15 with a fraction, and 16 only with F = 0,
so that N + y stays within 9 to 20. A change of `frac_en` restarts the sequence, and `frac_mode` follows `frac_en`
during the wait, at least one edge after `hold` has risen, so the R1 switch in the loop filter never moves while the
loop is closed. The fraction is written low byte first. `frac_lo` waits in a register of its own, and the write of
`frac_hi` takes both bytes at once, so the loop never runs on half a new fraction. In fractional mode that write
restarts the sequence, while in integer mode it only stores the fraction for the next switch. Both bytes read back
the fraction in effect, so a new low byte shows in `frac_lo` only after `frac_hi` has been written.

**Modulator.** `rtl/noscal7_dsm.sv` is the MASH 1-1-1 of `noscal7/mash.py`, bit for bit. Three 17-bit accumulators in
cascade take {F, d}, where d is one bit of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x2F1A4B), and their carries give y =
c1 + (c2 − c2[k−1]) + (c3 − 2·c3[k−1] + c3[k−2]), from −3 to +4. The modulator is clocked by the rising edge of
`fdiv`, and its output flop holds N + y, which drives `n_div`. The cycle that starts at an `fdiv`
rise divides by the value that the flop took at the rise before. The dither adds half an LSB of the first
accumulator, so the loop locks on N + F/2^16 + 2^−18, which is 0.95 kHz above the nominal frequency and keeps a
simple fraction or F = 0 off a limit cycle. The modulator is held clear (accumulators at 0, LFSR at its seed, output
at N) while `frac_mode` is low or `hold` is high, and it runs from the release. `tests/test_dsm.py` writes the
expected `n_div` from `noscal7.mash` for 10^5 cycles at F = 16384, 21845 and 64 and across a clear, and the Icarus
bench checks the RTL against it on every cycle. Every cycle matched at commit 41d0bcb and again at 480768e. On copies
of 41d0bcb with one bit of the RTL changed (the seed's LSB, the LFSR tap moved from bit 17 to bit 16, or the dither
taken from LFSR bit 1) 72 to 79 thousand of the 10^5 cycles differ at each fraction.

**Crossing into fdiv.** The controller raises a run request on the `clk_ref` edge that opens `hold`. The request
passes two flip-flops in the `fdiv` domain. The modulator is cleared once more on the second `fdiv` edge after the
request rose and takes its first step on the third, so the cycle from the fourth edge is the first to divide by
N + y. N and the fraction reach the modulator through copies in the `clk_ref` domain, which follow the registers
only while the request is low and the `fdiv` side has acknowledged that (its synchronised request, returned through
two flip-flops). So they stand still from the release until the modulator has seen the next restart. A restart
drops the request at once, and the modulator runs on for two more cycles before it clears, with the loop already
held. While it is clear its output follows the copy of N without a synchroniser. That copy changes only in a wait,
with the loop held, so a wrong modulus for one cycle there does no harm. The same flip-flop drives `n_div` in
integer mode, where the modulator stays clear and a write of N reaches the divider one `clk_ref` cycle and at most
one `fdiv` cycle after the write. We first selected the `n_div` register in integer mode by a multiplexer after that
flip-flop, and the flow missed the divider's window by 36 ps at the slow corner (see the flow figures below). `fdiv` stops while `ck_en` is low, so the
`fdiv` flip-flops always leave reset with their clock still.

The SDC declares `fdiv` as a third clock, timed at 2857 ps (350 MHz) like `fcnt`, and bounds its crossings the
same way: one `fdiv` period into the `fdiv` domain and one `clk_ref` period back, each with
`set_max_delay -ignore_clock_latency` and `set_false_path -hold`, and no clock groups. `n_div` carries an output
delay against `fdiv` for the divider's window, which reads the new modulus correctly for any change from 30 to 400 ps
after `fdiv` rises. The window counts from the `fdiv` port, so the clock tree is inside it. `fdiv` runs at 250 MHz
in lock and at 150 to 450 MHz while the loop is unlocked, but the modulator is then clear and its flip-flops load
constants. Once it runs, after a band search that has put the ring within a few percent of N·f_ref, its shortest
cycle is 9 VCO periods at 13·f_ref (N = 12, F near 1, y = −3), which is 2.77 ns and 87 ps shorter than the timed
period, so the `fdiv` paths need at least that much setup slack.

**Flow figures.** `signoff sim signoff/noscal7.toml flow` at a6a22df, with the divider's window at 400 ps, met
every row of the flow bench. The worst setup slack at the slow library, 93.9 ps, is on the `n_div` window, on the
path from the `fdiv` port through about 97 ps of clock tree, the modulator's output flip-flop, an inverter and the
output buffer. At e726787, with the window at 300 ps, the same path read 3.4 ps. The lines below the first two come
from e726787:

| Figure | Slow library | Fast library |
|---|---|---|
| Worst setup slack | 93.9 ps | 227.4 ps |
| Worst hold slack | 63.0 ps | 19.1 ps |
| Setup slack inside the `fdiv` domain | 815 ps (into the `n_div` flip-flop) | 1849 ps |
| Setup slack of the crossing into `fdiv` | 895 ps | 1915 ps |
| Setup slack of the crossing back into `clk_ref` | 3762 ps | 3896 ps |
| Hold slack of `n_div` against the 30 ps end of the window | 152 ps | 50 ps |

The block has 5056 cells on 1312.9 um² of core, against 3229 cells and 826.8 um² before the fractional mode
(1077d4f). The flow's power estimate at the typical library rose from 2.12 to 6.83 mW. It takes every input
toggling once in ten cycles and all three clocks at their SDC periods, so the modulator's three adders are counted
as switching at 350 MHz, and it is not a simulated activity. The bench took 735 CPU seconds at e726787 and 796 at a6a22df. With the multiplexer
after the flip-flop (c73a638) the same window read −36.0 ps, and the other rows were met.

**Band search and check.** The targets take N with its fraction. The 21 bits {N, F} are N with 16 fractional bits, 4N
with 14 and 8N with 13. A whole count lies above 4N exactly when it lies above 4N rounded down, so a trial keeps its
bit when its count exceeds the top 7 bits of {N, F}. The kept count lies above 4N and the rejected one at or below
it, so the band above is nearer when their sum exceeds 8N, which is again a comparison with 8N rounded down. The
check compares 25·|8·count − 64N| with 128N, with 64N and 128N rounded down, which moves its 8% limit by at most an
eighth of a count (0.1% of 8N). With F = 0 all three are the integer comparisons above, bit for bit. For example, at
N = 12 + 58982/2^16 (12.9) the target is 51.6 counts, so a trial that reads 51 drops its bit, where a target
of 4·12 = 48 would keep it.

**Gain calibration.** R1 is doubled in fractional mode, so the pump runs at half the test code (12 by default, the
code shifted right by one) and the test swing stays at vcm ± 60 mV. The code is

    code = round((test_code/2) · k_frac · N16 / (256 · D)),   N16 = round(16 · (N + F/2^16))

with `k_frac` the loop-gain target of fractional mode, K with four fractional bits, 45 after reset (K = 2.8125).

We took 45 as half of `k_target`, because fractional mode aims at half the bandwidth of integer mode (about 5 MHz
against 10 MHz, for the modulator's quantisation noise). The bandwidth after calibration follows K alone. It is about
code · I_lsb · R1 · Kvco / (2π N), and D is measured through the same R1 at the same test swing, so D is proportional
to (test code) · R1 · Kvco and the code to (test code) · K · N / D. R1, Kvco and N cancel, and doubling R1 while
halving the test code leaves D as it was. So K = 2.8125 gives half the bandwidth that K = 5.625 gives in integer
mode, with a code a quarter as large. For example, at N = 14 + 21845/2^16 and D = 61 the defaults give N16 = 229
(14 + 5/16) and a code of round(12 · 45 · 229 / (256 · 61)) = round(7.92) = 8. A failed calibration falls back to
`fixed_code` as in integer mode, and mode fixed releases at `fixed_code` as it stands. With R1 doubled the loop gain
at a given code is about twice that of integer mode, so a fixed code for the 5 MHz of fractional mode is about a
quarter of the integer one.

**Lock detection.** The line of the lock detector is kept with 16 fractional bits. Each window adds 4(N + F/2^16),
plus 2^−16 for the dither's half LSB, and each snapshot is compared with the line rounded to the nearest count. The
fraction therefore carries from window to window, and the tolerances of integer mode (one count to lock, two to
hold) apply as they are. At N = 14 + 1/3 a window expects 57.33 counts, and a line without the fraction would fall
1.33 counts behind every window. Without the 2^−16 the line would drift a count every 65536 windows (8.4 ms) from a
perfect lock. In integer mode the fractional bits stay 0 and the detector works exactly as before.

## Registers

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | ctrl | 0 start | 0 | W | writing 1 reruns the sequence, reads 0 |
| | | 1 mode | 0 | RW | 0 is mode cal, 1 is mode fixed |
| | | 2 auto_relock | 0 | RW | restart the sequence on a loss of lock or a lock timeout |
| | | 3 frac_en | 0 | RW | fractional mode; a change restarts the sequence |
| 0x1 | n_div | 4:0 | 16 | RW | N, drives `n_div`, and every write restarts the sequence |
| 0x2 | fixed_code | 5:0 | 24 | RW | code used in mode fixed and after `cal_fail` |
| 0x3 | test_code | 5:0 | 24 | RW | pump code during the gain calibration, latched at its start |
| 0x4 | k_target | 7:0 | 90 | RW | K with four fractional bits (90 is 5.625) |
| 0x5 | band_override | 7 enable | 0 | RW | skip the band search and take the band below |
| | | 4:0 band | 0 | RW | band used when enabled (still checked against 8N) |
| 0x6 | frac_lo | 7:0 | 0 | RW | low byte of F, taken with the next write of `frac_hi`; reads the low byte in effect |
| 0x7 | frac_hi | 7:0 | 0 | RW | high byte of F; a write takes both bytes and, in fractional mode, restarts the sequence |
| 0x8 | status | 0 locked | 0 | R | |
| | | 1 lol | 0 | R, W1C | sticky loss of lock or lock timeout |
| | | 2 cal_fail | 0 | R | last band check or gain calibration failed |
| | | 3 frac_mode | 0 | R | present `frac_mode` output |
| | | 6:4 phase | 0 | R | phase code of the sequence table |
| 0x9 | band | 4:0 | 0 | R | present `band` output |
| 0xA | pump_code | 5:0 | 0 | R | present `pump_code` output |
| 0xB | gain_count | 7:0 | 0 | R | D of the last gain calibration, 0 when D ≤ 0 and 255 above 255 |
| 0xC | k_frac | 7:0 | 45 | RW | K of fractional mode with four fractional bits (45 is 2.8125) |

Unlisted bits and addresses read 0 and ignore writes. Writes to `ctrl` other than `start` and `frac_en`, and to
`fixed_code`, `test_code`, `k_target`, `k_frac`, `band_override` and `frac_lo`, take effect when the sequence next
uses them and do not restart it. N should be 12 to 16, or 12 to 15 with a fraction (the divider divides from 8 to
31). `gain_count` is cleared when a sequence starts.

## Relock time

From a write of N while `locked` is high, the loop is released after 665 to 671 cycles. That is the 48-cycle wait,
about 228 cycles of band search, the band check (77), the gain calibration (293) and the division (20). If the loop
is on its line from 150 cycles after the release, the windows ending 161, 193, 225 and 257 cycles after the release
are the four good ones, and `locked` rises 263 or 264 cycles after the release. The relock from a write of N to
`locked` is therefore 928 to 935 cycles, or 3.7 µs. After reset the wait is 160 cycles, so the first lock takes
about 112 cycles more.

These counts come from a directed Icarus run of the RTL with the 24-cycle short wait that the controller had before
the auto-zero, plus the 24 cycles by which the wait has grown, since nothing after the wait changed. That run was
not repeated. Its ideal `fcnt` followed the band, the override and N, and ran 2% above N·f_ref until 150 cycles
after the release and exactly on it afterwards (N = 16 to 12 and back, then 911 and 904 cycles). The same run
checked 300 windows of 64 cycles with random `fcnt` frequencies from 1.5 to 6 GHz of VCO, which read within 0.96
count of f_VCO·T/8 with 147 odd counts, and 40 relocks at random N and release phase, each of which held `locked`
for 1500 cycles without `lol`. The logic bench's `relock` case reads 3.34 µs around the model at the design point
with the present wait. The project's logic bench runs the controller around the loop model, and its cases are the
ones that count.

## Both modes around the model

`make -j3 modes` runs the controller in mode cal and in mode fixed around the loop model of each corner, which the
model bench characterises from the schematic first, and writes `doc/modes.md`. For each mode and corner the page
gives the bandwidth and phase margin at N = 12 and 16, the relock from N = 12 to 16 with the tail of its lock
transient, and the jitter estimate at N = 14, each against the limit of its row. In mode fixed the pump code stays
at `fixed_code` whatever Kvco and N are, so the bandwidth moves with them, and the page shows by how much. At commit
83b490e the whole target took 279 s of wall time and 765 CPU seconds on three cores, almost all of it in the three
model benches.
