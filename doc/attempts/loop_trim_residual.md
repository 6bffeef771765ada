<!-- ------------------------------------------------------------------
     loop_trim_residual.md: attempts on the loop_trim_residual row
     ------------------------------------------------------------------ -->

# loop_trim_residual: attempts

The row `loop_trim_residual` holds the mean refr − fb at lock in the loop bench's settling run,
taken from the skew at which late flips, to half a trim step at tt, ss and ff. It is on the
pending list at 1.248 steps at ss (clean-clone CI runs of 07:18 and 07:57 on 2026-12-24), and a
development run at the logic's band read 0.848 steps at tt.

## 1. Cause

TRIM took its majority of three late samples, and in a noiseless run each majority reads 0 or 3
late. The rule of DR44, which kept the code of the two around the reversal whose late fraction was
nearer one half, therefore always tied and kept the code on which the reversal was read. The
residual was anywhere from 0 to 1 step, and more where a step is uneven (DR56).

## 2. Attempts

Each attempt changed the logic only. The loop bench was not run for them here. Each was measured
in the plant model with the logic testbench's case "TRIM ends on the nearer code", entered at ALIGN
at 500 MHz with no leakage and no arbiter offset, and a DN offset that moved the null from 0.30 to
0.70 of a step above code 0 in 0.02 steps, from three codes above and from three below (scratch
sweeps, not a bench). The table gives the null position at which the decision turned from the
lower code to the upper and the largest residual at tt / ss / ff.

| Attempt | Change | Run | Turn | Largest residual |
|---|---|---|---|---|
| 1 | at the reversal the trim pins alternate the two codes every REF period; one more majority after TRIM_SKIP keeps the lower code if late, else the upper | 22:14 on 2026-12-25, commit b47347a | 0.41 / 0.43 to 0.47 / 0.32 to 0.33 | 0.58 / 0.56 / 0.68 |
| 2 | as 1, with the upper code for the two REF periods of each tick while `clk_div4` is low | 22:17 on 2026-12-25, commit daf12a6 | 0.51 / 0.47 to 0.49 / 0.59 | 0.50 / 0.52 / 0.58 |

Attempt 1 read the skew low because late is sampled once a tick from the tick's last REF edge,
which then always followed the lower code. With the loop correcting a fraction g of its skew each
cycle, the sampled skew sits g / (2 (2 − g)) of a step off the mean. Attempt 2 puts one edge at
each code between the last change and the sampled edge, which leaves g² / (2 (1 + (1 − g)²)). The
turns of attempt 1 give g of about 0.3, 0.2 and 0.5 at tt, ss and ff. Attempt 2 is kept.

## 3. Reading

In a noiseless run the half-step decision resolves the null to within 0.01 to 0.03 step of the
midpoint at tt and ss and 0.09 at ff in the model, so the row can still miss by that much when
the loop's null falls that close to the middle of a step.

## 4. On transistors

The loop bench with its own fit (commit 084bc7f, not on main; `doc/attempts/loop_gain_match.md`)
ran with attempt 2 in its settling run. Until then the residual was counted in the step of the
charge runs (the pump's charge a trim step over its charge a second of skew, from
codes −8, 0 and +8 at 0 and 1 ps). That step misses the binary trim's uneven steps, which the
review had found 1.43 against 0.92 ps at ss (DR56), so that bench counts the residual in the
step that the settling run itself shows between its end code and the other code of the reversal
(the mean refr − fb at the end of the stretch that TRIM held that code, before its half-step
decision), and prints the other figure in its log. The loop bench on main still counts it in the
charge runs' step. The table gives both, at tt / ss / ff.

| Run | Bands | End code, other code | Step in the run | Residual in the run's step | Residual in the charge runs' step |
|---|---|---|---|---|---|
| development run of 22:34 on 2026-12-25 (commit 342189f; the run's-step figures read from its records at 23:39) | 4 / 2 / 5 | −3, −4 / −6, −7 / 8, 7 | 0.592 / 1.121 / 0.257 ps | 0.197 / 0.556 / 1.126 | 0.146 / 0.792 / 0.382 |
| clean-clone CI run of 00:18 on 2026-12-26 (commit 084bc7f), stopped after the loop's ss and tt runs | 3 / 1 / 5 | 0, −1 / −6, −7 / 8, 7 | 0.833 / 1.161 / 0.259 ps | 1.089 / 0.033 / 1.126 | 0.992 / 0.041 / 0.382 |

At ff the two codes are 7 and 8, the trim's major carry, and the loop's step between them is 0.26
ps, a third of the charge runs' mean step. TRIM read late at 8 (refr − fb −0.164 ps) and early at
7 (+0.093 ps), and its half-step decision at their mean (about −0.04 ps) read early, so in the
closed loop late turns between −0.164 and −0.04 ps, 0.17 to 0.29 ps from the +0.125 ps of the PFD
bench that the residual is counted from. The figure's reference, as large as that step, sets the
ff residual, not the trim's choice. At tt at band 3 TRIM read late at code 0 (−0.782 ps) and
early at −1 (+0.051 ps), and its half-step decision read early, so there late turns between
−0.782 and about −0.37 ps, 0.5 to 0.9 ps from the PFD bench's flip, and the figure of 1.09 steps
again comes from the reference. The residual needs the closed loop's own flip as its reference,
for example from the half-step decisions themselves. The row stays pending.

