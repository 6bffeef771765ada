# varclk

varclk is a 4 GHz multiplying DLL (MDLL) that generates the forwarded transmit clock of a
die-to-die link. It multiplies a 400 to 600 MHz reference by N = 8 into 3.2 to 4.8 GHz and drives a
150 fF pad, on the ASAP7 predictive low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5 %
and −20 to 110 °C, pre-layout. A linear voltage-to-current converter, after the regulated
current-controlled oscillator with linear V-to-I tuning of *A Low Jitter High Linearity Voltage
Controlled Oscillator* (Section 3.2.2), drives a current-starved delay line, so the line's gain stays
flat over its control range and the corners. Once per reference period the line's mux passes REF's
rising edge in place of the ring's 8th edge, which drops the ring's accumulated jitter. The loop is
first order and a single capacitor is its filter.

## 1. Block diagram

The loop and its logic are shown below. The PFD compares REF and the ring's own edge, each taken
through a replica of the mux path it stands for (`refr`, `fb`).

```
            +----------------------------------------------------------------+
REF ---+--->| line: REF receiver, NAND-NAND mux (output NAND starved),       |--tap4--> obuf --> CLKOUT
       |    | 5 starved inverters, band[2:0] loads; replicas refr, fb; fbd    |            (150 fF pad)
       |    +----^--------^-----------------^-----------+---+---+-------------+
       |         | sel    | selr            | vbp, vbn  |   |   | tap1, fbd
       |    +----+--------+-----+     +-----+------+    |   |   v
       +--->| div8 (TSPC): window |<---| rbias      |    |   | +-------------+
            | sel, selr, align    |    +--^------+--+    |   | |             |
            +----------+----------+       | iline| icp_ref |   | |             |
                       | div_clk, sel     |      v      refr  fb|             |
            +----------v----------+  up/dn +------+  vc  +----+  |             |
            | pfd: refr by selr,  |------->| cp   |----->| lf |--+--> vc --> vi (linear V-to-I)
            | fb by sel; late,    |        | G, t |      +----+
            | inwin, miss, kicks  |        | hold |
            +----------+----------+        +------+
                       |
            +----------v-----------------------------------------------------------+
            | logic (SystemVerilog, REF/4): sequencer, band search, FLL, loop-gain |
            | calibration, ALIGN, trim, lock, loss of lock and of REF, registers   |
            +----------------------------------------------------------------------+
```

The blocks' ports and the signals between them are in `doc/interfaces.md`, the registers in
`doc/registers.md`, and the state of every design-review finding in `doc/design_review.rst`.


## 2. Results

