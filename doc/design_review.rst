Design review
=============

The plan was reviewed before any circuit was drawn, by reading it and working concrete cases by hand. A second
round of cases on the plan followed. Each finding below names the fix taken into the design and the test or run
that shows it. Where that test is not built yet the row says so, and the finding stands in ``signoff/pending``
under its own key until it is.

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
     - Not built yet: logic bench cases at N = 12 and 16 with ``fcnt`` from the model, and the flow's timing of
       the ``fcnt`` domain.
   * - R2
     - At code 24, N = 14 and 8 GHz/V the closed-loop bandwidth with the C2 pole, LDO pole and sampling delay is
       14 MHz, so calibration would put both bandwidth rows above 12.5 MHz.
     - serious
     - Design point moved to 10 MHz: R1 = 1.5 kOhm, C1 = 62 pF, C2 = 3.2 pF, code 27 at 1.65 uA (45 uA).
     - Built: the loop bench at tt runs the two-point estimate on transistors, computes the code with the gain
       target set for this design point, and locks the transistor loop with it (row ``lock_typical``). The
       bandwidth rows and the known-answer test of the bandwidth fit come with the model, not built yet.
   * - R3
     - At power-up a 25 uA vcm buffer takes about 500 ns to charge C1 from 0 V, but the first band bit is counted
       after 8 cycles, so the search lands half the bank away.
     - serious
     - ``hold`` asserted in reset, a 160-cycle wait after reset or loss of lock and 24 cycles after a change of N,
       and a class-AB vcm buffer sized for 74 pF.
     - Partly built: the bias block's bench loads vcm with 74 pF and prints its slew and settling. The model's
       and the logic bench's cold-start cases are not built yet.
   * - R4
     - Single-edge counting leaves D at 12 to 18 counts at low gain, so count quantisation alone takes 6 to 17% of
       the bandwidth budget, and the vcm buffer and switch resistance add 12.5%.
     - serious
     - Count both edges (D about 61, at least 37), hold Kvco within 6 to 12 GHz/V, keep switch plus vcm
       resistance under 45 Ohm, and recount the budget to 24% worst case.
     - Partly built: the ring bench prints ``kvco_min`` and ``kvco_max``, and the loop bench prints D. The ring's
       gain at the lock point is 12 to 15 GHz/V, above the planned span, which is open in the design notes. The
       logic bench case at the lowest gain and the bandwidth rows are not built yet.
   * - R5
     - The relock sum left out the band check and counted the lock windows wrongly, 3.9 to 4.7 us instead of the
       stated figure.
     - moderate
     - Lock windows of 32 cycles counted from release, budget recounted to 918 cycles (3.7 us).
     - Not built yet: the ``relock`` row from the model, with the sequence's phases printed.
   * - R6
     - A 15% band check passed a band that the loop cannot pull to the target within the control range.
     - moderate
     - Band check over 64 cycles with ``cal_fail`` beyond 8%, band step at most 4% and bank cover with 10% spare.
     - Not built yet: logic bench case with the target beyond the best band's reach.
   * - R7
     - R1 noise was under-budgeted, and at ss, 125 C and 16 GHz/V the jitter reaches 4.5 ps.
     - serious
     - R1 halved with C1 and C2 doubled, Kvco capped at 12 GHz/V, LDO amplifier at most 3 nV/rtHz, ring at least
       2 mW, budget set at 12 GHz/V and 125 C.
     - Not built yet: the ``jitter`` row from the model, the phase-noise-by-source plot and a known-answer test of
       the jitter integral.
   * - R8
     - The transistor lock run and the repeated characterisation may take 10 to 40 minutes a corner, beyond the
       default time-out of a bench.
     - moderate
     - ``minutes`` set on the loop bench, one transient a band in the ring bench, doubled-wire rows at the
       temperature ends only, and the two-run scheme if the lock run passes 20 minutes.
     - Built: the CPU times of the loop bench at every corner are recorded in the design notes. With the 360 ns
       lock run the whole bench takes 25 minutes at tt and ss and 31 minutes at ff, where the two-run scheme is
       not built yet.
   * - R9
     - The duty-cycle budget summed to exactly 3% and gave mismatch to the merger alone.
     - moderate
     - Self-biased restorer that cancels its own offset, 1.8% systematic plus 1% whole-chain mismatch.
     - Partly built: the buffer bench, with the ring, LDO and divider, prints ``duty_pct`` (rows ``duty`` and
       ``duty_wire2x``, 49.9 to 50.9% over every corner). The 30-seed mismatch bench (``duty_mismatch``) is not
       built yet.
   * - R10
     - At N = 16 and half the nominal gain the code is 55, and at ff and -40 C it reaches 62 to 70 and raises
       ``cal_fail``.
     - serious
     - I_LSB and the design point re-centred so that codes span 12 to 55, and fixed code 24 keeps 41 degrees.
     - Not built yet: logic bench cases at codes 12, 55 and beyond 63, and the ``phase_margin_fixed`` row.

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
     - Not built yet: logic bench case with the VCO held 2.7% slow.
   * - S2
     - A write of N soon after reset or after a lost lock starts the search after the 24-cycle wait, while C1 is
       still far from vcm, so the MSB decision is wrong and ``cal_fail`` follows.
     - serious
     - The short wait applies only when ``locked`` was high at the write. Otherwise the full 160 cycles are
       waited, and a write never shortens a wait in progress.
     - Not built yet: logic bench case writing N ten cycles after reset with C1 from 0 V.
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
     - Not built yet: logic bench sweep of the ``fcnt`` phase.

