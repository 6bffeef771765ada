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
bench, row or test that covers the finding, and its state. The states come from the named
``signoff sim`` runs of the block benches, and the README's table gives the whole sign-off run.
A run is named by its bench, corners and the time it ran by the machine's clock, so ``pfd`` tt /
ss / ff 02:12 to 02:35 stands for ``signoff sim signoff/varclk.toml pfd --corner C`` at each
corner. A row is met when every named run meets it, and open when a run misses it. An open row
gives its figure and the proposed fix, which ``doc/failures.md`` describes.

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
     - ``logic`` bring-up scenarios (FLL before ALIGN and CLOSE) with the model's assertion that sel
       is high at every REF rise after CLOSE, ``loop`` rows ``lock`` and ``lock_typical``
     - met. logic 0 failures in 17 scenarios, and the loop locked 1 at tt / ss / ff with the lock
       flag at 139.6 ns at each and refr − fb +0.52 / +1.56 / +0.17 ps over the judged cycles, in
       the clean-clone CI run of 01:56 on 2026-12-23 (commit 9550247). The bench enters with vc
       10 mV below its lock value (ss had not locked in the runs of 11:16 and 14:20: the bench's vc
       force leaked into vc, see DR28)
   * - DR2
     - CLOSE at a random ring phase. REF fell inside the window only 6 % of the time, and
       otherwise the mux swallowed or doubled edges.
     - high
     - ALIGN holds div8 in reset with sel high, so the line follows REF, and releases on the tap
       edge that REF's rise produces.
     - ``align`` row ``align_first_window`` (align falling 20 and 100 ps after REF's fall, fastest
       and slowest band, 3.2 and 4.8 GHz)
     - met at tt, no miss (``align`` tt 02:16, the bench before its run-time cuts). ss: REF rose
       inside each first window, closed by the tap, at 3.2 GHz (``align`` ss 02:40) and in band 0 at
       4.8 GHz (``align`` ss 03:24 on the cut bench, stopped before its last two 4.8 GHz runs). ff:
       the same at 3.2 GHz, then the run stopped at the 30-minute limit. No run of the cut bench has
       finished yet
   * - DR3
     - Band 0 short of 4.8 GHz at ss, because the tt target ignored the slow factor (6.1 × 0.7 =
       4.27 GHz).
     - high
     - Targets are set per corner (band 0's top ≥ 5.05 GHz at ss, band 7's bottom ≤ 3.05 GHz at
       ff), and the band loads are switched MOS capacitors.
     - ``tuning`` rows ``range_low``, ``range_high``, ``band_overlap``
     - met: f_low 2.409 / 1.888 / 2.905 GHz, f_high 7.290 / 5.684 / 8.893 GHz, overlap 32.2 / 36.9 /
       29.8 % at tt / ss / ff (``tuning`` tt 02:27, ss 02:47, ff 02:40)
   * - DR4
     - Converter headroom. vc = 0.50 V needed 0.75 V above a 0.665 V supply, and the gain
       collapsed above about 0.35 V.
     - high
     - The control range is 0.10 to 0.35 V, with the input device near weak inversion and the
       presets inside the range.
     - ``vi`` row ``vi_slope``, ``tuning`` row ``gain_flatness``
     - vi_slope met, 2.44 % at ss (CI run of 21:38). gain_flatness open at ss: 13.9 / 15.7 / 11.0 %
       at tt / ss / ff (``tuning`` tt 02:27, ss 02:47, ff 02:40), fix proposed under DR19
   * - DR5
     - Gain-flatness budget spent before the converter. A 34 % fixed share of the delay alone
       bows the gain by +14.6 / −12.7 %.
     - high
     - Slopes are budgeted instead of linearity: ±5 % for vi, ±7 % for the line's df/dI, an
       unstarved share ≤ 12 % of T/2, and the output NAND starved.
     - ``vi_slope``, ``line`` rows ``line_slope`` and ``line_unstarved``, ``gain_flatness``
     - open: line_slope 10.5 / 13.4 / 8.8 % (limit 7) and line_unstarved 38.7 / 41.2 / 35.4 % (limit
       12) at tt / ss / ff (``line`` tt 02:27, ss 02:56, ff 03:00), gain_flatness 15.7 % at ss.
       Proposed: fewer gates in the loop and a replica bias held at vdd/2 (``doc/attempts/``)
   * - DR6
     - Loop gain inconsistent, and calibrated to g instead of bandwidth. G = 16 gave 41 MHz, a
       fixed g spans 20 to 30 MHz over 400 to 600 MHz, leakage moved the calibration 10 to 16 %,
       and G had no headroom at ss.
     - high
     - The nominal numbers are made consistent, and g_target per f_ref sits in a register.
       Calibration follows the FLL with equal up and down kicks, G has 6 bits (nominal 32),
       leakage stays ≤ 0.2 nA and kicks last one REF period.
     - model rows ``bandwidth_min`` and ``bandwidth_max``, goal ``bandwidth_ratio``, ``logic``
       scenario "calibration that can't succeed", ``cp`` row ``cp_leakage``, ``pfd_logic`` row
       ``pfd_kick``
     - cp_leakage met, 0.007 / 0.107 / 0.005 nA (``cp`` tt / ss / ff 01:04 to 01:08). pfd_kick met,
       0.19 / 0.27 / 0.15 % (``pfd_logic`` tt / ss / ff 23:32 to 23:36). logic met (``logic``
       02:05). Model rows not built yet
   * - DR7
     - Band search rejected valid bands: band_err at ff for REF 400 to 414 MHz and a hole at ss.
     - high
     - Each band is counted at both ends of the central 80 %, and the band with the largest
       margin wins. The search starts from the slowest band.
     - model row ``bringup_lock``, ``logic`` bring-up scenarios at 400, 500 and 600 MHz (tt
       parameters) and "no valid band"
     - logic met (``logic`` 02:05). Model row ``relock`` (stretch) open: 2.60 / 2.62 / 2.56 µs at
       tt / ss / ff (``model`` 15:42), after 67 to 75 mV of drift
   * - DR8
     - Loss of reference. With REF stuck low sel waited for the injected edge, so the ring, div8
       and the watchdog stopped and vc railed in about 3 ns.
     - high
     - sel is a one-shot, two misses force hold and inj_en 0, and the watchdog runs on the free
       ring. On REF's return the loop goes through FLL, ALIGN and CLOSE with the held vc.
     - ``ref_stop`` rows ``ref_stop_runs``, ``ref_stop_runts`` and ``ref_stop_vc_hold`` (REF stopped
       high and low), ``logic`` scenarios "long loss of reference with vc drift" and "REF stopped
       high", model rows ``relock`` and ``bringup_lock``
     - ref_stop_runs 0 and ref_stop_runts 0 at tt and ss: both runs reach hold after two missed
       windows, and tap1 never stops longer than 381 / 402 ps (``ref_stop`` tt 03:16, ss 03:24). vc
       moves too far, open under DR11. logic met (``logic`` 02:05). Model rows not built yet
   * - DR9
     - The step response measured the stimulus. The phase error's decay gives τ ≈ T_ref at every
       corner and a model-to-transistor ratio near 1 whatever the loop does.
     - high
     - τ is taken from vc's relaxation with the step's cycle left out and the trim frozen, by the
       same extraction in model and transistors. On transistors the step ends the loop bench's
       transistor run: the whole top without the logic, started in lock with the settling run's
       codes, at a 1.25 ps step.
     - model rows ``bandwidth_min``, ``bandwidth_max`` and ``model_agreement``
     - met (clean-clone CI run of 10:36 on 2026-12-24, commit 66c336d): bandwidth 24.1 to 32.2 MHz
       over the corners and 400 to 600 MHz; τ 6.040 / 5.302 / 5.443 ns at tt / ss / ff in the
       transistor run after a 20 ps step against 5.514 / 4.639 / 5.722 ns in the model,
       ``step_error_pct`` 8.71 / 12.50 / 5.13 %
   * - DR10
     - The simulation plan did not fit CI. The loop run was about 0.9 µs at 1 ps steps (30 to 100
       min a corner), behind 900 PFD and pump transients.
     - medium
     - SETTLE and LOCK_N are registers, and the loop bench enters at CLOSE and runs about 0.25
       µs. Each seed gets one PFD and pump transient, the wire-load report runs outside CI, and
       each bench has a CPU budget. The whole transistor loop still took 40 to 75 min a corner,
       so the loop bench runs the specification's two runs in its place: a settling run with the
       behavioural oscillator and dividers fitted at the corner, under the logic, and a transistor
       run started in lock (20 judged cycles and the REF step).
     - CPU a corner in each bench's log, CI time in ``.ci/run``'s log, under 60 min on 8 cores
     - CI open: the clean-clone CI run of 16:19 on 2026-12-24 (commit d6a8c92) took 5807 s on 8
       cores (spec 3584 s, faults 2188 s; the loop bench 2531 / 2118 / 3317 s and the model bench
       3348 / 3339 / 3382 s at tt / ss / ff), inside CI's 120 minutes and over the 60 the plan
       aims at and the 30 of the specification. It ended in SIGNOFF OPEN. The static phase
       error's 30 seeds (about 55 core-seconds a seed) added half the model bench's time and,
       through the pump fault that reruns the model bench, about 1050 s of faults. The run of
       10:36, before them, took 4949 s. The settling run stalls ngspice at some steps and runs
       again at a smaller one (ff: three stalls). ``doc/failures.md``, sections 10 and 11
   * - L1
     - Trimmed phase error. A coarse arbiter offset and trim step leave under 1 ps for the rest
       at the worst of 30 seeds.
     - medium
     - The arbiter offset σ is at most 0.6 ps and the trim step at most 1 % of Icp. Each seed is
       measured at its own lock vc, and the trim saturates with trim_err.
     - model row ``phase_error_trimmed``, ``cp`` rows ``cp_trim_lsb`` and ``cp_trim_lsb_min``,
       ``logic`` scenario "trim at its rail"
     - cp rows met: largest step 0.790 / 0.800 / 0.779 %, smallest 0.758 / 0.746 / 0.764 % (``cp``
       tt / ss / ff 01:04 to 01:08). logic met (``logic`` 02:05). Model row measured and missed:
       ``spo_trim_ps`` 21.98 / 5.76 / 50 ps at tt / ss / ff over 30 seeds each at its own lock vc
       (clean-clone CI run of 16:19 on 2026-12-24, commit d6a8c92), 2.72 / 5.76 / 4.47 ps over the
       seeds with a code-0 null; the seeds with the weakest DN have none inside the PFD's capture
       range, and a seed without a null counts as 50 ps. Open under mismatch: 5 of 10 seeds step
       the wrong way at the major carry (scratch estimate, tt), and one code moved the null up to
       4.1 ps; proposed fix a thermometer-coded trim (DR34)
   * - L2
     - Codes crossing into the line domain could change during an injection, and COUNT could be
       read while it runs.
     - medium
     - The trim steps one LSB at a time, retimed into the REF domain, and the logic runs on REF's
       falling edge. COUNT is stopped before it is read.
     - ``logic`` row ``logic_failures`` (checks that outputs change only while REF is low and that
       codes step by one LSB or not at all in a closed loop)
     - met, 0 failures (``logic`` 02:05)
   * - L3
     - Power-up without REF left the logic's outputs undefined until a clock ran.
     - medium
     - An asynchronous reset sets inj_en 0, hold 1, preset vmid and div8's rst_n low.
     - Icarus reset test (``tests/test_logic_reset.py``), ``div8`` row ``div8_modes`` (rst_n low
       with no clock)
     - met: the reset test passes
       (``python3 -m pytest -q tests/test_bench_logic.py tests/test_logic_reset.py``, 02:06, 10
       passed). div8_modes 0 at tt / ss / ff (``div8`` tt 03:05, ss 03:15, ff 02:50), sel at most 35
       mV at tt
   * - L4
     - The window's close. A selb that is not derived from the window leaves a runt on the mux
       output, and an fb sharpened unlike the mux gives jitter the trim can't see.
     - medium
     - selb is derived so that the mux output shows no runt, and both PFD inputs are sharpened
       the same way as the mux.
     - ``ref_stop`` row ``ref_stop_runts``, ``line`` row ``line_match``
     - met: no runt on n0 or CLKOUT (``ref_stop`` tt 03:16, ss 03:24). line_match −0.295 / −0.306 /
       −0.261 ps (``line`` tt 02:27, ss 02:56, ff 03:00). Under mismatch see DR15
   * - L5
     - div8's ceiling. A band search through the fast bands could clock div8 beyond its range.
     - low
     - Band search stops at the first band that holds the target, and div8 counts up to 8 GHz.
     - ``div8`` row ``div8_count``
     - met, 0 count errors from 1.5 to 8 GHz (``div8`` tt 03:05, ss 03:15, ff 02:50)
   * - L6
     - Power budgets. vi and rbias each carry a copy of I_line.
     - low
     - Each is held to 0.4 mW.
     - rows ``vi_power`` and ``rbias_power``, ``loop`` row ``power``
     - met: vi 0.324 mW at ff (CI run of 21:38), rbias 0.069 / 0.047 / 0.101 mW at tt / ss / ff
       (``line`` tt 02:27, ss 02:56, ff 03:00), loop 0.798 mW at tt (the rerun under DR1)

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
     - ``ref_stop`` rows ``ref_stop_vc_miss`` (7.5 mV a missed window, half of the 15 mV) and
       ``ref_stop_vc_hold`` (15 mV from the stop to hold), REF stopped high and low with the pump
       and filter in, ``logic`` scenario "REF stopped high"
     - open: 21.7 mV a missed window and 44.5 mV from the stop to hold at tt (``ref_stop`` tt
       03:16), 12.8 and 29.2 mV at ss (``ref_stop`` ss 03:24). logic met, hold after two missed
       windows (21.3 mV in the model). Proposed fix: the PFD clears its DN flop a fixed delay after
       fb when no REF edge came
   * - DR12
     - The random-jitter estimate left out vi and rbias. Their noise moves every stage and the
       pump together, and one bias device alone gives about 0.9 ps rms over a 2 ns period.
     - medium
     - .noise of vi and rbias at the lock vc enters as fractional frequency noise common to all
       stages.
     - model row ``random_jitter`` and its noise plot, a model test in which removing this source
       lowers rj_ps
     - met: 1.98 / 2.13 / 1.86 ps at tt / ss / ff (clean-clone CI run of 16:07), vi and rbias the
       largest share (1.59 ps at tt). ``tests/test_model_noise.py`` holds the removal test
   * - DR13
     - The relock FLL ended at 7.8 %. Its ±10 counts are 7.8 % at M = 128, while the window
       captures 3.1 %.
     - high
     - The tolerance is M/128 (one count at M = 128), and the FLL counts with inj_en 0.
     - ``logic`` scenario "long loss of reference with vc drift" (over 35 mV, relock FLL at M =
       128), model row ``relock``
     - logic met (``logic`` 02:05). Model row ``relock`` (stretch) open: 2.60 / 2.62 / 2.56 µs at
       tt / ss / ff (``model`` 15:42), after 67 to 75 mV of drift
   * - DR14
     - A short dropout left LOCKED with the loop open. Nothing acted on miss, inwin went stale
       and the lock flag stayed high.
     - high
     - A sticky ref_lost in the div_clk domain (two misses or the watchdog) forces hold and
       inj_en 0, clears the lock flag at once and sends the sequencer to FLL.
     - ``logic`` scenarios "two-edge dropout" and "long loss of reference with vc drift"
     - met (``logic`` 02:05)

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
     - line_match met, −0.295 / −0.306 / −0.261 ps (``line`` tt 02:27, ss 02:56, ff 03:00). dj_pp_ps
       4.12 ps at tt in the rerun under DR1. deterministic_jitter met at ss, 1.67 ps (DJ 2.18 ps at
       tt, 1.84 ps at ff), in the clean-clone CI run of 01:56 on 2026-12-23, which the README
       tables. Open: refr
       − fb under mismatch has σ 1.92 ps (scratch, tt, 10 seeds) against the plan's 1 to 1.5 ps,
       proposed fix wider first buffer inverters and NAND copies; each REF edge kicks the ring about
       0.8 ps through vbp and vbn, no fix yet
   * - DR16
     - Loop gain per code a third short. g(32) was 0.136 / 0.085 / 0.237 at tt / ss / ff, so G
       would need 36 to about 104, and the bench clamped G at 63.
     - high
     - The loop gain per code is raised (C_loop 0.125 pF and a larger pump unit). A G outside 1
       to 63 is cal_err and is never clamped.
     - ``loop`` row ``loop_g_code`` (12 to 52), the model bench's G at every corner and reference,
       ``logic`` scenario "calibration that can't succeed" (G not clamped)
     - loop_g_code met: 26 / 40 / 16 at tt / ss / ff, g(32) 0.330 / 0.217 / 0.543 (``loop`` tt
       01:27, and ss 01:32 and ff 01:47 on a scratch copy of the configuration). logic met
       (``logic`` 02:05). Model rows ``model_g_min`` and ``model_g_max`` met: G 24 to 27 / 35 to
       43 / 14 to 15 at tt / ss / ff over 400 to 600 MHz (``model`` 15:42). The planted fault
       ``cp_unit_large`` (I_ref diode of 20 fins in place of 102) takes G below 12 at every
       corner: 7 / 11 / 4 at tt / ss / ff (``model`` development runs of 08:13 to 08:34 on
       2026-12-25 on patched copies)
   * - DR17
     - The pump bench ran at twice the real bias, with I_ref at 25 / 20 / 31 µA where rbias
       delivers 9 to 13 µA at tt.
     - medium
     - The bench takes I_ref from vi and rbias.
     - ``cp`` rows ``cp_current_flat`` (G = 32) and ``cp_current_flat_top`` (G = 63), I_ref from vi
       and rbias
     - met: 0.67 / 1.42 / 0.41 % and 1.24 / 3.45 / 0.72 % at tt / ss / ff, with I_ref 11.3 / 8.1 /
       15.7 µA (``cp`` tt / ss / ff 01:04 to 01:08)
   * - DR18
     - Bench figures that could pass a wrong design, among them unsigned gains, the trim judged
       by its end codes, the PFD window as a mean, a miss in every window accepted, align judged
       against REF only, light loads, a stray stand-in switch and unjudged figures.
     - medium
     - Each check is repaired, and each measurement function gets a known-answer test.
     - known-answer tests of each measurement function (``tests/test_bench_*.py``) in both orders
       and with garbled input, ``pfd`` row ``pfd_gain_10ps`` (signed)
     - ``python3 -m pytest -q tests/test_bench_*.py`` 106 passed (03:33). pfd_gain_10ps met, 0.994 /
       0.943 / 0.999 (``pfd`` tt / ss / ff 23:30 to 23:33)
   * - DR19
     - Gain flatness at ss is 16.7 % in band 0 and 15.3 % in band 1 (limit 15). The line's fixed
       delay bows f(I), and rbias adds about 4 points.
     - high
     - None yet, with four attempts recorded (``doc/attempts/gain_flatness.md``). The candidates
       are a convex bend in vi and a replica held at vdd/2.
     - ``tuning`` row ``gain_flatness``
     - open at ss: 15.7 % (13.9 / 15.7 / 11.0 % at tt / ss / ff, ``tuning`` tt 02:27, ss 02:47, ff
       02:40)
   * - DR20
     - ALIGN with hold released. The PFD compares REF with an inverted, late fb, which gives
       about T/2 of UP a period (≈ 120 mV).
     - high
     - hold stays high from ALIGN's entry until one REF/4 tick after align falls.
     - ``logic`` checks that hold stays high while align is high and one tick after
       (``logic_failures``), ``loop`` entering through ALIGN
     - logic met (``logic`` 02:05). The loop at tt (the rerun under DR1) entered through ALIGN,
       released hold at 107.6 ns and locked
   * - DR21
     - A missed window pumped DN until an RC time-out of 0.6 to 1.5 ns, ≈ 100 mV.
     - high
     - fbd closes the window.
     - ``ref_stop`` row ``ref_stop_vc_miss`` and the edge that closed each window, ``line`` row
       ``line_fbd_late`` (at most 0.65 T)
     - every missed window closed by fbd at 3.2 GHz (``ref_stop`` tt 03:16, ss 03:24). line_fbd_late
       met, 0.544 / 0.549 / 0.541 T (``line`` tt 02:27, ss 02:56, ff 03:00). Open on the charge:
       21.7 mV at tt and 12.8 mV at ss a missed window against 7.5 mV, fix under DR11
   * - DR22
     - rst_n did not hold sel low with no clock. With the align latch set the ring stopped at
       power-up without REF.
     - medium
     - rst_n gates the align latch.
     - ``div8`` row ``div8_modes`` (rst_n low with no clock among its cases)
     - met, 0 mode errors (``div8`` tt 03:05, ss 03:15, ff 02:50); sel and selr at most 35 mV at tt
       and 39 mV at ff
   * - DR23
     - Trim steps disturbed the pump's mirror. A large leg switched at its gate pulled the mirror
       gate 10 to 15 %.
     - medium
     - The trim legs are switched at their drains.
     - ``cp`` row ``cp_trim_settle`` (t from −1 to 0, DN within 1 % inside one REF period)
     - met, 0.519 / 0.493 / 0.519 ns at tt / ss / ff (``cp`` tt / ss / ff 01:04 to 01:08)
   * - DR24
     - LOCKED on inwin alone. W was 13.5 to 26 ps, above the lock row's 10 ps, so TRIM could hand
       over before the trim converged.
     - medium
     - TRIM ends after the late majority reverses, and W is 6 to 12 ps on each side. TRIM skips
       four ticks after a step, so that each decision samples late after the step has reached the
       pump (trim output register) and late's synchroniser.
     - ``arbiter`` rows ``pfd_window`` and ``pfd_window_late`` (6 to 12 ps) and ``pfd_late_offset``,
       ``logic`` scenarios "TRIM waits for the late majority to reverse" and "trim preset off the
       null with inwin high" (the trim ends within one LSB of the bring-up's code), bring-up and
       "lock timeout"
     - met: W 9.4 / 6.9 / 10.9 ps with REF first and 9.9 / 7.4 / 10.6 ps with REF after fb at tt /
       ss / ff, late flips at −0.125 ps (``pfd`` tt / ss / ff 02:12 to 02:35, before the sweeps
       became the ``arbiter`` bench; ``arbiter`` tt 17:47 printed the same three tt figures). logic met, 17
       scenarios (``logic`` 02:05), and three scratch mutants of TRIM's hand-over each fail both new
       scenarios. The logic before the four-tick skip fails the tightened scenario, 8 LSB moved
       against 6 ± 1 (scratch run of the logic bench, 00:36 on 2026-12-23); the present logic met,
       17 scenarios, in the clean-clone CI run of 01:56
   * - DR25
     - Window margin at ss. The close and the ALIGN release came 0.111 T and 0.109 T from n5's
       fall at 4 GHz, and less at 4.8 GHz.
     - medium
     - The line gets a stronger tap1 buffer and the PFD a local sel buffer.
     - ``align`` rows ``align_sel_n5`` and ``align_sel_ref`` (sel's edges at least T/8 from n5's and
       REF's), 3.2 and 4.8 GHz, fastest and slowest band
     - met at tt: 20.5 % and 22.0 % of T (``align`` tt 02:16). ss: 21.9 / 23.6 % at 3.2 GHz
       (``align`` ss 02:40), and 15.9 / 23.8 % over the first window in band 0 at 4.8 GHz (``align``
       ss 03:24, partial). ff: 21.8 / 23.5 % at 3.2 GHz, 4.8 GHz not reached (see DR2)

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
     - The loop gain per code is raised ×2.4 (G 14 to 44). FLL fine rounds use a short kick from a
       one-shot in the PFD (``kick_fine``, about 0.4 ns), so each fine kick stays under half the
       exit window. GAINCAL kicks at G about 3 over M = 4096.
     - ``logic`` scenarios "fine kicks under half the exit window" at 400 to 600 MHz at every
       corner (model), ``pfd_logic`` rows ``pfd_fine_kick`` and ``pfd_fine_kick_min``, ``loop``
       row ``loop_g_code``, ``pfd_logic`` row ``pfd_kick``
     - met: the largest G = 1 short kick moves the count by 2.17 / 2.05 / 2.43 at M = 1024 (half
       the window 4.5) and 0.27 / none / 0.31 at M = 128 (1.5) at tt / ss / ff (``logic`` 07:49).
       Fine kick 0.403 / 0.571 / 0.265 ns (``pfd_logic`` tt / ss / ff 07:35, limits 0.25 to 0.6).
       loop_g_code met (DR16)
   * - DR27
     - REF lost before calibration. With inj_en 0 no miss occurs, and a 1 µs gap in GAINCAL gives
       G = 3 with no error (3.1 MHz bandwidth).
     - high
     - The watchdog acts in every state, and a count taken under ref_lost is discarded. Before
       calibration, ref_lost restarts BAND.
     - ``logic`` scenarios "REF lost in BAND" and "REF lost in GAINCAL"
     - met (``logic`` 02:05)
   * - DR28
     - The loop bench could not show lock. A 16-sample majority needs at least 256 ns, and a trim
       held by override never reverses.
     - high
     - The majority's sample count is a register, and the bench presets the trim near its null
       and lets TRIM run.
     - ``loop`` rows ``lock`` and ``lock_typical`` within the bench's CPU budget
     - lock met; budget open. Clean-clone CI run of 08:30 on 2026-12-23 (commit 04bfee1), with
       the entry of DR40 and DR44: tt preset 1, TRIM 1 to −1; ss preset −5, TRIM −5 to −6; ff preset
       11, TRIM 11 to 8; flag at 267.6 / 211.6 / 323.6 ns, locked 1 at each. Cost under CI load: the
       bench took 3449 / 2692 / 4449 s at tt / ss / ff (transient 3224 / 2466 / 4222 s), 57 / 45 /
       74 core-minutes with the preparation runs side by side, against 40
   * - DR29
     - fbd at 3T/8 raced the normal close, which the tap makes 0.344 / 0.389 / 0.317 T after n5
       rises at tt / ss / ff.
     - medium
     - fbd comes about T/2 after n5, from band-switched starved stages.
     - ``line`` row ``line_fbd_early`` (at least 0.45 T), ``align`` row ``align_fbd_close``,
       ``ref_stop`` at 3.2 GHz judging the edge that closed each window
     - line_fbd_early met, 0.499 / 0.495 / 0.501 T (``line`` tt 02:27, ss 02:56, ff 03:00).
       align_fbd_close 0 at tt (``align`` tt 02:16), and every finished ss and ff window closed by
       the tap. ``ref_stop`` now runs at 3.2 GHz only, where every missed window closed by fbd (tt
       03:16, ss 03:24). The 4.8 GHz missed-window close is not judged in CI (scratch runs at tt
       closed both missed windows by fbd), while ``align`` judges the normal close at both
       frequencies
   * - DR30
     - A REF stopped high put the close on n5's edge. The edge came at once, n5 rose within 12 ps
       of the close, and a runt on n0 could be counted.
     - high
     - selr (sel gated by a flop that saw REF low at sel's rise) gates the REF-side NANDs of the
       mux, its replica and the PFD.
     - ``ref_stop`` with REF stopped high, rows ``ref_stop_runs`` (miss in each missed window) and
       ``ref_stop_runts``, ``pfd_logic`` row ``pfd_logic``
     - met: no runt, and both missed windows closed by fbd with miss high (``ref_stop`` tt 03:16, ss
       03:24). pfd_logic 0 (``pfd_logic`` tt / ss / ff 23:32 to 23:36)

5. Findings on the landed corners and logic
-------------------------------------------

The landed design, with the loop locked under its logic at tt, ss and ff, was read again: the
circuits as a PLL designer, the logic and the model, and the benches. Each finding was shown with a
run or with numbers read from the netlists. The logic's findings were found by running its
testbench with the ss and ff parameters, which it now does in every run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR31
     - The converter runs out of headroom slow and cold with low passives. At ss, −20 °C, R and C
       −20 %, the line's gain varies 43.7 % over a band and vi's slope 35.9 %, because node y
       bottoms out at the top of the control range.
     - high
     - NMF about three times the fins, or MSF wider at a lower V_SG.
     - ``vi`` and ``tuning`` at that crossing, to be kept as rows of their own
     - open: not built yet
   * - DR32
     - Widening the mux NANDs does not shrink the replica mismatch, because a NAND's share is ΔVt
       over the starved slew. 10 seeds gave σ 1.9 ps, worst +4.2 ps.
     - medium
     - rbm, fbm and the n0 dummy at 8 fins, the output-NAND starves at four times the gate area,
       the NANDs at 4 fins.
     - a mux-and-replica bench under 30 fixed seeds with its own row on refr − fb
     - open: not built yet (``match-mismatch`` on the pending list)
   * - DR33
     - The PFD pumps DN through a whole missed window, from fb's edge until fbd and div8 close it
       (12.7 to 30.5 mV of vc a window).
     - high
     - fb delayed about 40 ps by a starved stage clears both flops when UP has not fired by then.
     - ``ref_stop`` rows ``ref_stop_vc_miss`` and ``ref_stop_vc_hold``, ``pfd`` rows
     - open: not built yet (both rows on the pending list)
   * - DR34
     - The binary trim is not monotonic under mismatch. The major carry reverses in about 30 % of
       seeds.
     - medium
     - A unary trim, 63 legs of 4 fins.
     - ``cp_trim_lsb_min`` under 30 fixed seeds
     - open: not built yet (``trim-mismatch`` on the pending list)
   * - DR35
     - The FLL's kicks assumed the typical gain. At ff and 400 MHz the rounds limit-cycled (count
       116 ↔ 139 at M = 128) into ``lock_err``, and first bring-up at 406, 407 and 416 MHz failed with
       no leakage or DN offset.
     - high
     - Fine rounds of short kicks sized from the counts per unit the FLL measured, aimed at half the
       error, halved after an overshoot and doubled when drift outran a round (DR26). The search
       FLL exits at M/256, because leakage drifts the ring over its long count.
     - ``logic`` bring-up at 400, 450, 500, 550 and 600 MHz, and at 406, 407 and 416 MHz with no
       leakage or DN offset, at every corner (model)
     - met: every bring-up locks with no error flag and ALIGN within 0.56 % at every corner and
       reference (``logic`` 07:49)
   * - DR36
     - Setting an override put a stale code into a closed loop. After bring-up the band override
       applied BAND's reset value 7.
     - high
     - Setting an override bit loads that code register from the code in use.
     - ``logic`` scenario "override after lock stays locked" at every corner
     - met (``logic`` 07:49)
   * - DR37
     - A REF gap shorter than the watchdog miscalibrated the gain. 40 ns in GAINCAL's middle count
       gave G 23 against 27 with no flag.
     - medium
     - A window whose longest REF/16 beat interval is more than twice its mean is discarded.
     - ``logic`` scenarios "40 ns REF gap in GAINCAL's middle count" and "in the last FLL count" at
       every corner
     - met: G within 2 of the clean bring-up and ALIGN inside the FLL's window (``logic`` 07:49)
   * - DR38
     - Relock took more than 2 µs with the reset values, because a relock waited the whole SETTLE
       of a first lock.
     - medium
     - A relock settles for an eighth of SETTLE, LOCK_N resets to 16, and the relock FLL counts
       over M = 64 until it is within two counts, then over M = 128.
     - ``logic`` scenarios "relock at 400 to 600 MHz with the reset values" at every corner (model),
       model row ``relock``
     - open: 0.87 to 1.87 µs at every corner and reference but 400 MHz at tt (2.48 µs) and ff
       (2.62 µs), after REF low 2 µs with 63 mV of drift, 25 mV of it DN in the missed windows
       (DR33) (``logic`` 07:49, listed misses). With the fitted parameters the logic's relocks at
       ff 400 MHz and ss 400 to 500 MHz take 2.08 to 2.70 µs (``logic`` 15:55, listed misses), and
       the model row ``relock`` reads 2.56 to 2.62 µs (``model`` 15:42)
   * - DR39
     - A tied majority never ended TRIM. With an even TRIM_N a trim exactly on its null decided
       until ``lock_err``.
     - medium
     - TRIM_N must be odd (an even write is refused) and resets to 15.
     - ``logic`` scenario "trim that starts on its null" at every corner, "writes and overrides
       while locked"
     - met (``logic`` 07:49)
   * - DR40
     - The loop bench's entry was easier than the plan: the trim preset at the code nearest its own
       null, one sample a decision (TRIM_N = LOCK_N = 1), and vc pulled to its predicted lock
       value until hold fell, so the lock flag rested on one ``inwin`` sample.
     - medium
     - The trim is preset two codes from its measured null on the side away from the first
       decision, TRIM_N and LOCK_N are 3, and the row ``loop_trim_residual``'s ``about`` and the
       README say that the bench sets vc near its lock value in place of the FLL, which the model
       bench runs.
     - ``loop`` rows ``lock``, ``deterministic_jitter`` and ``loop_trim_residual``
     - met: locked 1 at tt, ss and ff. Preset 1 / −5 / 11 from nulls read as −0.41 / −6.13 / +9.35,
       walked 1 to −1, −5 to −6 and 11 to 8, flag at 267.6 / 211.6 / 323.6 ns, DJ 2.18 / 2.73 /
       1.84 ps (clean-clone CI run of 08:30, commit 04bfee1; the runs of 07:02 and 07:10 of the
       bench alone gave the same figures)
   * - DR44
     - The trim decided on the settling loop and ended past its null. At ss the first decision came
       while the error still settled, stepped the wrong way and locked at +1.55 ps.
     - high
     - SETTLE covers five loop time constants before TRIM's first sample (the loop bench writes it
       from its own g), and at the reversal TRIM keeps the code of the two whose late fraction was
       nearer one half, a tie keeping the code the reversal was read on.
     - ``loop`` row ``loop_trim_residual`` (at most half a trim step), ``logic`` scenarios "TRIM
       keeps the code nearer one half" (1 and 2 late in 3) at every corner
     - met: refr − fb at lock 0.438 / 0.241 / 0.067 steps from the skew at which late flips at tt /
       ss / ff (same run as DR40). In a noiseless run every decision reads 0 or 3 late in 3, so the
       two codes around the reversal tie and the rule keeps the reversal's code. At tt code 0 would
       have been 0.375 ps from the flip against −1's 0.405 ps, so the figure rests on where the
       loop's null falls, not on the rule. logic met (``logic`` 07:49)
   * - DR41
     - ``ref_stop`` raised hold at the earliest moment, two ring periods after the second missed
       window, so ``vc_hold_mv`` is a lower bound.
     - medium
     - Hold at the logic's worst latency, or the logic co-simulated.
     - ``ref_stop_vc_hold`` with that timing
     - open: not built yet
   * - DR42
     - Two benches drive or load with ideal parts: the PFD bench loads its outputs with 1 fF and
       0.5 fF, and ``obuf_power`` drives obuf from an ideal pulse.
     - low
     - The next stage's gates (``common.gate_load``) and the real driver.
     - ``pfd_*`` and ``obuf_power`` with those loads
     - open: not built yet
   * - DR43
     - The model's parameters were typed in and fixed at build time, and several are stale.
     - medium
     - The parameters are loaded at run time from a file the testbench names, so one build runs
       every corner. The model bench is to write them from its own block runs.
     - ``logic`` at every corner, ``tests/test_model_plant.py`` (a missing, repeated, unknown or
       garbled entry stops the run), the model bench's rows
     - met: the model bench fits every parameter from its own block runs at its corner
       (``benches/model_fit.py``, fit 396 / 466 / 372 s in ``model`` 15:42) and runs the model
       with them. ``model/params`` holds the same generator's output, copied by ``make params``
       from those runs. The fit added the pump's tail after a pulse, its DN table by code, and its
       pulse gain (the charge a second of skew over the held current, 1.12 / 1.24 / 1.04)