The table below was written by `tools/results_table.py` from the report of the clean-clone CI run of
13:11 on 2026-12-26 (`bash .ci/run` in a clean clone of commit cdfcf04 beside a copy of shared/,
empty HOME, 8 cores). That run ended in **SIGNOFF OPEN** after 4798 s (80 minutes): spec 55 of 67
items passed (4086 s), goals 1 of 1, faults 6 of 6 caught (644 s). Every figure comes from a
transistor bench on the schematic, except those of the `logic` and `model` benches, which come from
the RTL around the real-number model (the model's parameters fitted from block runs at the corner),
the random jitter, an estimate from simulated sensitivities, and the loop bench's `lock` and
`loop_trim_residual`, which also rest on its settling run with a behavioural oscillator and
dividers. A pending row's reason is quoted as that run's copy of `signoff/pending` gave it. The
static phase error's rows read as not measured, because seeds at every corner have no null
(`phase_error_seeds`); the worst over the resolved seeds is in the next table.

In that run the loop bench read, at tt / ss / ff, `locked` 1, DJ 2.165 / 1.642 / 2.631 ps, power
0.7978 / 0.6766 / 0.9992 mW, `step_error_pct` 8.87 / 12.52 / 2.92 % and `loop_trim_residual`
1.339 / 0.304 / 1.004, and the model bench the bandwidth 25.47 to 26.87 / 26.72 to 27.80 / 24.23
to 25.92 MHz and G 24 to 27 / 36 to 44 / 14 to 15. The logic bench read 0 failures in 150
scenarios with 5 listed misses, and noted that two listed misses now pass (tt: relock at 400 MHz,
ss: relock at 450 MHz); they stay on `tests/logic/misses.txt`.

The model bench gave the following figures at each corner in that CI run, where the table of
results shows only the worst or nothing.

| row | figure | tt | ss | ff |
|---|---|---|---|---|
| `random_jitter` | `rj_ps`, loop gain from the 500 MHz relaxation (DR48) | 1.981 | 2.144 | 1.885 |
| `phase_error_seeds` | `spo_unresolved`, seeds without a null (limit 0) | 3 | 1 | 8 |
| `phase_error_trimmed` | not printed while a seed is unresolved; worst over the resolved seeds, each with its own late flip (DR47) | 4.01 ps | 5.70 ps | 3.73 ps |
| `phase_error_untrimmed` | not printed; worst over the resolved seeds | 26.24 ps | 24.56 ps | 25.77 ps |
| `model_params_drift` | `params_drift_pct`, the fit against `model/params` (limit 10) | 0.00 % | 0.00 % | 0.00 % |

<!-- RESULTS: written by tools/results_table.py from the report of the clean-clone CI run of 13:11 on 2026-12-26 -->
From clean-clone CI run of 13:11 on 2026-12-26: verdict `OPEN`. Each figure is the worst over the corners the row
binds (tt, ss, ff unless the row names fewer). Pending rows are on `signoff/pending`, with
their reasons as written there. Stretch rows are printed and gate nothing.

| row | result | state |
|---|---|---|
| `range_low` | 2.90506 GHz (at most 3.2) at ff; 3 values from 1.8877 to 2.9051 | met |
| `range_high` | 5.68415 GHz (at least 4.8) at ss; 3 values from 5.6841 to 8.8927 | met |
| `band_overlap` | 29.7126 % (at least 10) at ff; 3 values from 29.713 to 36.884 | met |
| `gain_flatness` | 15.6572 % (at most 15) at ss; 3 values from 10.96 to 15.657, 1 outside | pending: 15.66 % at ss in band 0 and 14.5 % in band 1 (limit 15; 13.93 % at tt, 10.96 % at ff), clean-clone CI run of 08:30 on 2026-12-23 (commit 04bfee1; the same figures as the runs of 01:56, 18:44 and 03:47): the line's fixed delay bows f(I); four attempts in doc/attempts/gain_flatness.md |
| `bandwidth_min` | 24.232 MHz (at least 15) at ff; 3 values from 24.232 to 26.724 | met |
| `bandwidth_max` | 27.802 MHz (at most 40) at ss; 3 values from 25.917 to 27.802 | met |
| `phase_error_trimmed` | not measured: the bench does not print it yet | pending: not measured: seeds without a null at every corner (phase_error_seeds), so the bench prints no worst; over the resolved seeds the trimmed null reaches 4.01 / 5.70 / 3.73 ps at tt / ss / ff (limit 4) and the raw one 26.24 / 24.56 / 25.77 ps, each seed with its own late flip and the model's code picked by the half-step trim, model bench development run of 22:34 on 2026-12-25 (2.72 / 5.65 / 4.04 ps in the clean-clone CI run of 15:26 on 2026-12-25, commit 21e8e9f, before the half-step trim and the swept pulse gain). Cause: the binary trim's spread and step a code under mismatch (DR32, DR34) and the pump's DN/UP spread (DR49); four attempts in doc/attempts/phase_error_trimmed.md |
| `random_jitter` | 2.144 ps (at most 4) at ss; 3 values from 1.885 to 2.144 | met |
| `bringup_lock` | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| `lock` | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| `lock_typical` | 1 (at least 1) at tt | met |
| `deterministic_jitter` | 1.642 ps (at most 6) at ss | met |
| `power` | 0.7978 mW (at most 10) at tt | met |
| `model_agreement` | 12.52 % (at most 20) at ss; 3 values from 2.92 to 12.52 | met |
| `logic_failures` | 0 (at most 0) at tt | met |
| `logic_scenarios` | 150 (at least 9) at tt | met |
| `flow_period` | not measured: its bench is not built yet | pending: not built yet: the logic's OpenROAD flow is a later part |
| `flow_setup_slack` | not measured: its bench is not built yet | pending: not built yet: the logic's OpenROAD flow is a later part |
| `flow_hold_slack` | not measured: its bench is not built yet | pending: not built yet: the logic's OpenROAD flow is a later part |
| `flow_violations` | not measured: its bench is not built yet | pending: not built yet: the logic's OpenROAD flow is a later part |
| `vi_slope` | 2.44458 % (at most 5) at ss; 3 values from 0.85519 to 2.4446 | met |
| `vi_power` | 0.323603 mW (at most 0.4) at ff; 3 values from 0.15375 to 0.3236 | met |
| `line_slope` | 13.3813 % (at most 7) at ss; 3 values from 8.7045 to 13.381, 3 outside | pending: df/dI 10.54 / 13.38 / 8.70 % at tt / ss / ff (own limit 7), clean-clone CI run of 08:53 on 2026-12-25 (commit 75f181d; 10.51 / 13.39 / 8.81 % before the bench read each run over its first three periods): the line's fixed delay; three attempts in doc/attempts/line_slope.md |
| `line_unstarved` | 41.2679 % (at most 12) at ss; 3 values from 35.41 to 41.268, 3 outside | pending: 38.8 / 41.3 / 35.4 % of T/2 at tt / ss / ff (own limit 12), clean-clone CI run of 08:53 on 2026-12-25 (commit 75f181d): a 7-gate loop at 5 to 7 GHz; three attempts in doc/attempts/line_unstarved.md |
| `line_power` | 0.182269 mW (at most 0.5) at ff; 3 values from 0.076401 to 0.18227 | met |
| `line_match` | -0.301 ps (at least -1, at most 1) at ss; 3 values from -0.301 to -0.258 | met |
| `line_fbd_early` | 0.4947 (at least 0.45) at ss; 3 values from 0.4947 to 0.5009 | met |
| `line_fbd_late` | 0.549 (at most 0.65) at ss; 3 values from 0.5405 to 0.549 | met |
| `rbias_match` | 1.66773 % (at most 3) at tt; 3 values from 0.49767 to 1.6677 | met |
| `rbias_power` | 0.100479 mW (at most 0.4) at ff; 3 values from 0.047406 to 0.10048 | met |
| `pfd_reset` | 26.3819 ps (at least 25, at most 40) at ff; 3 values from 26.382 to 37.557 | met |
| `pfd_no_dead_zone` | 0.960386 (at least 0.5, at most 1.5) at ss; 3 values from 0.96039 to 0.99794 | met |
| `pfd_offset` | 0.120894 ps (at most 0.5) at ss; 3 values from 0.092999 to 0.12089 | met |
| `pfd_window` | 6.875 ps (at least 6, at most 12) at ss; 3 values from 6.875 to 10.875 | met |
| `pfd_window_late` | 7.375 ps (at least 6, at most 12) at ss; 3 values from 7.375 to 10.625 | met |
| `pfd_gain_10ps` | 0.943166 (at least 0.8, at most 1.2) at ss; 3 values from 0.94317 to 0.99943 | met |
| `pfd_late_offset` | -0.125 ps (at least -0.5, at most 0.5) at tt; 3 values from -0.125 to -0.125 | met |
| `pfd_logic` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `pfd_kick` | 0.271295 % (at most 1) at ss; 3 values from 0.14621 to 0.2713 | met |
| `pfd_fine_kick` | 0.571446 ns (at most 0.6) at ss; 3 values from 0.265 to 0.57145 | met |
| `pfd_fine_kick_min` | 0.264965 ns (at least 0.25) at ff; 3 values from 0.26497 to 0.57144 | met |
| `pfd_power` | 22.0213 uW (at most 60) at ff; 3 values from 16.269 to 22.021 | met |
| `cp_current_flat` | 1.42156 % (at most 5) at ss; 3 values from 0.41106 to 1.4216 | met |
| `cp_current_flat_top` | 3.45431 % (at most 5) at ss; 3 values from 0.72329 to 3.4543 | met |
| `cp_leakage` | 0.106914 nA (at most 0.2) at ss; 3 values from 0.0050361 to 0.10691 | met |
| `cp_trim_lsb` | 0.799663 % (at least 0.5, at most 1) at ss; 3 values from 0.77908 to 0.79966 | met |
| `cp_trim_lsb_min` | 0.764059 % (at least 0.5, at most 1) at ff; 3 values from 0.74608 to 0.76406 | met |
| `cp_trim_settle` | 0.519 ns (at most 2) at tt; 3 values from 0.493 to 0.519 | met |
| `cp_power` | 34.8225 uW (at most 60) at ff; 3 values from 17.367 to 34.822 | met |
| `lf_preset` | 4.14474 mV (at most 10) at ff; 3 values from 2.1766 to 4.1447 | met |
| `div8_count` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `obuf_power` | 0.4929 mW (at most 0.8) at ss; 3 values from 0.4803 to 0.4929 | met |
| `div8_modes` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `align_first_window` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `align_sel_n5` | 15.84 % (at least 12.5) at ss; 3 values from 15.84 to 21.84 | met |
| `align_sel_ref` | 19.75 % (at least 12.5) at ss; 3 values from 19.75 to 23.52 | met |
| `align_fbd_close` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `ref_stop_runs` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `ref_stop_runts` | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| `ref_stop_vc_miss` | 30.4854 mV (at most 7.5) at ff; 3 values from 12.746 to 30.485, 3 outside | pending: 21.7 / 12.7 / 30.5 mV a missed window at tt / ss / ff (own limit 7.5), clean-clone CI run of 08:30 on 2026-12-23 (commit 04bfee1; the same figures as the runs of 01:56, 18:44 and 03:47): the PFD pumps DN from fb's edge until fbd closes the window, about 0.7 T; fix proposed, not built: clear the DN flop a fixed delay (about 40 ps) after fb when no REF edge came |
| `ref_stop_vc_hold` | 63.1378 mV (at most 15) at ff; 3 values from 28.878 to 63.138, 3 outside | pending: 44.2 / 28.9 / 63.1 mV from REF's stop to hold at tt / ss / ff (own limit 15, DR11), clean-clone CI run of 15:26 on 2026-12-25 (commit 21e8e9f; 44.5 / 29.2 / 63.1 mV in that of 08:30 on 2026-12-23, before the stop runs took 3 ps at tt and ss): two missed windows of DN before the logic holds; same fix |
| `loop_g_code` | 16 (at least 12, at most 52) at ff; 3 values from 16 to 40 | met |
| `model_g_min` | 14 (at least 12) at ff; 3 values from 14 to 36 | met |
| `model_g_max` | 44 (at most 52) at ss; 3 values from 15 to 44 | met |
| `phase_error_seeds` | 8 (at most 0) at ff; 3 values from 1 to 8, 3 outside | pending: 3 / 1 / 8 seeds at tt / ss / ff without a null at code 0 or at the model's code (limit 0; tt 22, 24, 29; ss 22; ff 3, 7, 8, 11, 22, 24, 27, 29), model bench development run of 22:34 on 2026-12-25 (3 / 1 / 7 in the clean-clone CI runs of 08:53 and 15:26). The seeds with the weakest DN (DN/UP - 1 of -7.7 to -9.9 % at code 0) have no null inside the PFD's capture range, and at ff seeds 8 and 11 have lines 1.42 and 1.46 times nominal with no band for 4 GHz. Cause: mismatch of the pump's and the line's current-setting pairs (DR49) and the binary trim (DR34); four attempts at finding the nulls in doc/attempts/phase_error_trimmed.md |
| `model_params_drift` | 0 % (at most 10) at tt; 3 values from 0 to 0 | met |
| `loop_trim_residual` | 1.339 (at most 0.5) at tt; 3 values from 0.304 to 1.339, 2 outside | pending: 1.248 trim steps at ss (limit 0.5; 0.13 at tt, 0.08 at ff), clean-clone CI runs of 07:18 (commit 95b5300, stopped after the loop bench) and 07:57 (commit 4d607ea) on 2026-12-24, settling run, before TRIM ended on its half-step decision (DR56). With it, the loop bench's own fit read 0.146 / 0.792 / 0.382 charge-run steps at tt / ss / ff at the logic's bands (development run of 22:34 on 2026-12-25) and 0.992 / 0.041 / 0.382 at the bands 3 / 1 / 5 (clean-clone CI run of 00:18 on 2026-12-26), so the decision still ends on the farther code at some corners: in the run's own step the code's distance is 1.09 at tt there, and at ff the two codes sit at the trim's major carry, 0.26 ps apart, where the closed loop's late flip lies 0.17 to 0.29 ps from the PFD bench's; the decision's bias is analysed in doc/attempts/loop_trim_residual.md |
| `phase_error_untrimmed` (stretch) | not measured: the bench does not print it yet | stretch |
| `relock` (stretch) | missed on the schematic: 2.584 us (at most 2) at ff; 3 values from 2.104 to 2.584, 3 outside | stretch |
| `duty_cycle` (stretch) | met on the schematic: 2.727 % (at most 5) at ff; 3 values from 2.055 to 2.727 | stretch |
| goal `bandwidth_ratio` | 1.1473 (at most 2) | met |
<!-- /RESULTS -->

The row `lock` holds while REF's edge comes no more than about 30 ps before the ring's at ss (DR52),
as from a vc near the lock point, where the loop bench starts. At ss the loop fails to lock when it is
entered through entry 1 with vc released from the vmid preset in the band that the band search
picks, because REF's edge then comes before the injection window opens (`window` on the pending
list).

