# noscal7 datasheet

noscal7 is the sampling-clock PLL of a time-interleaved ADC. It multiplies a 250 MHz reference by N = 12 to 16
into a 3.0 to 4.0 GHz clock, in an integer-N charge-pump loop of about 10 MHz bandwidth. The oscillator is a
three-stage single-ended inverter ring on a supply that a PMOS LDO regulates from the control voltage, with a 5-bit
switched-capacitor band bank. Before every lock the controller searches the band by counting the divided clock with
vctrl held at mid-rail, and then measures the loop gain at two points and sets the pump's 6-bit DAC from it, so the
bandwidth holds over N and PVT. A fixed pump code from the registers can be used in place of the gain calibration.

It is a pre-layout design on the ASAP7 predictive FinFET kit. The analog blocks are hand-written SPICE with
estimated wire loads and are not drawn. The controller is SystemVerilog and has been routed in the stock OpenROAD
flow.

```
ref 250 MHz -> refbuf -> PFD -UP/DN-> pump -> vctrl -+- R1 - C1 -+      +-----> LDO -vreg-> ring -> buffer -> ck_out (ADC)
                          ^  ^ override    6-bit code |  hold sw -> vcm  |  C2          ^ band[4:0]   |
                          |  +----------+             +------------------+                            v
                          +---- fdiv <--+---- divider (4 x TSPC 2/3, N = 12..16) <------------ ck_div -+
                                              +-- fcnt = f/16 -> controller (rtl/): sequencer, band search,
                                                                 gain calibration, lock detect, registers
bias (constant-gm): I_LSB and amplifier currents, vcm = VDD/2 buffered
```

## Pins

The IP consists of the analog top `noscal7` (`spice/noscal7.sp`) and the controller `noscal7_ctrl` (`rtl/`). These
are the pins that the SoC connects.

| Pin | Dir | Width | Block | Meaning |
|---|---|---|---|---|
| vdd, vss | supply | 1 each | analog top | 0.7 V supply and ground of every analog block |
| ref_in | in | 1 | analog top | 250 MHz reference, full-swing CMOS |
| ck_out | out | 1 | analog top | 3.0 to 4.0 GHz sampling clock to the ADC, 50 fF of load |
| clk_ref | in | 1 | controller | 250 MHz reference clock of the controller |
| rst_n | in | 1 | controller | reset, asserted asynchronously and released through a two-flop synchroniser |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | controller | register write port, written on the rising edge of `clk_ref` while `reg_we` is high |
| reg_rdata | out | 8 | controller | register read data, combinational from `reg_addr` |
| locked, lol, cal_fail | out | 1 each | controller | status, also readable in `status` |

Inside the IP the controller drives the analog top's `band[4:0]`, `code[5:0]` (from `pump_code`), `n[4:0]` (from
`n_div`), `hold`, `ovr_en`, `ovr_up`, `ck_en` and the vcm buffer's auto-zero controls `azs` and `azh`, and it
counts the analog top's `fcnt` (f_VCO/16) in its own clock domain.

## Registers

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | ctrl | 0 start | 0 | W | writing 1 reruns the sequence, reads 0 |
| | | 1 mode | 0 | RW | 0 is mode cal, 1 is mode fixed |
| | | 2 auto_relock | 0 | RW | restart the sequence on a loss of lock or a lock timeout |
| 0x1 | n_div | 4:0 | 16 | RW | N (12 to 16), and every write restarts the sequence |
| 0x2 | fixed_code | 5:0 | 24 | RW | pump code in mode fixed and after `cal_fail` |
| 0x3 | test_code | 5:0 | 24 | RW | pump code during the gain calibration, latched at its start |
| 0x4 | k_target | 7:0 | 90 | RW | target loop gain K with four fractional bits (90 is 5.625) |
| 0x5 | band_override | 7 enable | 0 | RW | skip the band search and take the band below |
| | | 4:0 band | 0 | RW | band used when enabled, still checked against 8N |
| 0x8 | status | 0 locked | 0 | R | |
| | | 1 lol | 0 | R, W1C | sticky loss of lock or lock timeout |
| | | 2 cal_fail | 0 | R | the last band check or gain calibration failed |
| | | 6:4 phase | 0 | R | phase of the sequence (0 wait, 1 band search, 2 band check, 3 gain calibration, 4 code division, 5 released) |
| 0x9 | band | 4:0 | 0 | R | present band |
| 0xA | pump_code | 5:0 | 0 | R | present pump code |
| 0xB | gain_count | 7:0 | 0 | R | count difference D of the last gain calibration, 0 when D ≤ 0 and 255 above 255 |

