Design review
=============

The plan was reviewed before any circuit was drawn, by reading it and working concrete cases by hand. A second
round of cases on the plan followed. Each finding below names the fix taken into the design and the test or run
that shows it. Where that test is not built yet the row says so, and a finding within the specification stands
in ``signoff/pending`` under its own key until it is. P6 to P8 concern the fractional mode, which goes beyond the
specification and is not built yet.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The counter sampled ``fcnt`` (187 to 275 MHz) with the 250 MHz reference. In lock at N = 16 the sampled value
       never changes, so the count is 0, ``locked`` never rises and every band bit is cleared.
     - serious
     - Count both edges of ``fcnt`` in its own domain, with a synchronised window enable and the frozen count
       returned by handshake. ``fcnt`` is a second asynchronous clock in the SDC.
     - The controller counts both edges in the ``fcnt`` domain with the handshake described in the controller
       document (section Counting), and ``make lint`` checks it. Logic bench cases ``cold_start_n12`` and
       ``cold_start_n16`` drive ``fcnt`` as a clock from the model (``signoff sim signoff/noscal7.toml logic``).
       The flow bench times the ``fcnt`` domain and both crossings at the slow and fast libraries (M12).
   * - R2
     - At code 24, N = 14 and 8 GHz/V the closed-loop bandwidth with the C2 pole, LDO pole and sampling delay is
       14 MHz, so calibration would put both bandwidth rows above 12.5 MHz.
     - serious
     - Design point moved to 10 MHz: R1 = 1.5 kOhm, C1 = 62 pF, C2 = 3.2 pF, code 27 at 1.65 uA (45 uA).
     - Built: the bench ``loop_calibration`` (``make loop-calibration``, outside CI) runs the two-point estimate on
       transistors at tt and computes the code with the gain target set for this design point. The transistor loop locks with the code of the controller calibrating the
       model at the same corner, which is the same code at tt (row ``lock_typical``). The model
       bench reads the calibrated bandwidth at every corner (rows ``bandwidth_n12`` and ``bandwidth_n16``), and
       ``tests/test_model.py`` checks the bandwidth fit on a second-order response with peaking whose -3 dB point
       is known.
   * - R3
     - At power-up a 25 uA vcm buffer takes about 500 ns to charge C1 from 0 V, but the first band bit is counted
       after 8 cycles, so the search lands half the bank away.
     - serious
     - ``hold`` asserted in reset, a 160-cycle wait after reset or loss of lock and 24 cycles after a change of N,
       and a class-AB vcm buffer sized for 74 pF.
     - Partly built: the bias block's bench loads vcm with 74 pF and prints its slew and settling, and the
       controller holds ``hold`` in reset and waits 160 cycles (controller document, section Sequence). The logic
       bench's ``cold_start_n12`` and ``cold_start_n16`` start from C1 = 0 V with the model's vcm settling. The
       model bench calibrates at N = 12 and 16 from a cold start at every corner, with C1 at 0 V and the vcm
       settling and buffer current measured at that corner.
   * - R4
     - Single-edge counting leaves D at 12 to 18 counts at low gain, so count quantisation alone takes 6 to 17% of
       the bandwidth budget, and the vcm buffer and switch resistance add 12.5%.
     - serious
     - Count both edges (D about 61, at least 37), hold Kvco within 6 to 12 GHz/V, keep switch plus vcm
       resistance under 45 Ohm, and recount the budget to 24% worst case.
     - The ring bench prints Kvco at the lock point (rows ``kvco_lock_low`` and ``kvco_lock_high``, still missed at
       ss and the temperature ends, see L1), and the loop bench prints D. The logic bench case ``lowest_gain`` (D
       near 37) holds the code within 6% of the ideal, and the model bench reads the calibrated bandwidth at every
       corner (rows ``bandwidth_n12`` and ``bandwidth_n16``).
   * - R5
     - The relock sum left out the band check and counted the lock windows wrongly, 3.9 to 4.7 us instead of the
       stated figure.
     - moderate
     - Lock windows of 32 cycles counted from release, budget recounted to 918 cycles (3.7 us).
     - Partly built: the controller's sequence is 641 to 647 cycles from a write of N to the release and uses
       32-cycle lock windows from the release (controller document, section Relock time). The logic bench case
       ``relock`` times N = 12 to 16 at the design point and prints the phases, and the model bench does the same
       at every corner (row ``relock``, with each phase printed as ``relock_phase_*``).
   * - R6
     - A 15% band check passed a band that the loop cannot pull to the target within the control range.
     - moderate
     - Band check over 64 cycles with ``cal_fail`` beyond 8%, band step at most 4% and bank cover with 10% spare.
     - The controller's band check counts 64 cycles and raises ``cal_fail`` beyond 8%, then releases at the fixed
       code. Logic bench case ``out_of_reach``: every band 30% slow, ``cal_fail`` raised and the fixed code used.
   * - R7
     - R1 noise was under-budgeted, and at ss, 125 C and 16 GHz/V the jitter reaches 4.5 ps.
     - serious
     - R1 halved with C1 and C2 doubled, Kvco capped at 12 GHz/V, LDO amplifier at most 3 nV/rtHz, ring at least
       2 mW, budget set at 12 GHz/V and 125 C.
     - Row ``jitter`` (and ``jitter_stretch``) from the model bench at every corner, ss at 125 C, estimated from
       the ring's ISF and each block's ``.noise`` at the N = 14 lock point (jitter document). The phase noise by
       source is plotted from the tt run in ``doc/phase_noise_tt.png``. ``tests/test_jitter.py`` checks the
       integral on a flat -100 dBc/Hz (0.141 rad, 6.43 ps) and a 1/f^2 spectrum, rejects bad grids, and checks
       each transfer to the output. Met at tt, ss and ff (1.28, 1.66 and 1.02 ps, stretch goal included).
   * - R8
     - The transistor lock run and the repeated characterisation may take 10 to 40 minutes a corner, beyond the
       default time-out of a bench.
     - moderate
     - ``minutes`` set on the loop bench, one transient a band in the ring bench, doubled-wire rows at the
       temperature ends only, and the two-run scheme if the lock run passes 20 minutes.
     - Built: the CPU times are recorded in the design notes (Run time). The settled 460 ns lock run on the whole
       transistor top took 51 minutes at tt, so the loop bench uses the two-run scheme at every corner: a settling
       run with the fitted oscillator and divider around the transistor detector, pump, filter and bias, and ten
       reference cycles of the whole transistor top. The whole bench then took 1045, 1087 and 1418 CPU seconds at tt, ss and ff. The ring testbench now
       takes 280 to 490 CPU seconds a variant in the runs made, 1.4 to 2.5 times less than before.
   * - R9
     - The duty-cycle budget summed to exactly 3% and gave mismatch to the merger alone.
     - moderate
     - Self-biased restorer that cancels its own offset, 1.8% systematic plus 1% whole-chain mismatch.
     - Built: the buffer bench, with the ring, LDO and divider, prints ``duty_pct`` (rows ``duty`` and
       ``duty_wire2x``, 49.9 to 50.9% over every corner). The mismatch bench ``buffer_mismatch`` runs the same
       testbench for 30 seeds with 10 mV on every transistor (rows ``duty_mismatch``, ``mismatch_samples`` and
       ``mismatch_sigma``). With the ratio-32 bias core it measures 30 of 30 samples at tt (49.22 to 51.85%) and
       26 of 30 at ss (49.05 to 51.76%), where seeds 1, 17, 24 and 30 find no operating point at the ring and
       regulator nodes. ff was not run again with the new core (``signoff sim signoff/noscal7.toml buffer_mismatch
       --corner C``, schematic, design notes, Mismatch).
   * - R10
     - At N = 16 and half the nominal gain the code is 55, and at ff and -40 C it reaches 62 to 70 and raises
       ``cal_fail``.
     - serious
     - I_LSB and the design point re-centred so that codes span 12 to 55, and fixed code 24 keeps 41 degrees.
     - The controller raises ``cal_fail`` and uses the fixed code for a code outside 1 to 63. Logic bench cases
       ``code_12``, ``code_12_high_pump``, ``code_55`` and ``code_beyond_63`` (``cal_fail`` and the fixed code).
       The model bench reads the phase margin at code 24 at every corner (row ``phase_margin_fixed``).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The lock detector compares each 32-cycle window with 4N and allows 2 counts, so a VCO stuck 2.7% slow at
       the top of its range keeps ``locked`` high and ``lol`` low, and 3.95 GHz can even assert ``locked``.
     - serious
     - The lock detector keeps a running total since release and compares it with 4N per window, so any lasting
       frequency error accumulates and clears or blocks ``locked``.
     - The controller keeps the running total (controller document, section Lock detection). Logic bench cases
       ``stuck_slow`` (the VCO capped 2.7% slow after lock clears ``locked`` and sets ``lol``) and
       ``stuck_at_release`` (capped at 3.95 GHz from the release, ``locked`` never asserted).
   * - S2
     - A write of N soon after reset or after a lost lock starts the search after the 24-cycle wait, while C1 is
       still far from vcm, so the MSB decision is wrong and ``cal_fail`` follows.
     - serious
     - The short wait applies only when ``locked`` was high at the write. Otherwise the full 160 cycles are
       waited, and a write never shortens a wait in progress.
     - The controller chooses the wait from ``locked`` at the write and never shortens a running wait. Logic
       bench case ``early_n_write``: N written ten cycles after reset with C1 from 0 V, the search waits 160
       cycles.
   * - S3
     - With 4% band steps the bank may not cover 3.0 and 4.0 GHz at mid-rail at the slow and fast corners, and the
       range rows, measured at vcm plus or minus 0.1 V, do not show it.
     - serious
     - Held: 4% steps cannot cover both corners. The bank now steps 6.5% at band 0 (8.2% at ss) and 4 to 4.7%
       between 3 and 4 GHz, and the band search takes the nearer of the two bands around the target, so the
       residual stays within half a step.
     - Built: project rows ``midrail_cover_high`` (band 0 at vcm at least 4.4 GHz) and ``midrail_cover_low``
       (band 31 at vcm at most 2.7 GHz) on the ring bench at every corner and temperature, met at 4.75 GHz (ss,
       125 C) and 2.68 GHz (ff, -40 C).
   * - S4
     - A window enable synchronised into the ``fcnt`` domain lasts a whole number of ``fcnt`` periods, so counting
       both edges always gives an even count, which doubles the quantisation error of D and makes the lock
       count read 62, 64 or 66 at random.
     - serious
     - One counter on rising and one on falling edges, each with its own synchronised enable, added together, and a
       logic bench sweep of the ``fcnt`` phase reporting the worst bandwidth.
     - The controller has one counter and one synchronised enable for each edge. Logic bench case
       ``fcnt_phase_sweep``: eight phases of ``fcnt`` against ``clk_ref`` at N = 12 and 16, with the worst
       bandwidth from the calibrated codes.