<!-- BENCH TIMES: written by tools/bench_times.py from the clean-clone CI run of 13:11 on 2026-12-26 -->
Wall and core minutes of each bench a corner (wall / core) in the clean-clone CI run of 13:11 on 2026-12-26, from the notes that each command bench writes at its end.

| bench | tt | ss | ff |
|---|---|---|---|
| `model` | 68.0 / 70.2 | 65.4 / 65.8 | 68.1 / 74.2 |
| `line` | 39.7 / 4.2 | 46.2 / 4.7 | 41.5 / 4.3 |
| `loop` | 31.2 / 58.5 | 27.5 / 51.9 | 42.8 / 72.6 |
| `duty` | 40.8 / 5.1 | 40.6 / 5.1 | 40.4 / 6.4 |
| `tuning` | 37.9 / 6.3 | 39.0 / 7.2 | 37.8 / 7.7 |
| `pfd` | 17.8 / 1.5 | 3.8 / 1.1 | 10.1 / 1.2 |
| `arbiter` | 11.1 / 3.7 | 17.1 / 3.8 | 14.2 / 3.5 |
| `align` | 13.1 / 7.8 | 12.2 / 9.7 | 11.6 / 8.6 |
| `ref_stop` | 8.6 / 6.8 | 7.3 / 6.1 | 9.2 / 8.9 |
| `cp` | 3.5 / 1.6 | 7.2 / 1.7 | 5.3 / 1.5 |
| `div8` | 3.0 / 1.8 | 4.6 / 1.9 | 2.6 / 2.0 |
| `pfd_logic` | 3.8 / 1.4 | 2.3 / 1.6 | 3.1 / 1.5 |
| `logic` | 3.0 / 5.5 |  |  |
| `div8_modes` | 2.1 / 1.3 | 1.2 / 1.2 | 2.8 / 2.0 |
| `vi` | 0.0 / 0.0 | 2.5 / 0.0 | 2.6 / 0.0 |