6. Findings on the model bench and the loop bench's two runs
-------------------------------------------------------------

The model bench, the loop bench and their netlists were read on the landed commit 595adea, with a
clean-clone CI run of that commit read bench by bench. Each finding was checked against the code
and that run's logs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR45
     - The loop bench's model comparison started from the committed parameter file and replaced
       at most 7 of its 187 entries, so after a circuit change the model's τ followed only
       through those overrides.
     - medium
     - The loop bench runs the model's fit at its corner in its own preparation and starts the
       comparison from it, with the near-lock overrides on top; no bench of a row reads
       ``model/params`` except the model bench, which compares its own fit with it.
     - ``loop`` row ``model_agreement`` from the bench's own fit, a test that the comparison
       refuses a file under ``model/``; ``model`` row ``model_params_drift``
     - open. The drift row is met (0.00 % at every corner in the clean-clone CI run of 00:18 on
       2026-12-26 against the set that ``make params`` wrote from the model bench's development
       run of 22:34 on 2026-12-25). The loop bench's own fit, with a test that its comparison
       refuses a set under ``model/``, is built (commit 084bc7f) and was run in the development
       runs of 22:34 and 23:40 and the clean-clone CI run of 00:18 on 2026-12-26, and is not on
       main: with it the model's step at ss missed ``model_agreement`` (24.85 %, DR53)
   * - DR46
     - The settling run's oscillator was fitted, its dividers and mux typed in: it locked 4.6 to
       5.9 mV above the transistor run at every corner, and ``loop_trim_residual`` (1.248 steps at
       ss) rests on that offset.
     - medium
     - The oscillator and dividers take the fitted mux and replica shares, the replica skew and
       div8's delays; a row holds the two runs' lock vc within 2 mV.
     - planned ``loop`` row ``loop_settle_vc``
     - open: built with DR45 (commit 084bc7f, not on main). With the fitted delays and the whole
       top's own frequency offset the settling run locked +2.69 / +3.11 / +2.32 mV above the
       transistor run at tt / ss / ff (development run of 22:34 on 2026-12-25, at the logic's
       bands) and +2.34 / +2.65 mV at tt / ss at bands 3 / 1 (clean-clone CI run of 00:18 on
       2026-12-26), against +6.33 / +7.32 mV with the fitted delays alone and +5.1 / +5.9 / +4.6
       mV before (``doc/attempts/loop_settle_vc.md``)
   * - DR47
     - The model picked each seed's trim with the nominal late arbiter, whose seed-to-seed σ is
       0.5 to 0.8 ps, so the trimmed figure was optimistic.
     - medium
     - A late-skew sweep on each seed's netlist puts the seed's own flip into its parameters, and
       a seed whose null is not found is counted in ``spo_unresolved``, never given a figure. The
       sweep is a bisection of four cycles at the end of the seed's code-0 run, with the fit's
       sweep where the bisection finds no flip.
     - ``model`` rows ``phase_error_trimmed`` and ``phase_error_seeds``, ``tests/test_model_spo.py``
       (the seed's file carries its flip)
     - built: the seeds' flips spread σ 0.46 / 0.63 / 0.32 ps at tt / ss / ff (model bench
       development runs of 01:38, 02:28, 03:01). The rows are pending: 3 / 1 / 7 seeds without a
       null, so the worst is not printed (same runs, and the clean-clone CI run of 15:26 on
       2026-12-25, whose resolved seeds reach 2.72 / 5.65 / 4.04 ps after trim)
   * - DR48
     - The noise estimate's loop gain left out the pulse gain, so g was 12 / 24 / 4 % low and the
       pump's share off by as much.
     - low
     - g from the bench's own 500 MHz relaxation, the pump's charge converted to time with the
       pulse gain; the log prints both g.
     - ``model`` row ``random_jitter``, ``tests/test_model_noise.py``
     - met: g 0.3007 / 0.3258 / 0.2803 from the relaxation against 0.2942 / 0.3220 / 0.2759 from
       the fit at tt / ss / ff, random jitter 1.982 / 2.152 / 1.870 ps (limit 4), clean-clone CI run
       of 15:26 on 2026-12-25
   * - DR49
     - The line's current is set by mirrors that do not match: the line ran 0.62 to 1.46 times
       its nominal frequency over 30 seeds, and at ff two seeds have no band for 4 GHz.
     - high
     - Size the current-setting pairs for matching and hold range under the 30 seeds.
     - planned ``mismatch`` bench rows
     - open: not built yet
   * - DR50
     - CI spent its time where no fault is aimed: the pump fault reran the whole model bench with
       its 30 seeds at three corners one after another, and the pools put 20 to 24 processes on 8
       cores (a clean-clone run took 145 minutes).
     - high
     - Every simulator process takes one of the machine's core slots, the loop's first; signoff
       starts every bench at once (-j 18), so a fault's corners run side by side; the model bench
       leaves out the noise and the seeds when the calibration fails, and the pump fault
       (``cp_unit_large``) takes G out of its window at every corner; the loop's settling run,
       transistor run and model step run side by side, and the transistor run starts at the top's
       own lock vc; frequency runs step with the ring's period; the block benches, the model's fit
       and the seeds run less. The model bench stays one bench, because the locked limits bind
       ``random_jitter`` and the static phase error to its figures.
     - a clean-clone CI run under 60 minutes, with the README's table of bench times
     - open: the clean-clone CI run of 15:26 on 2026-12-25 (commit 21e8e9f) took 3523 s, its spec
       stage 3033 s (385 core-minutes of simulator runs, the model bench 158 with its seeds 110,
       the loop 122) and its faults 456 s, against 5066, 4301 and 716 s in that of 10:18. The run
       of 16:40 of the same benches took 3787 s, so the hour is not held on a slower machine
       (``doc/attempts/ci_time.md``)
   * - DR51
     - The loop bench locked on a band the logic never picks (3 at tt, 1 at ss, against the logic's
       4 and 2).
     - medium
     - The loop bench takes the logic's band, or the model's bring-up band, and prints both.
     - planned ``loop`` row ``loop_entry_band``
     - open: built with DR45 (commit 084bc7f), where the bench printed the logic's band on its
       survey and the model's bring-up band beside its entry (4 / 2 / 5 at tt / ss / ff, equal at
       every corner). At the logic's bands the model's step at ss read ``step_error_pct`` 18.75 %
       with the pulse gain of the transistors' code and 21.8 % with that of the model's own code
       (development run of 22:34 on 2026-12-25), and 24.85 % at the bench's own band 1 (CI run of
       00:18 on 2026-12-26), so none of it is on main (``doc/attempts/loop_gain_match.md``, DR53)
   * - DR52
     - The injection window opens only 30 ps before REF's edge at ss, so an early REF edge moves vc
       4.6 times as far as a late one, and 40 ps early at 600 MHz loses lock.
     - high
     - Open the window earlier, so that REF's edge at lock sits near its middle.
     - the model's vc step per ps for REF steps of ±40 ps, and sel's rise before REF printed by
       the loop bench
     - open: not built yet. The built window already fails ``lock`` at ss: entered through entry 1
       from the vmid preset, in the band that the band search picks, the loop does not lock
       (``doc/failures.md``, section 8.3)


