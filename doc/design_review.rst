.. ------------------------------------------------------------------
.. design_review.rst: design review findings and their cover
.. ------------------------------------------------------------------

====================
varclk design review
====================

The plan of varclk was read against its requirements before any circuit was built, and again after
its revisions and after the first loop on transistors. Every finding is a concrete case that breaks
the design, and each fix is carried by the architecture. A finding is high when it stops lock,
misses a row of the specification or hides such a miss, medium when it costs a block budget or a
margin or weakens a check, and low when it costs only headroom. The last two columns name the
bench, row or test that covers the finding, and its state.

1. Findings on the plan
-----------------------

Each row below is a case that broke the first plan, with the fix that the architecture now carries.
L1 to L6 are the lesser findings of the same reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR1
     - Capture. REF is compared only inside sel (±T/4), so the loop captures within 3.1 %, while
       band search leaves up to ±10 %. Outside the window the PFD latched DN for a whole period
       (240 mV).
     - high
     - An FLL brings the count within ±1 % before every close. The PFD flops clear at sel's fall,
       and the loop bench enters 10 mV from lock.
     - ``logic`` bring-up scenarios (FLL before ALIGN and CLOSE) with the model's assertion that
       sel is high at every REF rise after CLOSE, ``loop`` row ``lock``
     - built, run pending
   * - DR2
     - CLOSE at a random ring phase. REF fell inside the window only 6 % of the time, and
       otherwise the mux swallowed or doubled edges.
     - high
     - ALIGN holds div8 in reset with sel high, so the line follows REF, and releases on the tap
       edge that REF's rise produces.
     - ``align`` row ``align_first_window`` (five ring phases)
     - built, run pending
   * - DR3
     - Band 0 short of 4.8 GHz at ss, because the tt target ignored the slow factor (6.1 × 0.7 =
       4.27 GHz).
     - high
     - Targets are set per corner (band 0's top ≥ 5.05 GHz at ss, band 7's bottom ≤ 3.05 GHz at
       ff), and the band loads are switched MOS capacitors.
     - ``tuning`` rows ``range_low``, ``range_high``, ``band_overlap``
     - built, run pending
   * - DR4
     - Converter headroom. vc = 0.50 V needed 0.75 V above a 0.665 V supply, and the gain
       collapsed above about 0.35 V.
     - high
     - The control range is 0.10 to 0.35 V, with the input device near weak inversion and the
       presets inside the range.
     - ``vi`` row ``vi_slope``, ``tuning`` row ``gain_flatness``
     - built, run pending
   * - DR5
     - Gain-flatness budget spent before the converter. A 34 % fixed share of the delay alone
       bows the gain by +14.6 / −12.7 %.
     - high
     - Slopes are budgeted instead of linearity: ±5 % for vi, ±7 % for the line's df/dI, an
       unstarved share ≤ 12 % of T/2, and the output NAND starved.
     - ``vi_slope``, ``line`` rows ``line_slope`` and ``line_unstarved``, ``gain_flatness``
     - built, run pending
   * - DR6
     - Loop gain inconsistent, and calibrated to g instead of bandwidth. G = 16 gave 41 MHz, a
       fixed g spans 20 to 30 MHz over 400 to 600 MHz, leakage moved the calibration 10 to 16 %,
       and G had no headroom at ss.
     - high
     - The nominal numbers are made consistent, and g_target per f_ref sits in a register.
       Calibration follows the FLL with equal up and down kicks, G has 6 bits (nominal 32),
       leakage stays ≤ 0.2 nA and kicks last one REF period.
     - model rows ``bandwidth_min`` and ``bandwidth_max``, goal ``bandwidth_ratio``, ``logic``
       scenario "calibration that can't succeed", ``cp`` leakage row
     - built, run pending (model rows: not built yet)
   * - DR7
     - Band search rejected valid bands: band_err at ff for REF 400 to 414 MHz and a hole at ss.
     - high
     - Each band is counted at both ends of the central 80 %, and the band with the largest
       margin wins. The search starts from the slowest band.
     - model row ``bringup_lock``, ``logic`` bring-up scenarios at 400, 500 and 600 MHz (tt
       parameters) and "no valid band"
     - built, run pending (model rows: not built yet)
   * - DR8
     - Loss of reference. With REF stuck low sel waited for the injected edge, so the ring, div8
       and the watchdog stopped and vc railed in about 3 ns.
     - high
     - sel is a one-shot, two misses force hold and inj_en 0, and the watchdog runs on the free
       ring. On REF's return the loop goes through FLL, ALIGN and CLOSE with the held vc.
     - ``ref_stop`` (REF stopped high and low), ``logic`` scenarios "long loss of reference with
       vc drift" and "REF stopped high", model rows ``relock`` and ``bringup_lock``
     - built, run pending (model rows: not built yet)
   * - DR9
     - The step response measured the stimulus. The phase error's decay gives τ ≈ T_ref at every
       corner and a model-to-transistor ratio near 1 whatever the loop does.
     - high
     - τ is taken from vc's relaxation with the step's cycle left out and the trim frozen, by the
       same extraction in model and transistors.
     - model rows ``bandwidth_min``, ``bandwidth_max`` and ``model_agreement``
     - not built yet
   * - DR10
     - The simulation plan did not fit CI. The loop run was about 0.9 µs at 1 ps steps (30 to 100
       min a corner), behind 900 PFD and pump transients.
     - medium
     - SETTLE and LOCK_N are registers, and the loop bench enters at CLOSE and runs about 0.25
       µs. Each seed gets one PFD and pump transient, the wire-load report runs outside CI, and
       each bench has a CPU budget.
     - CI time in ``.ci/run``'s log, under 60 min on 8 cores
     - run pending
   * - L1
     - Trimmed phase error. A coarse arbiter offset and trim step leave under 1 ps for the rest
       at the worst of 30 seeds.
     - medium
     - The arbiter offset σ is at most 0.6 ps and the trim step at most 1 % of Icp. Each seed is
       measured at its own lock vc, and the trim saturates with trim_err.
     - model row ``phase_error_trimmed``, ``cp`` trim step rows (min, max), ``logic`` scenario
       "trim at its rail"
     - built, run pending (model row: not built yet); under mismatch the trim steps the wrong way
       in 5 of 10 seeds (estimate)
   * - L2
     - Codes crossing into the line domain could change during an injection, and COUNT could be
       read while it runs.
     - medium
     - The trim steps one LSB at a time, retimed into the REF domain, and the logic runs on REF's
       falling edge. COUNT is stopped before it is read.
     - ``logic`` row ``logic_failures`` (checks that outputs change only while REF is low and
       that codes step by one LSB or not at all in a closed loop)
     - built, run pending
   * - L3
     - Power-up without REF left the logic's outputs undefined until a clock ran.
     - medium
     - An asynchronous reset sets inj_en 0, hold 1, preset vmid and div8's rst_n low.
     - Icarus reset test (``tests/test_logic_reset.py``), ``div8`` case of rst_n low with no
       clock
     - built, run pending
   * - L4
     - The window's close. A selb that is not derived from the window leaves a runt on the mux
       output, and an fb sharpened unlike the mux gives jitter the trim can't see.
     - medium
     - selb is derived so that the mux output shows no runt, and both PFD inputs are sharpened
       the same way as the mux.
     - ``ref_stop`` no-runt check, ``line`` row ``line_match``
     - built, run pending
   * - L5
     - div8's ceiling. A band search through the fast bands could clock div8 beyond its range.
     - low
     - Band search stops at the first band that holds the target, and div8 counts up to 8 GHz.
     - ``div8`` row ``div8_count``
     - built, run pending
   * - L6
     - Power budgets. vi and rbias each carry a copy of I_line.
     - low
     - Each is held to 0.4 mW.
     - rows ``vi_power`` and ``rbias_power``, ``loop`` row ``power``
     - built, run pending