Review of the first loop
------------------------

A second review read the netlists, benches and the tt lock waveform after the first loop locked on transistors at
tt, ss and ff, and reran short block decks at one corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The LDO's noise referred to vctrl was 8.4 to 10.3 nV/rtHz at 1 MHz at 125 C, with the 5 kOhm and 20 kOhm
       divider shunted only above 4 MHz and the amplifier alone at 4.2 to 4.6 nV/rtHz. Kvco was 12 to 15 GHz/V at
       the lock point because the LDO's gain was 1.25.
     - serious
     - The regulator takes vctrl and vcm on two input pairs, so its gain from vctrl is about 0.8 and vreg at vcm stays
       near 0.44 V. The divider is gone, the level shift comes from device thresholds, the amplifier runs at 0.8 mA,
       and the tail bias and the vcm input are filtered.
     - ldo bench, rows ``ldo_noise_1mhz``, ``ldo_noise_3mhz`` and ``ldo_noise_10mhz`` at 125 C at every corner, and
       ``kvco_ghz_per_v`` at band 8. Kvco scaled to 3.5 GHz is 7.6 to 9.3 GHz/V at tt, ss and ff. The 10 MHz row is
       met at tt and ff (2.7 and 2.5 nV/rtHz) and missed at ss (3.1). The 1 and 3 MHz rows are missed at every corner
       (at best 7.0 and 3.7 nV/rtHz), mostly from the bias block's vcm noise, and stay open in ``signoff/pending``.
       The ``jitter`` row carries the LDO's noise into the loop: the model bench prints its share as
       ``jitter_ldo_ps``, 0.51 ps at tt, 0.71 ps at ss and 0.40 ps at ff of totals of 1.28, 1.66 and 1.02 ps
       (``signoff sim signoff/noscal7.toml model --corner C``, an estimate from ``.noise``, jitter document), so the
       open noise rows leave the jitter row met.
   * - L2
     - The tt lock run was read before it settled. The preset ran 1.7 MHz off 4.0 GHz, the 210 ns run ended with
       C1 still moving, and the last 16 cycles were mostly the slope of the tail.
     - serious
     - The preset is corrected along the held slope until the alignment run reads under 0.3 MHz (at most four
       runs, or the bench fails). The lock run lasts 460 ns after the release and is settled only when the means
       of the last two 16-cycle windows agree within 1 ps. The bench returns and prints the release state.
     - Built: ``signoff sim signoff/noscal7.toml loop`` prints ``settle_ns``, both window means and the
       ``release_*`` figures, and unit tests in ``tests/test_loop.py`` hold the settling rule. The whole transistor
       top took 51 CPU minutes at tt for a settled 460 ns run, so the bench uses the two-run scheme at every
       corner (settling run on a fitted oscillator and divider, ``tests/test_fitted.py``, and ten transistor
       cycles that must count 16 and correct the right way). The settling runs settle at 316.5, 212.5 and
       296.5 ns at tt, ss and ff, with lock errors of 0.040, 0.031 and 0.011 ps, spurs of -87.2, -84.4 and
       -86.3 dBc, and 2.36 mW at tt over the ten transistor cycles. ``model_agreement`` reads 4.1%, 13.2% and
       7.6%, met, after the divider's edge and the pump's extra UP charge were put into the characterisation
       (design notes, Controller around the model).
   * - L3
     - The LDO's loop had 39 degrees of phase margin at ff and 32 at ff with resistors +20% and capacitors -20%, and
       its bench fitted a pole to a step delay.
     - moderate
     - A lower-impedance gate node (more amplifier current, 3 kOhm gain resistor) moves the gate pole out. The bench
       opens the sense line and reads the loop gain with a 1 H inductor and 1 F injection, and prints the
       closed-loop -3 dB bandwidth of vreg over vctrl in place of the fitted pole.
     - ldo bench, rows ``ldo_phase_margin`` (every corner) and ``ldo_phase_margin_passive`` (ff with resistors +20%
       and capacitors -20%). Met at 76, 88 and 60 degrees at tt, ss and ff and 51.9 degrees at the crossing,
       with a closed-loop bandwidth of 300 MHz or more.

   * - L4
     - vcm came from a vdd/2 divider of two 1 MOhm resistors and 1 pF (0.5 us at tt, 0.72 us at ss). After a 1 us
       supply ramp with reset released at its end, vcm was 39 mV low at tt and 71 mV low at ss when the first
       band trial is counted 168 cycles later.
     - serious
     - An equal capacitor from the reference to vdd compensates the divider, so it follows vdd/2 through the ramp
       and the buffer slews C1 while vdd rises.
     - Built: the bias testbench's cold-start case (C1 from 0 V through the hold switch) prints
       ``vcm_error_first_trial_mv``, held at 5 mV by the project row ``vcm_cold_start`` at every corner. It reads
       0.01 to 0.06 mV at tt, ss, ff and both crossings (``signoff sim signoff/noscal7.toml bias``, schematic).
       The logic bench's ``cold_start_n12`` and ``cold_start_n16`` and the model bench's calibrations at every
       corner start from C1 = 0 V with the vcm settling of the model's parameters (measured at the corner for the
       model bench).
   * - L5
     - The constant-gm current was 6.56 uA at ss, -40 C and 13.4 to 16.4 uA at ff, 125 C, so I_LSB*R1 spanned
       about -21% to +31% against the 25% that the code span and the fixed-code phase margin rest on. The ring
       and buffer benches fed the LDO from an ideal 10 uA, and the bias bench ran only ss hot and ff cold.
     - serious
     - Bias side: the pump current is vdd/2 across a resistor that tracks R1, so I_LSB*R1 follows vdd alone. The
       LDO and the vcm amplifier stay on the constant-gm core.
     - Bias side built: the bias testbench prints ``ir1_ratio``, held within 0.75 to 1.25 by the project row
       ``ilsb_r1_spread`` at every corner at -40 and 125 C. Over the corners, both temperature ends and both
       crossings it reads 0.937 to 1.070 (``signoff sim signoff/noscal7.toml bias``, with ``--corner ss --at
       temp=-40`` and ``--corner ff --at temp=125 --at vdd=0.665`` for the crossings, schematic). Ring and
       buffer side built: both testbenches feed the LDO from the bias block's ``ibias_ldo`` and its ``vcm``, and the
       ring testbench loads ``ck_div`` with the divider at N = 16, held by its clock enable so that its input
       gate is the load while its cells stay still. On the real bias, duty reads 50.00 to 50.78%
       over tt, ss and ff at -40, 25 and 125 C and 50.19 to 50.78% with doubled wires (``signoff sim
       signoff/noscal7.toml buffer --corner tt``, then ss and ff, schematic). The ring's own figures are under L6.
       The model bench holds the bandwidth and fixed-code phase-margin rows at every corner on the pump currents
       measured there.
   * - L6
     - Mid-rail cover had almost no margin. ``midrail_cover_low`` read 2.68 GHz at ff, -40 C against 2.7, a small
       part of the three-sigma vcm and LDO input offset (about 20 mV sigma of vctrl).
     - moderate
     - The bank is gate capacitance switched to vss and vreg, so it tracks the ring over process and temperature
       instead of moving another 20% with the passive corner. Base load and unit were then set for cover with
       vctrl 60 mV off mid-rail at both ends, with band steps of at most 8%.
     - Project rows ``midrail_cover_high_offset`` (band 0 at vcm - 60 mV, at least 4.4 GHz) and
       ``midrail_cover_low_offset`` (band 31 at vcm + 60 mV, at most 2.7 GHz) beside the mid-rail rows, at every
       corner and temperature on the ring testbench. With the gate-capacitance bank and
       the new regulator, band 0 at vcm - 60 mV reads 4.48 GHz at ss, -40 C, the tightest case (ring testbench,
       schematic), and band 31 at vcm + 60 mV reads 2.62 GHz at ff, -40 C (ring testbench with the divider left
       out, which moves no frequency measurably). At ss, 125 C and tt, 25 C (same deck) they read 5.24 and 1.92 GHz and 5.87 and 2.28 GHz. Band steps
       are at most 7.9% and the smallest adjacent overlap exceeds a band step plus 62.5 MHz by 0.49 GHz or more in
       these runs. The other corners and temperatures of the final bank are not run yet. The mismatch bench
       ``vctrl_offset`` (30 seeds, 10 mV on every transistor of the bias block, hold switch and regulator) reads the
       offset of vctrl at mid-rail, and the project row ``vctrl_offset_3sigma`` holds its three sigma to the 60 mV of
       the offset rows. It reads 122 mV at tt, 155 mV at ss and 112 mV at ff (``signoff sim signoff/noscal7.toml
       vctrl_offset --corner C``, schematic), so the cover is not shown under mismatch. The cause is in the bias
       block's current and the offsets of the vcm buffer and the regulator's input pairs (design notes, Mismatch).
   * - L7
     - The ``meas ... when ... cross=N td=`` lines inside the loops of the ring and buffer benches had no upper
       bound, so a stalled or slow level took its edges from the next one and a failed measure kept the previous
       band's value.
     - moderate
     - Both decks only write waveforms and level windows. A post script times whole periods inside each window,
       checks that the window sits on its vctrl level, and fails the run on a missing period, a gap of most of a
       period at either end, uneven half periods or a collapsed swing.
     - Built: ``tests/test_benchpost.py`` runs a short recorded case in which the ring stops for one level (it must
       fail there while the levels on either side read 3.0 and 4.0 GHz within 0.02%), a whole synthetic run folder
       with one stalled band, a ring that stops inside its window, and the buffer's duty with known answers. Every
       ring and buffer run above went through the same script.
   * - L8
     - The divider had no defined state with ck_div high at power-up. The benches hid this with an ``.ic`` on
       ck_div.
     - low
     - A divider input ``ck_en``, low in reset, holds the internal clock of every TSPC cell and of the
       divide-by-16 ripple low through a NAND2 and an inverter. The ``.ic`` is gone from every bench. The gate
       costs 12.5 ps of ck_div to fdiv delay at tt.
     - Built: the buffer bench without the ``.ic`` meets ``duty`` and ``duty_wire2x`` at tt, ss and ff (49.9 to
       50.9%), the divider bench at tt divides exactly at every N, and the loop bench releases ``ck_en`` 0.5 ns
       into every deck.