The benches listed used 532 core-minutes in all.
<!-- /BENCH TIMES -->

The clean-clone CI run of 13:11 on 2026-12-26 (commit cdfcf04), whose bench times are above, took
4798 s on 8 cores: the spec stage 4086 s and the faults 644 s. The clean-clone CI run of 15:26 on
2026-12-25 (commit 21e8e9f) took 3523 s: the spec stage 3033 s and the faults 456 s. In that run
the spec stage kept the machine's eight cores busy (385 core-minutes of simulator runs), so it
ended when its work was done. Every bench takes the normal priority for its core slots but the loop
bench, whose runs go first, and the loop bench ended 29 minutes into that stage. The model bench's
30 static phase error seeds at each corner (110 core-minutes) closed it. The same benches took 3787 s in the clean-clone CI run of 16:40,
on the machine running slower, so CI does not yet stay under 60 minutes (`ci-time` on the pending
list, `doc/attempts/ci_time.md`).

The whole transistor loop took 40 to 75 minutes a corner, so the loop bench (`loop`) runs the
specification's two runs in its place, and each figure names its run. The settling run has line
and div8 replaced by a behavioural oscillator and dividers (`spice/behavioural/osc.spice`): its
frequency is a quadratic in vc through the bench's own three free-running points of vi, rbias and
the line in the lock band, REF is injected in every window, and fb rises at the ring's own 8th
edge. The PFD, pump, filter, converter and bias are transistors, and the logic is co-simulated. The
settling run enters the logic at ALIGN through register writes of band, G, a trim preset, SETTLE,
LOCK_N and TRIM_N, all taken from the bench's own preparation runs at the corner, and sets vc near
its lock value in place of the FLL, which the model bench runs. A behavioural source holds vc 10 mV
below the lock value predicted by the free-running runs while the logic holds the pump, and is
exactly zero once hold falls. The trim is preset two codes above the null measured from the PFD
and the pump, on the side where the codes read late, so that TRIM steps down twice and reverses at
its third decision when the loop's null lies where those runs put it. SETTLE covers five loop time
constants at the bench's own g before TRIM's first sample, and TRIM_N and LOCK_N are 3. TRIM ends
on a half-step decision with the trim dithered between the two codes around its reversal
(`doc/registers.md`), which the bench's cap allows for. The run
ends 22.5 REF cycles after the lock flag. It gives the lock flag, REF to fb over the 20 cycles after
it, and the row `loop_trim_residual` (refr − fb at lock against the skew at which `late` flips, in
trim steps). ngspice stalls it at some maximum steps at fixed times ("timestep too small"), so it
starts at the step each process corner passed at (2.5, 3.5 and 2 ps at tt, ss and ff) and a run that
stalls is run again at the next step of a list that ends at 1.25 ps (`doc/failures.md`, section 11).