2. Findings on the second reading of the plan
---------------------------------------------

The second reading of the plan came as four cases, worked here against the landed circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR11
     - A REF stopped high was not seen as missing. The gated REF rose with every sel, giving
       about 55 ps of UP (≈ 6 mV) a window, and the ring jumped about T/4 early. Taken with DR30.
     - medium
     - Two misses force hold (DR14), and selr makes the case a missed window (DR30).
     - ``ref_stop`` with REF stopped high and the pump and filter in, judging that vc moves less
       than 15 mV from the stop to hold, ``logic`` scenario "REF stopped high"
     - built, run pending (21.3 mV in the logic testbench at tt)
   * - DR12
     - The random-jitter estimate left out vi and rbias. Their noise moves every stage and the
       pump together, and one bias device alone gives about 0.9 ps rms over a 2 ns period.
     - medium
     - .noise of vi and rbias at the lock vc enters as fractional frequency noise common to all
       stages.
     - model row ``random_jitter`` and its noise plot, a model test in which removing this source
       lowers rj_ps
     - not built yet
   * - DR13
     - The relock FLL ended at 7.8 %. Its ±10 counts are 7.8 % at M = 128, while the window
       captures 3.1 %.
     - high
     - The tolerance is M/128 (one count at M = 128), and the FLL counts with inj_en 0.
     - ``logic`` scenario "long loss of reference with vc drift" (over 35 mV, relock FLL at M =
       128), model row ``relock``
     - built, run pending (model rows: not built yet)
   * - DR14
     - A short dropout left LOCKED with the loop open. Nothing acted on miss, inwin went stale
       and the lock flag stayed high.
     - high
     - A sticky ref_lost in the div_clk domain (two misses or the watchdog) forces hold and
       inj_en 0, clears the lock flag at once and sends the sequencer to FLL.
     - ``logic`` scenarios "two-edge dropout" and "long loss of reference with vc drift"
     - built, run pending