Unlisted bits and addresses read 0 and ignore writes. Writes other than `n_div` and `start` take effect when the
sequence next uses them. The pump code is round(test_code · k_target · N / (16 D)), which holds Icp·R1·Kvco in
proportion to N. The controller is described in full in `doc/controller.md`.

## Operating conditions

The reference is 250 MHz, N is 12 to 16, and `ck_out` runs from 3.0 to 4.0 GHz into 50 fF. Resistors and
capacitors are ideal elements with ±20% spread over the corners, and every net carries its estimated wire
capacitance. These are the corners of the locked limits.

{{conditions}}

## Results

{{run}}

The From column gives what the figure was computed on. A `model` figure comes from the loop model, characterised
from transistor runs of the blocks at the same corner, with the controller RTL in Icarus around it for the
bandwidth and relock rows. A `schematic` figure is a transistor run of the schematic with estimated wire loads. The
loop bench's lock, spur and agreement figures come from its settling run, in which the LDO, ring, buffer and
divider are a block fitted to their benches at the same corner, and its power from ten reference cycles of the
whole transistor top. A `configured` figure comes from a bench with no netlist of its own: the logic bench runs the
controller RTL in Icarus around the model, and the flow bench times the routed controller with its extracted
parasitics. No analog block is drawn, so no figure comes from an extracted analog layout.

Random jitter is an estimate. The ring's phase noise comes from its impulse sensitivity function and the `.noise`
of its devices at the cycle's bias points, and every other block's noise from its own `.noise` deck, each shaped by
the model's loop at the N = 14 calibrated code (`doc/jitter.md`). Flicker comes from BSIM-CMG's default
coefficients, since the ASAP7 model cards carry no noise parameters.

### Rows of the specification

{{results}}

### Project rows

These rows hold the design to its own plan: the band cover at mid-rail, the vctrl offset, Kvco at the lock point,
the bias and LDO, the pump match, and the loop with doubled wire loads, which stand in for the layout step.

{{project_results}}

## Calibration modes

{{modes}}

## Jitter and power

The figure of merit is FOM = 10 log10((σ_t / 1 s)² · (P / 1 mW)) in dB, where lower is better. It is an estimate,
because the jitter is. σ_t is the model bench's random jitter at 3.5 GHz from 10 kHz to 100 MHz. P is the analog
power on transistors at 4.0 GHz from the loop bench's ten reference cycles of the whole top, so the figure errs on
the high side.

{{fom}}

## Figures

![Tuning curves of the 32 bands at tt, 25 C](ring_tuning_tt.png)

Made by `python3 -m noscal7.plots ring` from the ring bench's tt, 25 C folder of the CI run of d41104d
(schematic).

![Lock transient at tt](lock_transient_tt.png)

Made by `python3 -m noscal7.plots lock` from the loop bench's tt folder of the CI run of d41104d (settling
run on the schematic with the fitted oscillator, ten cycles of the whole transistor top, and the model from the same
release state).

![Phase noise by source at tt, estimate](phase_noise_tt.png)