The transistor run starts in lock on the whole top, every block as transistors, beside the
settling run, with its entry's band and G and the code TRIM walks to from the preset (the preset
less two) from sources instead of the logic: ALIGN as the logic times it,
hold released at the vc where the free-running top itself runs at 4 GHz (a short run of the whole
top with the pump held, read at the lock vc and moved by Kvco), the pump, vi and rbias started from
their operating point at that vc, three loop time constants, 20 judged cycles, then REF 20 ps later
to the relaxation's last sample, at a 1.25 ps step at every corner (`make loop-steps` reruns it at
1.25, 1.0 and 0.75 ps, `doc/attempts/loop_steps.md`). It
shows the right count (8 CLKOUT edges in each judged cycle) and a correction of the right sign (DN
in the step's own cycle, and the error shrinking), and gives REF to fb, the DJ, the power and the
loop's time constant τ from vc's relaxation after the step, one sample a REF cycle with the step's
own cycle left out. `locked` needs the settling run's flag and REF to fb and the transistor run's
REF to fb, count and sign. In the clean-clone CI run of 15:26 on 2026-12-25 the settling run walked
to the transistor run's code at tt and ss and two codes further at ff (7 against 9), where the
transistor run at code 9 read REF to fb −0.60 ps, DJ 2.631 ps and `step_error_pct` 2.93 %. The two
transients run side by side, so the loop bench's wall time (the table of bench times above) is the
longer of the two. Beside the transistor run the model runs the same step with the same
codes, fitted near the lock point from the bench's own preparation runs (the lock band's frequency,
the pump's held current and its charge a second of skew), and the bench prints `step_error_pct`.
The comparison still starts from the committed parameter set. The bench's own fit (DR45), the
fitted oscillator at the whole top's frequency (DR46), its entry at the logic's band (DR51), the
transistor run at the settling run's end codes (DR57) and the pulse gain from the pump's charge
swept over ±10 ps (DR53) are built (commit 084bc7f) and were run at every corner, and are not on
main: with them the model's step at ss missed `model_agreement` (24.85 % at band 1 in the
clean-clone CI run of 00:18 on 2026-12-26, 18.75 to 21.8 % at the logic's band 2), while tt and
ff met it. The transistors' loop at ss runs 16 to 20 % faster than the blocks predict, and the
cause is not found (`doc/attempts/loop_gain_match.md`, `signoff/pending`).

The transistor run's start from the pump's operating point was compared with the earlier start
from the supply ramp in development runs of 01:40 to 03:26 on 2026-12-25, at the codes of the CI
run of 16:19 (the earlier start's figures are that run's). The following table gives both.

| corner | start | REF to fb, first / last judged cycle | DJ | power | τ |
|---|---|---|---|---|---|
| tt | ramp | +0.46 / +0.53 ps | 2.217 ps | 0.7978 mW | 6.040 ns |
| tt | operating point | +0.61 / +0.53 ps | 2.167 ps | 0.7978 mW | 6.040 ns |
| ss | ramp | +1.21 / +1.57 ps | 1.823 ps | 0.6766 mW | 5.302 ns |
| ss | operating point | +1.92 / +1.56 ps | 1.664 ps | 0.6766 mW | 5.305 ns |
| ff | ramp | +0.71 / +0.69 ps | 1.309 ps | 0.9994 mW | 5.443 ns |
| ff | operating point | +0.72 / +0.69 ps | 1.307 ps | 0.9994 mW | 5.444 ns |

The REF step still comes at the same edge, because vc, not the pump, sets the wait: the
free-running points put the lock vc 3.4 to 4.4 mV above where the injected loop locks, and vc
closes that gap at the loop's own τ. The whole loop bench at ff on this code (development run of
02:23 to 03:26) locked with DJ 1.307 ps, power 0.9994 mW, `loop_trim_residual` 0.082 and
`step_error_pct` 5.12 %, its settling run at 2 ps without a stall. `doc/plots/lock_tt.png` is the
settling run at tt of the CI run of 16:19, drawn by `tools/plot_lock.py`. Tuning curves at tt are
in `doc/plots/tuning_tt.png` (from the line before its mux replicas were added).