3. Findings on the first transistor loop
----------------------------------------

These cases come from the first loop on transistors, with figures from the CI run of 21:38 and one
simulation of the mux and fb paths at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR15
     - Deterministic jitter from the injection path, 26.5 ps at ss and 11.9 ps at tt (limit 6 at
       ss). The mux takes REF as on time at n5 + 11.2 ps, while the PFD nulls at n5 + 36.8 ps.
     - high
     - refr and fb each pass a replica of the whole mux path, with equal loads and identical
       buffers, and REF enters through a receiver in the line.
     - ``loop`` row ``deterministic_jitter``, ``line`` row ``line_match``
     - built, run pending
   * - DR16
     - Loop gain per code a third short. g(32) was 0.136 / 0.085 / 0.237 at tt / ss / ff, so G
       would need 36 to about 104, and the bench clamped G at 63.
     - high
     - The loop gain per code is raised (C_loop 0.125 pF and a larger pump unit). A G outside 1
       to 63 is cal_err and is never clamped.
     - ``loop`` row ``loop_g_code`` (12 to 52), the model bench's G at every corner and
       reference, ``logic`` scenario "calibration that can't succeed" (G not clamped)
     - built, run pending (model rows: not built yet)
   * - DR17
     - The pump bench ran at twice the real bias, with I_ref at 25 / 20 / 31 µA where rbias
       delivers 9 to 13 µA at tt.
     - medium
     - The bench takes I_ref from vi and rbias.
     - ``cp`` flatness rows at G = 32 and at the top code, with I_ref from vi and rbias
     - built, run pending
   * - DR18
     - Bench figures that could pass a wrong design, among them unsigned gains, the trim judged
       by its end codes, the PFD window as a mean, a miss in every window accepted, align judged
       against REF only, light loads, a stray stand-in switch and unjudged figures.
     - medium
     - Each check is repaired, and each measurement function gets a known-answer test.
     - known-answer tests of each measurement function (``tests/test_bench_*.py``) in both orders
       and with garbled input
     - built, run pending
   * - DR19
     - Gain flatness at ss is 16.7 % in band 0 and 15.3 % in band 1 (limit 15). The line's fixed
       delay bows f(I), and rbias adds about 4 points.
     - high
     - None yet, with four attempts recorded (``doc/attempts/gain_flatness.md``). The candidates
       are a convex bend in vi and a replica held at vdd/2.
     - ``tuning`` row ``gain_flatness``
     - unmet at ss (16.7 % in the CI run of 21:38, 18.5 % with the present line), pending
   * - DR20
     - ALIGN with hold released. The PFD compares REF with an inverted, late fb, which gives
       about T/2 of UP a period (≈ 120 mV).
     - high
     - hold stays high from ALIGN's entry until one REF/4 tick after align falls.
     - ``logic`` checks that hold stays high while align is high and one tick after
       (``logic_failures``), ``loop`` entering through ALIGN
     - built, run pending
   * - DR21
     - A missed window pumped DN until an RC time-out of 0.6 to 1.5 ns, ≈ 100 mV.
     - high
     - fbd closes the window.
     - ``ref_stop`` vc change per missed window, and which edge closed it
     - built, run pending
   * - DR22
     - rst_n did not hold sel low with no clock. With the align latch set the ring stopped at
       power-up without REF.
     - medium
     - rst_n gates the align latch.
     - ``div8`` case of rst_n low with no clock
     - built, run pending
   * - DR23
     - Trim steps disturbed the pump's mirror. A large leg switched at its gate pulled the mirror
       gate 10 to 15 %.
     - medium
     - The trim legs are switched at their drains.
     - ``cp`` trim settle row (t from −1 to 0, DN within 1 % inside one REF period)
     - built, run pending
   * - DR24
     - LOCKED on inwin alone. W was 13.5 to 26 ps, above the lock row's 10 ps, so TRIM could hand
       over before the trim converged.
     - medium
     - TRIM ends after the late majority reverses, and W is 6 to 12 ps on each side.
     - ``pfd`` window per side, ``logic`` bring-up and "lock timeout" scenarios
     - built, run pending
   * - DR25
     - Window margin at ss. The close and the ALIGN release came 0.111 T and 0.109 T from n5's
       fall at 4 GHz, and less at 4.8 GHz.
     - medium
     - The line gets a stronger tap1 buffer and the PFD a local sel buffer.
     - ``align`` at 3.2 and 4.8 GHz, fastest and slowest band, against n5 and REF
     - built, run pending