Made by `python3 -m noscal7.plots phase_noise` from the model bench's tt folder of the CI run of d41104d
(model with block `.noise` and the ring's ISF, an estimate).

![Routed controller](controller_layout.png)

Made by `flow/layout_image.py` from the routed block of `signoff sim signoff/noscal7.toml flow` at 1077d4f, whose
RTL differs from that run's in its opening comment only.

## Integration notes

**Supply and decoupling.** The analog top takes one supply of 0.7 V ±5%. The loop bench feeds the whole top's
supply through 1 Ω with 200 pF of on-chip decoupling at the IP, so the SoC should provide at least that. The
ring runs from the LDO's output, which follows vctrl. The settled supply pushing of the LDO and ring misses its
stretch row (results above), and the loop removes it within its bandwidth.

**Reference input.** `ref_in` takes a full-swing 250 MHz clock, which the loop and detector benches drive through 1 kΩ with 100 ps
edges. `clk_ref` of the controller runs at the same 250 MHz. The reference source is taken as noiseless in the
jitter estimate, so its own jitter, multiplied by N inside the loop bandwidth, adds to the figures above.

**Start-up and calibration time.** After `rst_n` rises, the controller waits 160 reference cycles (640 ns), so
that vcm and C1 settle from a cold supply, and then runs the band search, the band check and, in mode cal, the gain
calibration before it releases the loop. The last 100 cycles of that wait sample the vcm buffer's offset, which is
then cancelled until the release. A write of N while locked starts the same sequence with a 48-cycle wait, in which
the buffer first pulls C1 to vcm for 24 cycles and then samples its offset for 24.
The relock row gives that time from the write to `locked`, and the first lock after reset takes about 112 reference
cycles (0.45 µs) longer. The `ck_out` clock should not be used until `locked` is high.

**Status flags.** `locked` rises after four windows of 32 reference cycles in a row within one count of 4N. `lol` is
sticky. It is set when the count drifts more than two counts from its line, or when `locked` has not risen 32
windows after the release, and it is cleared by writing 1 to bit 1 of `status`. With `auto_relock` set, the
controller restarts the sequence by itself. Without it, the SoC should write `start` or N. `cal_fail` means that
the band check missed its target by more than 8%, or that the gain calibration gave D ≤ 0 or a code outside 1 to
63. The loop is then released at `fixed_code`, as in mode fixed. A band-check failure means that no band reaches
N times the reference, which points to a reference, N or supply outside its range, so the setting should be checked
before the sequence is run again with `start`. `band`, `pump_code` and `gain_count` show what the sequence found.

**Offsets and mismatch.** Mismatch is a threshold offset of 10 mV sigma on every transistor (`delvtrand`, since the
ASAP7 cards have no mismatch models), drawn for 30 fixed seeds (1 to 30), and offsets are taken before trim.
Nothing is trimmed. The duty cycle is held under mismatch. The vcm buffer stores its own offset on a capacitor
at the end of every wait and cancels it while vctrl is held at mid-rail, so the band search and the gain
calibration see vcm at the divided supply, and what reaches vctrl is the regulator's own input offset. The band
cover at mid-rail is still checked with vctrl 75 mV off, the three sigma measured before the auto-zero rounded up
(`doc/mismatch.md`). When the loop is released the buffer returns to tracking and vcm steps by its offset, which
the loop absorbs as a small frequency step at the start of acquisition.

**Oscillator gain.** Kvco at the lock point spreads over about 3.5 times between slow and cold and fast and hot
(the two Kvco rows, not met and out of reach on this regulator). The gain calibration measures the loop gain each
time the sequence runs and carries that spread, which is why mode fixed misses the bandwidth row at ss. Use mode
cal unless the fixed code has been checked at the part's own corner. The band and pump code are set by the sequence
and held while the loop is locked, so the bandwidth rows hold at the temperature and supply of the last
calibration, and `lol` stays low while the loop follows a change of temperature. After the die temperature has
moved far from that of the last calibration, write `start` to run the sequence again. `locked` falls at once and
rises again after about the relock time in the results above.

## Open items

These are the rows not met and the parts not built, as `signoff/pending` lists them, with any row that this run
missed or did not measure.

{{open_items}}