The model bench (`model`) fits every model parameter at its corner from its own block runs
(`benches/model_fit.py`), writes them into its run folder, and runs the logic's testbench around
the real-number model with them. The pump's pulse gain is its charge a second of skew swept over
±10 ps at G = 32 and code 0, over its held current (DR53). It prints the bandwidth from vc's relaxation after a 10 ps REF
step at lock, after the logic's own calibration at 400, 450, 500, 550 and 600 MHz, the calibrated
G, the bring-up code's lock at 400, 500 and 600 MHz, the relock after REF stopped low or high for
2 µs, and how far its fit lies from the committed set of its corner (`params_drift_pct`, which
catches a stale `model/params`). When the calibration leaves G outside 12 to 52 at any reference
the logic raises `cal_err`, so the bench then leaves out the noise estimate and the static phase
error, whose rows read as not measured; the planted pump fault stops there. The random jitter is
an estimate from `.noise` of a line stage at 20 bias points, the line's impulse sensitivity from 32
charge kicks, vi's and rbias's noise common to every stage and the pump's noise over its measured
on-time, through the MDLL's transfer with the loop gain of the bench's own 500 MHz relaxation. It
is an estimate from simulated sensitivities, not the jitter of a noisy transient.
`doc/plots/phase_noise.png` shows it by source. The static phase error under mismatch runs each of
30 seeds at its own lock vc: the pump's DN at every trim code, the seed's own late flip, the null
where the pump's charge a REF period is zero found by a servo transient of the PFD and pump, and the
code that the model's logic picks from the seed's table and flip. A seed whose null is not found is
counted in `spo_unresolved`, and `spo_raw_ps` and `spo_trim_ps` are printed only when every seed
resolved. `make params` copies the fitted parameters into `model/params`, which the logic bench
uses.