Review of the controller, the model and the margins
---------------------------------------------------

A third review read the netlists, the RTL and the benches after the controller, the loop model, the jitter
estimate, the mismatch benches and the doubled-wire rows landed, and ran short decks and directed logic runs at one
corner at a time. Findings M7 to M12 concern the controller and its flow. M13 is the regression's run time.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - While ``ck_en`` held the clock low, the TSPC hold nodes of cells 1 to 4 and the divide-by-16 ripple
       outputs had no DC path and sat at leakage-set levels (0.10 to 0.61 V at ss). With mismatch on the divider,
       seeds 1, 17, 24 and 30 of the duty-cycle bench found no operating point at ss. The delay deck's
       ``.nodeset`` and the bench's retries with raised offsets hid the fault.
     - serious
     - A one-fin rvt reset device from ``ck_en`` on each cell's ``ck_out`` and ``m`` and on every ripple output
       pulls them low, so every stage sits in precharge with a defined level. The ``.nodeset`` and the retries
       are gone.
     - ``buffer_mismatch`` finds 30 of 30 samples at tt, ss and ff, duty 49.24 to 51.89%, 48.75 to 51.72% and
       49.62 to 52.22% (CI run of e3df42f, schematic), rows ``duty_mismatch``, ``mismatch_samples`` and
       ``mismatch_sigma`` met. The divider bench divides exactly at every N with the delay within 0.13 ps of its
       earlier figure, and the held levels read 0.1 mV or less. The model bench's delay deck runs with no
       ``.nodeset`` at every corner.
   * - M2
     - The pushing figure was read 2.6 ns after a 1% supply step, while the supply reaches vreg through vcm and a
       filter of hundreds of ns. The stretch row printed 0.0078 %/% where the settled figure is near 0.2 %/%.
     - moderate
     - The ring bench reads settled pushing from two runs that start from their own operating points at vdd and
       1.01 vdd with vctrl at the same voltage, and prints the stepped figure as ``pushing_fast_pct_per_pct``.
     - Ring bench, stretch row ``supply_pushing`` at -40, 25 and 125 C. Settled 0.136 to 0.219 %/% over tt, ss
       and ff, not met, and 0.011 %/% or less read after the step (CI run of e3df42f, schematic). The
       threshold-tracking regulator (design notes, Kvco at the lock point) removes vcm from vreg at the hold
       point and is not merged.
   * - M3
     - The vctrl offset at mid-rail has a floor of about 79 mV three sigma under a flat 10 mV per device, set by
       the vcm buffer's input pair and the regulator's vctrl pair. At that offset band 0 at ss, -40 C could not
       reach 4.4 GHz.
     - serious
     - The offset cover rows are read at 75 mV, the larger of 60 mV and the measured three sigma, and the bank's
       base load went from 1350 to 1130 fins with a larger unit. The offset row itself stays open with three
       recorded attempts, of which an auto-zeroed vcm buffer meets it but is not built into the design.
     - ``vctrl_offset`` prints the linearised sigma and its three largest contributors beside the 30-seed figure
       (79.0, 79.2 and 78.7 mV three sigma at tt, ss and ff, against 71.9, 69.8 and 74.1 mV from the seeds).
       ``midrail_cover_high_offset`` reads 4.50 GHz at ss, -40 C and ``midrail_cover_low_offset`` 2.66 GHz at ff,
       -40 C, both met at every corner and temperature (CI run of e3df42f, ring bench). Records in
       ``doc/records/offset_*.md``.
   * - M4
     - The LDO's noise floor at 1 MHz came from the vcm amplifier, the LDO amplifier, the 20 kOhm tail-filter
       resistor and the vdd/2 divider together, so no single filter could reach 3 nV/rtHz.
     - moderate
     - vcm filter 20 kOhm and 100 pF, amplifier at twice the current with Rgain halved, and a 1 MOhm, 10 pF tail
       filter, both filters bypassed while ``hold`` is high (a new LDO port). The review's 2 kOhm and 100 pF tail
       filter was tried and dropped, because the 10 uA bias current could not charge it within the wait after a
       cold start.
     - ldo bench, rows ``ldo_noise_1mhz``, ``ldo_noise_3mhz`` and ``ldo_noise_10mhz`` met at tt, ss and ff at
       125 C (2.41, 2.19 and 2.14 nV/rtHz worst, at ss, CI run of e3df42f), with the three largest contributors
       printed. The phase margin rows read 69.0 deg and 61.8 deg at ff and more elsewhere, and jitter 0.96 to
       1.41 ps. The bias bench's cold start now carries the regulator and checks that it regulates at the first
       trial.
   * - M5
     - The ring's switched bank nodes floated while their switch was open, and the frequency drifted between the
       ring bench's windows (377 ppm at tt, -40 C).
     - moderate
     - A one-fin hold device on each switched node, on exactly when its switch is off, takes the node to the rail
       that keeps its MOS capacitor in its low-capacitance state.
     - Ring bench drift between windows (``drift_ppm``): -29 to +0.2 ppm over every corner and temperature in the CI
       run of e3df42f, against +377 and +397 ppm at tt, -40 C before.
   * - M6
     - The calibrated bandwidth sat at 7.78 to 9.84 MHz over the corners and crossings, centred near 8.8 MHz, and at
       ss, -40 C and 0.665 V N = 12 and N = 16 read 9.38 and 7.78 MHz.
     - moderate
     - The N dependence was the model's own: it joined the measured tuning points by straight lines, so its Kvco at
       lock was the slope of the segment on one side of vcm, 20% apart on the cold curves. The curves are now a
       monotone cubic. ``k_target`` went from 78 to 90 (K = 5.625), which centres the bandwidth on 10 MHz. What
       remains of the N dependence is the tuning curve's real curvature between vcm and the lock point, up to
       about 5%, inside the budget.
     - Model bench at tt, ss, ff and the four crossings at both wire scales: 9.46 to 10.65 MHz, N = 12 and 16
       within 6.2% of each other, codes 21 to 44 (``signoff sim signoff/noscal7.toml model`` with the crossing
       settings in the design notes, Controller around the model, before the regulator and bank repairs above).
       With those repairs the CI run of e3df42f reads 9.94 to 10.47 MHz at tt, ss and ff at both wire scales,
       and three crossings read 9.41 to 10.53 MHz. The slow-and-cold crossing stops at an operating point in its
       characterisation and is listed in ``signoff/pending``.
       Logic bench 0 failures in 15 cases with the new value (34 cases now, 0 failures at e726787).
   * - M7
     - The fcnt phase sweep judged only the bandwidth range, so counts planted always even (D = 52 to 56 at
       N = 12) still passed it.
     - serious (verification)
     - The sweep also requires an odd D at each N and a spread of D of at most 2, and a new case holds every count
       to f T/8 within one count, with f read from the model's own fcnt edges over that window.
     - Logic bench cases ``fcnt_phase_sweep`` (D 51 to 53 at N = 12 and 68 to 69 at N = 16, 11 of 16 odd) and
       ``count_accuracy`` (56 counts, worst 0.98 counts), 0 failures in 25 cases at d0d491c
       (``signoff sim signoff/noscal7.toml logic``). The planted fault ``tests/faults/even_count.patch`` (the fall
       counter clocked by ``fcnt``) fails both, and is a ``[[fault]]`` of the sign-off run.
   * - M8
     - ``auto_relock``, the wait after a loss of lock, ``start`` and the clearing of ``lol`` had no case: with the
       lost-lock term taken out of the wait choice, the wait after ``lol`` fell from 160 to 24 cycles unseen.
     - serious (verification)
     - Cases for each.
     - Logic bench cases ``auto_relock_slow`` (band capped 3% slow, 160 cycles from ``lol`` to the first trial,
       locked again 3.78 us after ``lol`` once the cap is lifted; 24 cycles without the lost-lock term),
       ``start_restart`` and ``lol_clear``, at d0d491c.
   * - M9
     - The pump took ``test_code`` at the start of the gain phase, but the division read the live register, so a
       write of 48 during calibration gave code 62 instead of 31 and no ``cal_fail``.
     - moderate
     - The code the pump takes is latched, and the division multiplies with the latched copy.
     - Logic bench case ``test_code_write``: 48 written during the gain phase, pump at 24, D 73, code 30 (63 on the
       old RTL).
   * - M10
     - Three causes of ``cal_fail`` had no case: D of 0 or less, a code below 1, and a band check missed on the
       fast side.
     - moderate (verification)
     - One case each. A fourth failure, a loop that never locks, now also sets ``lol`` 32 lock windows after the
       release and, with ``auto_relock``, restarts the sequence with the long wait.
     - Logic bench cases ``gain_dropout`` (D 0), ``code_below_one`` (``k_target`` 1), ``check_miss_fast`` (band 31
       at 4.75 GHz, 18.9% fast), each with ``cal_fail`` and the fixed code 20, and ``lock_timeout`` and
       ``lock_timeout_relock`` (``lol`` 32.2 windows after the release, the 160-cycle wait, locked again 3.65 us
       later).
   * - M11
     - ``ck_en`` was the first stage of the reset synchroniser, so a metastable level could reach the analog clock
       gate.
     - low
     - ``ck_en`` is a flop of the synchronised reset domain. The divider and fcnt start one cycle after the logic
       leaves reset.
     - Logic bench ``reset_outputs``: no unknown output, ``ck_en`` high from the third edge after ``rst_n``
       (first edge on the old RTL). The flow's timing run reads the path as an ordinary clk_ref register output.
   * - M12
     - The plan called ``fcnt`` an asynchronous clock. Written as ``set_clock_groups -asynchronous``, that leaves the
       40 count and snapshot bits that cross into ``clk_ref`` with no bound at all.
     - serious (flow)
     - ``flow/noscal7_ctrl.sdc`` bounds each direction with ``set_max_delay -ignore_clock_latency``, one ``fcnt``
       period (2857 ps) into the ``fcnt`` domain and one ``clk_ref`` period (4000 ps) back, with
       ``set_false_path -hold`` on the same paths and its reason beside each. It has no clock groups and no full
       false path.
     - Flow bench (``signoff sim signoff/noscal7.toml flow``, stock ORFS flow on asap7, OpenSTA at the slow and fast
       libraries with a 5% derate): setup slack 1.539 ns slow and 1.752 ns fast, hold 0.063 and 0.018 ns, no route
       violation, on the RTL of c438d4a. The smallest slack on the crossing bounds at the slow library was 2551 ps
       into ``fcnt`` and 3172 ps back (flow bench at baa9c59). The planted fault
       ``tests/faults/crossing_bound_ns.patch`` writes the bound into ``fcnt`` as 2.857 and turns both setup rows
       negative, and is a ``[[fault]]`` of the sign-off run.
   * - M13
     - The clean-clone CI of 75329c3 took 78 minutes of wall time and 442 CPU minutes on eight cores, about four
       hours on a two-core machine against the 120 minutes after which nothing lands, with the flow and the faults
       still to come. The ring bench was 43% of it, the loop bench 22%, the model bench 17% and the duty-mismatch
       bench 9%, and the ring, ldo and bias benches ran some variants twice.
     - serious
     - Every row of a bench has the same temperatures, so no variant runs twice (ldo and bias). The ring bench sweeps
       the bands at each control level in one run and runs the inner levels only at the lock and cover bands. The
       loop bench takes its band and code from the controller calibrating the model at the corner, and runs the band
       search and gain estimate on transistors at tt alone. The model bench measures one tuning curve first and then
       only those its locks end on. The ldo, buffer, duty-mismatch and bias decks step at 50 steps a cycle, the
       buffer deck's 2 ps or 1 ns. The deck runner is a module of its own under every bench, and no module imports
       a bench (``tests/test_layers.py``).
     - The CPU table of the clean-clone CI runs of fa2de7a, eaf1ee4 and a104500 (design notes, Run time), which
       ``make test`` prints: 130, 152 and 167 CPU minutes and 20 to 26 minutes of wall time for the whole
       ``.ci/run`` on eight cores, the same decks on a machine whose speed varied, with the same 39 of 48 rows met
       as the run of e3df42f. With the flow and the four faults estimated at 36 to 42 CPU minutes, the whole run
       comes to 167 to 209, under the 200 of the budget in the two faster runs and 5% over it in the slowest,
       which still lands on two cores in about 107 minutes.
       The transistor calibration at tt then moved to a bench of its own outside CI, and the CI run of d26c01a,
       with the layout flow and the four planted faults, took 175 CPU minutes (153.8 for the benches, flow
       included, and 21.7 for the faults) and 33 minutes of wall time.