Review of the first loop
------------------------

The first transistor loop and its block benches were reviewed by reading the netlists, logs and waveforms of the
runs at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The LDO's noise referred to vctrl is 8 to 10 nV/rtHz at 1 MHz, well above the planned 3 nV/rtHz, because
       its feedback divider is filtered only above 4 MHz. Kvco at lock is 12 to 15 GHz/V against 6 to 12.
     - serious
     - Open.
     - Open.
   * - L2
     - The tt lock run was read before it settled. The preset ran 1.7 MHz off 4.0 GHz, the 210 ns run ended with
       C1 still moving, and the last 16 cycles were mostly the slope of the tail.
     - serious
     - The preset is corrected along the held slope until the alignment run reads under 0.3 MHz (at most four
       runs, or the bench fails). The lock run lasts 360 ns after the release and is settled only when the means
       of the last two 16-cycle windows agree within 1 ps. The bench returns and prints the release state.
     - Built: ``signoff sim signoff/noscal7.toml loop`` at tt, ss and ff prints ``settle_ns`` (344.5, 288.5 and
       300.5 ns), both window means and the ``release_*`` figures, and meets ``lock_typical``,
       ``lock_corners``, ``reference_spur`` and ``power`` on the settled part. ``model_agreement`` waits for the
       model. Unit tests in ``tests/test_loop.py`` hold the settling rule.
   * - L3
     - The LDO's own loop has 32 to 59 degrees of phase margin over the corners, and its pole figure is a fitted
       delay, not a pole.
     - moderate
     - Open.
     - Open.
   * - L4
     - vcm from a 1 MOhm divider is still 39 to 71 mV low when the first band trial is counted after a cold start.
     - serious
     - Open.
     - Open.
   * - L5
     - The bias current spreads about -21% to +31% in I_LSB times R1, and the ring and buffer benches feed the LDO
       from an ideal 10 uA.
     - serious
     - Open.
     - Open.
   * - L6
     - Mid-rail cover at ff, -40 C misses its limit by 20 MHz only, far less than the expected vcm offset.
     - moderate
     - Open.
     - Open.
   * - L7
     - The looped ``meas`` lines of the ring and buffer benches have no upper bound, so a slow level can be judged on
       a neighbour's crossings.
     - moderate
     - Open.
     - Open.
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