`doc/plots/phase_noise.png` is the estimate at tt of the clean-clone CI run of 15:26 on 2026-12-25
(1.982 ps), drawn by `tools/plot_phase_noise.py` from that run's model bench.

The logic bench runs its testbench once with each corner's model parameters, loaded at run time,
150 scenarios in all: bring-up and relock at 400, 450, 500, 550 and 600 MHz, the bring-up code in C
(`model/bringup.c`, through Verilator DPI) at 400, 500 and 600 MHz, the trim's half-step decision
with the null a quarter and three quarters of a step from a code, and the design review's cases.
The relocks at 400 MHz miss the stretch row's 2 µs at every corner (2.30 / 2.62 / 2.58 µs at tt /
ss / ff in the run of 22:30 on 2026-12-25) and are listed misses with ss at 450 and 500 MHz, which
passed in that run (`tests/logic/misses.txt`, and `relock-time` on the pending list).

## 3. Set-up and the two commands

The machine is the project's `chip` kind: ngspice 45, xschem, Verilator, Icarus, the ASAP7 kit under
`$PDK_ROOT` and `signoff` are on it. Everything else the project uses is installed by the commands
below, and each does its own set-up on a fresh machine.

    bash .ci/run     # set-up, then `make test`: the project's tests, the pending list, the whole sign-off run
    make demo        # the main job: the loop bench at tt (settling run under the logic, transistor run), and doc/plots/lock_tt.png