Review of the release candidate and of the fractional mode's plan
-----------------------------------------------------------------

A fourth review read the changed netlists and benches after both modes, the datasheet, the controller's flow and
the four planted faults landed, reran the model bench at ss, the logic bench with five planted bugs and the loop
bench at ss with doubled wires, and read the plan's two new parts, the regulator's reference and the fractional
mode. P6 to P8 concern the fractional mode. P6 and P7 are covered by its first part, and P8 by the transistor
lock in fractional mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The pump bench fed the pump from an ideal 10 uA, while the top feeds it from the bias block (12.0 uA at ff,
       125 C, 0.665 V and 7.96 uA at ss). The listed miss at that crossing (5.015%) was put down to the UP sources'
       headroom at code 63, but it is off-state leakage of the unused fins at code 1.
     - moderate
     - The pump bench feeds the pump from the bias block as the top does, with ``azs`` and ``azh`` low (track,
       the lock state), and prints the bias current. Fed that way, one more crossing missed: at ss, 125 C, 0.665 V
       with R and C at 0.8 the bias block gives 11.76 uA, and at code 63 and 0.45 V the UP sources ran short of
       headroom (6.02%). Both steering pairs and the replica's switches now have twice the fins, so the switches
       drop less at the top code. Leakage was not cut, because two fins a unit doubled the code-1 leakage (7.57%).
     - Pump bench (``signoff sim signoff/noscal7.toml pump``) at 82ab632: 0.72%, 1.72% and 0.88% at tt, ss and ff
       (row ``pump_match``). Crossings (``make crossings`` rules): ff, 125 C, 0.665 V 4.50% at code 1, set by
       off-state leakage, slow and cold 1.62%, ss, 125 C with the passives at 0.8 3.30%, ff, -40 C with the
       passives at 1.2 0.77%. The fault ``pump_up_switch_fins`` still fails the row (12.37% at ss).
   * - P2
     - With every bit off at ss and 125 C the open 2016-fin slvt switch leaks 16.7 uA and the bank node sits at
       433 mV, so the comment that the bank capacitor stays out of inversion was false there. Holding the nodes
       hard to the rails is worse (band 0 fell from 7.84 to 4.17 GHz).
     - low
     - The comment beside the bank's hold devices now says that the open switches' leakage lifts the off node
       when hot and why the hold stays weak. The devices are unchanged.
     - Ring bench at 2f75a27, ss at 125 C: band 0 6.611 GHz at vcm and 5.533 GHz at vcm - 75 mV, band 31
       1.743 and 1.959 GHz at vcm + 75 mV. The four cover rows hold at every corner and temperature (worst 4.509 GHz
       against at least 4.4 at vcm - 75 mV, ss, and 2.658 GHz against at most 2.7 at vcm + 75 mV, ff).
   * - P3
     - The ten transistor cycles at ss with doubled wires failed their check although the loop corrected the right
       way. The release placed the reference with an assumed 25 ps of reference-buffer delay, which is 77.5 ps in
       that variant, so the intended 50 ps step started at -3.5 ps, below the loop's own lock point of +13.9 ps,
       and a check that judged the error against zero read "wrong way".
     - moderate (verification)
     - The release places the reference with the variant's measured reference-buffer delay, and the ten cycles
       and the agreement are judged against the settling run's static error, not against zero.
     - ``signoff sim signoff/noscal7.toml loop --corner ss --at wire_scale=2`` passes at a8e1749 and again on the
       circuits of d41104d: ten transistor cycles from 49.13 to 26.70 ps, 35.47 to 13.05 ps from the settling run's
       static error, with vctrl +0.214 mV and 16 VCO cycles a reference cycle, lock error 0.026 ps, agreement
       16.76%, spur -75.9 dBc (835 CPU seconds).
   * - P4
     - The logic case ``count_accuracy`` read the count inside the counter, so a fault between the counter and the
       controller (bit 0 cleared at the controller's input) passed it.
     - low (verification)
     - The case reads the count where the controller takes it, on the controller's own ``measure_count`` and
       ``sample_count``.
     - Logic bench (``signoff sim signoff/noscal7.toml logic``): 0 failures in 29 cases at f1f3286. On a
       scratch copy with bit 0 cleared at the controller's input, ``count_accuracy`` fails (worst 1.41, 1.63 and
       1.37 counts), where the old case passed. The planted ``even_count`` fault fails 3 of the 29.
   * - P5
     - The threshold-tracking regulator that met both Kvco rows can't meet them together with the noise and offset
       rows at the plan's power. Every amplifier's noise reaches vctrl through the control pair's gm, which would
       need about 1.4 mA undegenerated and three to four times that degenerated, and the reference pair's offset
       reaches vreg one for one, so both pairs would need auto-zeroing.
     - serious (plan)
     - The regulator stays as built. ``kvco_lock_low`` and ``kvco_lock_high`` stay printed as unmet with their three
       records as ``out_of_reach``, and the threshold record gives the analysis. The gain calibration carries the
       spread. The offset row is met by auto-zeroing the vcm buffer, with the controller driving its track,
       sample and hold states (``azs``, ``azh``), and the cover rows stay at 75 mV.
     - ``vctrl_offset_3sigma`` on the auto-zeroed buffer at edc8152: 53.19, 50.95 and 55.60 mV at tt, ss and
       ff (linearised 54.06, 53.87 and 54.79 mV), bench ``vctrl_offset``. Logic cases ``autozero_cold_start``,
       ``autozero_n_write``, ``autozero_lol`` and ``autozero_write_in_hold``. Model rows ``relock_vcm_offset``,
       ``unlock_vcm_offset`` and ``lol_vcm_offset`` with the buffer's offset at plus and minus 50 mV. The Kvco rows
       print 3.767 and 13.33 GHz/V with ``out_of_reach``. Both modes' bandwidth in the modes document.
   * - P6
     - In fractional mode the divider miscounts. Its cells read their program bits at different points of the
       cycle, so a modulus set 250 ps after ``fdiv`` rises reaches x0 a cycle early at 3.0 GHz, and while n4 is low
       x3 divides at a phase of its own, so a step from 15 to 16 gives one cycle of 15, 23 or 31 periods.
     - critical (plan)
     - Load the program bits through a register after every cell has read them (for example on the falling edge of
       ``fdiv``), and keep x3 in step while n4 is low.
     - Fractional divider bench (``signoff sim signoff/noscal7.toml divider_frac``, row ``divider_frac_cycles``):
       0 wrong cycles at tt, ss and ff, at 3.0 and 4.0 GHz, over ten timed cycles a clock with steps from 15 to 16
       after three, one and two short cycles, a random modulus of 9 to 15, and 20 followed by 9, each change 30 ps
       (3.0 GHz) or 400 ps (4.0 GHz) after ``fdiv`` rises. The register loads two VCO periods after ``fdiv``
       rises and x3 is parked while the range is short. A long random sequence of 9 to 20 is not run on
       transistors (open list, ``divider_frac_random``).
   * - P7
     - At 5 MHz with R1, C1 and C2 unchanged, fractional mode misses its own rows at ff: R and C at 0.8 raise the
       zero to 2.67 MHz against a 3.2 to 3.6 MHz crossover, leaving 43 to 45 deg of phase margin and 3.0 to 3.6 ps
       of quantisation jitter.
     - high (plan)
     - Double R1 in fractional mode with a segment that a switch shorts in integer mode, so the zero and the C2 pole
       follow the bandwidth, and budget the jitter at each corner's R, C and temperature.
     - Filter bench (row ``r1_segment_switch``): R1 reads 1517.5 and 3000 Ohm in the two modes at tt, and the
       switch at most 26.5 Ohm at ss over vcm +- 0.1 V. Model bench's fractional rows at b79b705, calibrated by the
       controller RTL at N = 14 + 1/3 and 14 + 2^-10: bandwidth 4.71 to 5.36 MHz, phase margin 58.4 to 62.1 deg
       (ff lowest), jitter 2.92 to 3.84 ps (estimate), spur at most -53.7 dBc and relock 3.21 to 3.34 us at tt, ss
       and ff. The 3 ps stretch row is met at ss only.
   * - P8
     - The fractional lock test passes by chance: the phase error carries the modulator's own accumulated phase,
       so two 64-cycle means of a perfect lock at N = 14 + 1/3 differ by about 4.4 ps rms.
     - medium (plan)
     - Take the co-simulated modulator's accumulated phase off each sample before averaging.
     - Not built yet. The transistor lock in fractional mode at tt will cover it.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Held band and pump code let a later temperature change move the bandwidth with Kvco, unflagged.
     - moderate
     - Datasheet note: bandwidth holds at the last calibration's temperature; write ``start`` after a large change.
     - Document only; no run.
