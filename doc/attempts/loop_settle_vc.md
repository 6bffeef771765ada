<!-- ------------------------------------------------------------------
     loop_settle_vc.md: attempts on the loop_settle_vc row
     ------------------------------------------------------------------ -->

# loop_settle_vc: attempts

The planned row `loop_settle_vc` holds the loop bench's settling run to the transistor run: the
settling run's lock vc less the transistor run's, each the mean of vc at refr over its 20 judged
cycles, must lie within ±2 mV at every corner. The row and the bench's own fit are not on main
yet: attempt 1 was built and run on a development branch and not landed, because at the logic's
band the model's step at tt missed `model_agreement` (section 3). The settling run replaces line and div8 by the behavioural
oscillator and dividers of `spice/behavioural/osc.spice`, whose f(vc) is a quadratic through the
bench's three free-running points of vi, rbias and the line in the lock band. The transistor run
starts from the lock vc that those points predict.

## 1. Cause

Two offsets add, and both put the settling run's vc above the transistor run's.

1. The line in the whole top runs faster than in the bench's free-running deck. A scratch run at tt
   (not a bench: the run folder's header and cells of the loop run below, band 4, vc held at the
   bench's lock vc of 0.2441 V, 6 ns at a 2 ps step) gave 4.0000 GHz in the free-running deck and
   4.0190 GHz in the whole top with rst_n low (sel low, the ring free-running, the pump held), so
   0.47 % or about 3.7 mV of vc at the measured Kvco of 5.13 GHz/V. The transistor run settled
   4.0 mV below that lock vc (0.2401 V), so the injection itself adds little. The cause inside the
   top (the taps' loads by div8 and obuf, the bias's load by the pump) was not separated.
2. The oscillator locks 1.7 to 2.3 mV above the lock vc of the free-running points, where an
   oscillator without offsets would lock on it. The replica skew (1.4 to 2.0 ps) and the trimmed
   refr − fb (0.15 to 0.8 ps) shorten the ring's eight cycles by 2 to 3 ps a REF period, which
   accounts for about 1 mV. The rest was not traced.

## 2. Attempts

Each attempt ran the loop bench at every corner (`signoff sim signoff/varclk.toml loop --corner
ff,ss,tt`, VARCLK_LOOP_JOBS=1). The figures are the settling run's and the transistor run's lock vc
and `settle_vc_offset_mv` at tt / ss / ff.

| Attempt | Change | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | none: window at 7.65 cycles, close 0.35 cycle after refr, div_clk at 4.5 cycles, fb 8 cycles after refr | CI run of commit 595adea | 0.1887 / 0.1836 V, +5.1 | 0.1742 / 0.1683 V, +5.9 | 0.2068 / 0.2022 V, +4.6 |
| 1 (not landed) | the model's fitted mux and replica shares, replica skew and div8's open, close and clock delays; refr lags REF by the mux's REF share and the replica buffer; entry at the logic's band (4 / 2 / 5) | 01:26 to 03:06, commit bec4c86 | 0.2464 / 0.2401 V, +6.33 | 0.2605 / 0.2531 V, +7.32 | 0.2073 V / none: the transistor run was stopped at signoff's 80-minute limit |

Attempt 0 was at bands 3 / 1 / 5, attempt 1 at the bands of the logic's search.

## 3. What kept attempt 1 off main

At the logic's band (4 at tt) the same runs gave `step_error_pct` 20.63 % at tt (τ 5.116 ns in the
model against 6.446 ns on transistors, limit 20 %, met at 8.71 % before) and `loop_trim_residual`
0.848 steps at tt (met at 0.13 before), and the loop at ff passed signoff's 80 minutes with a
preparation pool of one. A landed row must stay met, so the change waits for these causes.

## 4. Proposed

Take the free-running points from the whole top with rst_n low (sel low, pump held, vc forced),
so that both the oscillator's f(vc) and the transistor run's starting vc carry the top's loads,
and take the oscillator's remaining offset from the replica skew and the trimmed phase error.
Not built.