`make test` is the test command. It needs the Python packages of `tools/requirements.txt`, which
`.ci/run` installs. `make demo` installs matplotlib quietly for its plot when it is missing, runs
the loop bench at tt and shows its progress as it goes (each simulator run as it starts and ends,
with its seconds), then prints its figures and draws the settling run's lock transient. It exits 0
whenever the simulation itself completed (a missed row is reported). The bench takes about an hour
at tt. `make netlists` regenerates `netlist/*.spice` from `xschem/*.sch`, and `make loop-steps`
reruns the loop bench's transistor run at 1.25, 1.0 and 0.75 ps (`doc/attempts/loop_steps.md`).

## 4. Sign-off

The project needs the sign-off command `signoff` (`signoff help`), which is its sign-off.
`signoff run signoff/varclk.toml` runs every bench at the three corners and judges every row of
the specification (the locked `signoff/varclk.limits.toml`) and the project's own block rows
(`signoff/varclk.toml`). Its last line is its verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI
prints. That list gives what is not met yet, with its best figure, and what is not built yet.

## 5. Layout of the project

The folders are listed in the following table.

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the project's two ASAP7 device symbols |
| `netlist/` | the leaves' netlists, generated by `make netlists` (`tools/netlist.py`) |
| `spice/` | the hand-written top `mdll.spice`, the loop bench's behavioural oscillator and dividers for its settling run (`behavioural/osc.spice`), and development stand-ins of the pump, filter and buffer |
| `rtl/` | the logic in SystemVerilog |
| `model/` | real-number SystemVerilog models of the blocks and their parameters per corner |
| `benches/` | the command benches behind `benches/measure.py`, and the logic's co-simulation wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, the logic's testbench, and the planted faults (`tests/faults/`) |
| `doc/` | interfaces, registers, design review, failures, attempts, plots |
