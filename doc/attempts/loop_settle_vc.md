<!-- ------------------------------------------------------------------
     loop_settle_vc.md: attempts on the loop_settle_vc row
     ------------------------------------------------------------------ -->

# loop_settle_vc: attempts

The planned row `loop_settle_vc` holds the loop bench's settling run to the transistor run: the
settling run's lock vc less the transistor run's, each the mean of vc at refr over its 20 judged
cycles, must lie within ±2 mV at every corner. The row and the bench's own fit are built (commit
084bc7f) but not on main, because the model's step at ss missed `model_agreement` with them
(`doc/attempts/loop_gain_match.md`). The settling run replaces line and div8 by the
behavioural oscillator and dividers of `spice/behavioural/osc.spice`, whose f(vc) is a quadratic
through the bench's three free-running points of vi, rbias and the line in the lock band, moved
by the whole top's own offset since attempt 2. The transistor run starts from the vc where the
free-running top runs at 4 GHz.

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
| 2 | as 1, and the oscillator's frequency moved by the whole top's own offset (the free-running top with the pump held, at the lock vc: +19.08 / +21.27 / +16.53 MHz), the settling run started 10 mV below the top's lock vc; the transistor run after the settling run, at its end codes | development run of 22:34 on 2026-12-25, commit 342189f | 0.2424 / 0.2397 V, +2.69 | 0.2559 / 0.2528 V, +3.11 | 0.2043 V / 0.2020 V, +2.32 |
| 3 | as 2, entered at the band of the largest margin in frequency (3 / 1 / 5) | clean-clone CI run of 00:18 on 2026-12-26 (commit 084bc7f), stopped after the loop's ss and tt runs | 0.1857 / 0.1833 V, +2.34 | 0.1707 / 0.1680 V, +2.65 | not finished |

Attempts 0 and 3 were at bands 3 / 1 / 5, attempts 1 and 2 at the bands of the logic's search.
Attempt 2 removed the top's offset (cause 1) and left 2.3 to 3.1 mV, cause 2.

## 3. Reading

The oscillator still locks 2.3 to 3.1 mV above the transistor line, about 0.6 % of frequency. Its delays are the model fit's, taken
at band 3 and vc 0.225 V (`fit_line`), while the loop locks in bands 1 to 5 at 0.20 to 0.26 V, so
the mux's and replica's shares of T/2 at the lock point are not the ones the oscillator uses.

## 4. Proposed

Take the oscillator's offset from the transistor run itself: run the transistor deck first for a
few cycles from the top's lock vc and read where vc settles, then start the settling run there,
or fit the mux and replica shares in the lock band at the lock vc. Not built.
