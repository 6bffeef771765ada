<!-- ------------------------------------------------------------------
     loop_gain_match.md: attempts on the loop_gain_match row
     ------------------------------------------------------------------ -->

# loop_gain_match: attempts

The planned row `loop_gain_match` holds the model's loop gain a REF period to within 5 % of the
transistors' at every corner. The row and the loop bench's own fit are built (commit 084bc7f) but
not on main, for the reason in section 3. The loop bench reads both from the relaxation of vc after the same
20 ps REF step, g = 1 − exp(−T/τ), the model on the bench's own fit with its near-lock entries,
and prints beside them the block estimate (Kvco of the free-running points times the held pump
current). `model_agreement`, the specification's row, holds τ of the two within 20 %.

## 1. Cause

The model's pump delivered `CP_PULSE_GAIN` times its held current for every second of skew, and
the pulse gain was the slope of the pump's charge between 0 and 1 ps of skew at code 0. The
relaxation after the step passes through some 15 ps of skew down to the null, where the charge a
picosecond is smaller: swept over ±10 ps at G = 32 and code 0 (the model fit's `fit_sweep`) it was
16.37 / 13.10 / 20.84 aC/ps at tt / ss / ff against 17.43 / 14.81 / 21.12 aC/ps between 0 and 1 ps
(development run of 22:34 on 2026-12-25). At the loop's own G and code the swept charge over the
held current was 1.056 / 1.034 / 1.135 at tt / ss / ff, so a share of the charge a picosecond does
not scale with G.

At ss the transistors' loop is faster than both the model and the block estimate, by 16 to 20 %,
at both bands that the bench has entered in (table below). That share is not in the pump's charge,
whose fb-first half (the side the relaxation passes through) is the smaller one at ss (14.81
against 17.44 aC/ps at code −6, G 43). The transistor run's time step is not the cause: its
deck rerun at 1.0 and 0.75 ps read τ 5.106 and 5.102 ns against 5.102 ns at 1.25 ps
(`doc/attempts/loop_steps.md`). The cause is not found. One lead: at ss in band 1 and G 40 the
transistors' τ read 5.303 ns at code −7 (clean-clone CI run of 15:26 on 2026-12-25, refr − fb about
1.2 ps from the flip) and 4.919 ns at code −6 (CI run of 00:18 on 2026-12-26, 0.04 ps from it),
with DJ 1.642 against 2.685 ps, and at ff the review read τ 5.554 / 5.443 ns and DJ 2.631 / 1.327 ps
at codes 9 and 7. The transistors' loop gain thus depends on where refr − fb rests at lock, which
neither the model nor the block estimate carries. The injection's share of the correction (DR52:
the window opens 28 to 35 ps before REF's edge at ss) is the other thing to separate.

## 2. Attempts

Each attempt ran the loop bench at every corner (`signoff sim signoff/varclk.toml loop --corner
ff,ss,tt`). The figures are the transistors' g, the model's g and the block estimate, then
`gain_match_pct` and `step_error_pct`, at tt / ss / ff.

| Attempt | Change | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | pulse gain from the charge between 0 and 1 ps at the trims of the null runs; the committed parameter set with 7 near-lock entries; the bench's own band (3 / 1 / 5) | clean-clone CI run of 15:26 on 2026-12-25 (commit 21e8e9f) | step error 6.83 % | step error 12.51 % | step error 2.93 % |
| 0a | the bench's own fit, the logic's band (4 / 2 / 5), pulse gain as in 0 | development run of 01:26 on 2026-12-25 (commit bec4c86) | 0.267 / 0.324 / 0.275; step error 20.63 % | not finished | not finished |
| 1 | the bench's own fit at the logic's band, pulse gain from the pump's charge swept over ±10 ps at the run's code, G and vc, taken at the transistors' code | development run of 22:34 on 2026-12-25 (commit 342189f) | 0.2862 / 0.2972 / 0.2746; 3.84 %, 4.40 % | 0.3243 / 0.2812 / 0.2694; 13.30 %, 18.75 % | 0.3122 / 0.3125 / 0.2717; 0.08 %, 0.10 % |
| 1a | as 1, pulse gain taken at the code the model's own TRIM ends on (0 at every corner), so that the model's charge a picosecond at its operating point is the swept one | the model's step of the same run rerun alone with that parameter set (23:37) | model 0.2943; 2.84 %, 3.3 % | model 0.2751; 15.2 %, 21.8 % | not rerun |
| 2 | as 1a, entered at the band of the largest margin in frequency (3 / 1 / 5), the logic's band printed beside it | clean-clone CI run of 00:18 on 2026-12-26 (commit 084bc7f), stopped after the loop's ss and tt runs | 0.2999 / 0.2921 / 0.2686; 2.60 %, 3.21 % | 0.3341 / 0.2779 / 0.2718; 16.80 %, 24.85 % | not finished (the model's τ 5.131 ns) |

## 3. Reading

Attempt 1 meets the row at tt and ff. Its ss figure rests on the model running at code 0 with the
pulse gain of code −6, which gives the model 2.4 % more charge a picosecond than was swept; taken
consistently (1a) the model's step at ss misses `model_agreement`. At the bench's own band at ss
(attempt 2) the transistors' τ read 4.919 ns, against 5.303 ns at code −7 in the clean-clone CI
run of 15:26 on 2026-12-25, and the model's 6.142 ns, so `model_agreement`, met on main with the
committed parameter set and the slope between 0 and 1 ps (12.51 %), read 24.85 %. That slope,
1.23 times the held current at ss, had stood in for the share of the loop's gain that the blocks
do not show. A met row must stay met, so the bench's own fit, its serial runs and the swept pulse
gain stay off main until the ss share is found, and the loop bench on main compares as before.