4. Findings on the revised plan
-------------------------------

These cases were worked through the parts that the revision changed, each checked against the
measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR26
     - The raised loop gain was not carried into the kicks. At ff and 400 MHz one fine kick moves
       the count by 28 against an exit window 21 wide, and the G = 8 calibration kick raises the
       frequency 22 %.
     - high
     - The loop gain per code is raised ×2.4 (G 14 to 44), and each fine kick stays under half
       the exit window. GAINCAL kicks at G about 3 over M = 4096.
     - ``logic`` testbench log of the largest fine kick against the window and of vc's excursion
       in GAINCAL (model), ``loop`` row ``loop_g_code``
     - logged, not judged (fine kick 13.4 counts at 400 MHz against 8.5 in the model at tt);
       loop: built, run pending
   * - DR27
     - REF lost before calibration. With inj_en 0 no miss occurs, and a 1 µs gap in GAINCAL gives
       G = 3 with no error (3.1 MHz bandwidth).
     - high
     - The watchdog acts in every state, and a count taken under ref_lost is discarded. Before
       calibration, ref_lost restarts BAND.
     - ``logic`` scenarios "REF lost in BAND" and "REF lost in GAINCAL"
     - built, run pending
   * - DR28
     - The loop bench could not show lock. A 16-sample majority needs at least 256 ns, and a trim
       held by override never reverses.
     - high
     - The majority's sample count is a register, and the bench presets the trim near its null
       and lets TRIM run.
     - ``loop`` rows ``lock`` and ``lock_typical`` within the bench's CPU budget
     - built, run pending
   * - DR29
     - fbd at 3T/8 raced the normal close, which the tap makes 0.344 / 0.389 / 0.317 T after n5
       rises at tt / ss / ff.
     - medium
     - fbd comes about T/2 after n5, from band-switched starved stages.
     - ``align`` and ``ref_stop`` at 3.2 and 4.8 GHz, judging which edge closed each window
     - built, run pending
   * - DR30
     - A REF stopped high put the close on n5's edge. The edge came at once, n5 rose within 12 ps
       of the close, and a runt on n0 could be counted.
     - high
     - selr (sel gated by a flop that saw REF low at sel's rise) gates the REF-side NANDs of the
       mux, its replica and the PFD.
     - ``ref_stop`` with REF stopped high, judging no runt on n0 or CLKOUT and a miss in that
       window
     - built, run pending