7. Findings on the CI-time work and the loop bench's own fit
------------------------------------------------------------

The benches, the model and the loop-fit runs of commit 2adeeb4 were read, with a clean-clone CI run
of that commit and the pump simulated at one crossing. The loop bench runs named below are
``signoff sim signoff/varclk.toml loop --corner ff,ss,tt`` at the times given, on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR53
     - The model's loop gain was 18 % above the transistors' at the band the logic picks (tt,
       band 4), and its pulse gain was the pump's charge slope between 0 and 1 ps of skew, applied
       to every picosecond the relaxation passes through.
     - high
     - The model fit takes the pulse gain from the pump's charge swept over ±10 ps of skew at G =
       32 and code 0. The loop bench on its own fit takes it at the run's code, G and vc, at the
       code the model's TRIM ends on, and prints the transistors', the model's and the block
       estimate's g (built, not on main).
     - planned ``loop`` row ``loop_gain_match`` (the model's g within 5 % of the transistors'),
       ``model_agreement``; ``tests/test_bench_loop.py`` (the swept slope and its halves, the pulse
       gain at the run's codes)
     - open: built with DR45 (commit 084bc7f, not on main). At the logic's bands the model's g
       was within 3.84 / 0.08 % of the transistors' at tt / ff and 13.30 % off at ss (development
       run of 22:34 on 2026-12-25); at the bench's own bands 2.60 % at tt and 16.80 % at ss
       (clean-clone CI run of 00:18 on 2026-12-26). The transistors' loop at ss runs 16 to 20 %
       faster than the block estimate at both bands, not from the time step; cause not found
       (``doc/attempts/loop_gain_match.md``). The model fit on main takes its pulse gain from the
       sweep at G = 32 and code 0 (1.052 / 1.097 / 1.024 at tt / ss / ff); the loop bench on main
       still overrides it with the slope between 0 and 1 ps
   * - DR54
     - The transistor run's τ was not shown to converge in the time step: at ff 1.5 ps read
       4.892 ns against 5.555 ns at 1.25 ps, and tt ran at 1.5 ps.
     - medium
     - Every corner at 1.25 ps, and ``make loop-steps`` reruns the transistor run's own deck at
       1.25, 1.0 and 0.75 ps and tables τ, DJ, power and CPU time.
     - ``tests/test_bench_loop.py`` (1.25 ps at every corner), ``doc/attempts/loop_steps.md``
     - met: every corner runs at 1.25 ps. The table of ``make loop-steps`` (reruns of the development
       run of 22:34 on 2026-12-25, at the logic's bands) gives τ 5.931 / 6.003 / 6.044 ns at tt,
       5.102 / 5.106 / 5.102 ns at ss and 5.344 / 5.409 / 5.435 ns at ff at 1.25 / 1.0 / 0.75 ps, DJ
       within 4.3 % and power within 0.07 %. τ rises by 1.9 % at tt and 1.7 % at ff towards the finer
       steps, which the 20 % of ``model_agreement`` and the 5 % of ``loop_gain_match`` must hold
   * - DR55
     - The pump's dump follower lets go at large trim codes: at ss −20 °C, 0.665 V, R and C
       −20 %, G 63, dump sits 11 to 134 mV below vc at code +31 and 64 to 162 mV above it at −32.
     - medium
     - A follower tail that scales with G and covers the worst idle imbalance, sized with the
       pump's matching (DR49).
     - planned ``cp`` row on the worst \|dump − vc\| over codes −32 to 31 and vc 0.10 to 0.35 V
     - open: not built yet (``dump-follower`` on the pending list)
   * - DR56
     - TRIM's end rule could not resolve half a step in a noiseless run: every majority read 0 or
       3 of 3, so the rule always tied and the residual lay anywhere from 0 to 1 step.
     - medium
     - TRIM ends on a half-step decision: the trim pins dither between the two codes around the
       reversal, two REF periods a code, for one more majority, and the code on the side that it
       reads is kept.
     - ``logic`` scenarios with the null a quarter and three quarters of a step above and below a
       code at every corner, ``loop`` row ``loop_trim_residual``
     - open: the logic cases pass (``logic`` 22:30 on 2026-12-25: 0 failures in 150 scenarios, 3
       listed misses). In the loop bench of commit 084bc7f the residual read 0.146 / 0.792 / 0.382
       charge-run steps at the logic's bands (22:34) and 0.992 / 0.041 / 0.382 at bands 3 / 1 / 5
       (CI run of 00:18 on 2026-12-26). The closed loop's own late flip, read from TRIM's
       decisions, lies 0.17 to 0.9 ps from the PFD bench's that the residual is counted from, as
       large as a step (``doc/attempts/loop_trim_residual.md``)
   * - DR57
     - At ff the transistor run was judged at code 9 while the settling run ended at 7, and the DJ
       doubles over two codes.
     - medium
     - The transistor run starts after the settling run, from its end codes, and the bench reads
       the codes back from the transistor run's deck.
     - planned ``loop`` row ``loop_code_match``
     - open: built with DR45 (commit 084bc7f, not on main), where the codes were equal at every
       corner (22:34: −3, −6 and 8; DJ at ff 1.877 ps at code 8). On main the transistor run still
       takes the preset less two beside the settling run
