<!-- ------------------------------------------------------------------
     relock.md: attempts on the relock row
     ------------------------------------------------------------------ -->

# relock: attempts

The stretch row `relock` holds the relock after a loss of reference to 2 µs (model). Its model
bench is not built yet, so the logic bench stands in for it. Each of its scenarios "relock at F MHz
with the reset values" brings the loop up at F, stops REF low for 2 µs while a leakage moves vc by
40 mV, and checks that the lock flag is high again within 2 µs of REF's return, with SETTLE,
LOCK_N and TRIM_N at their reset values. The two missed windows before hold add about 25 mV of DN
(DR33), so the relock starts 63 mV, or about 12 counts at M = 128, from its lock value. The
scenarios run with the tt, ss and ff parameters at 400, 450, 500, 550 and 600 MHz.

## 1. Cause

A relock is a chain of fixed steps and FLL rounds. At 400 MHz a REF/4 tick is 10 ns. The fixed
steps (the loss's clear, ALIGN, CLOSE, an eighth of SETTLE, LOCK_N samples and the synchronisers)
take about 36 ticks, and each FLL round takes a count of M/4 ticks plus about 15 ticks of stop,
G settling and kicks. The FLL's rounds aim at half the error, so the error halves a round at best,
and from 12 counts off the FLL needs four to six counts. Four rounds at M = 128 already take about
1.9 µs at 400 MHz.

## 2. Attempts

Each attempt ran the logic bench (`signoff sim signoff/varclk.toml logic --corner tt`, which runs
every corner's parameters) in this order. The figures are the relock times at 500 / 400 / 450 /
550 / 600 MHz.

1. A relock settles for an eighth of SETTLE and LOCK_N resets to 16, with the FLL's rounds of full
   kicks aimed at half the error. tt 2.51 µs at 500 MHz and 3.11 µs at 400 MHz, ss 2.22 / 2.31 /
   2.87 / 2.37 / 2.19 µs, ff 2.11 / 4.93 / 2.73 µs at 500 / 400 / 450 MHz. Kept.
2. The round's kicks rounded to nearest, no G settling wait when G does not change, and the count
   read three ticks after its window closes instead of five. tt 2.03 / 2.51 / 1.88 / 1.55 / 1.70
   µs, ss 1.79 / 2.61 / 2.34 / 1.62 / 2.34 µs, ff 1.98 / 2.05 / 2.20 / 1.80 / 1.66 µs. Kept.
3. Short fine kicks (DR26, DR35) in units of one G = 1 short kick, with a round of at most four
   kicks of G = 1 to 16, because a kick takes two ticks. With the measured fine kick widths, tt
   2.73 µs at 400 MHz, ss 2.00 µs at 450 MHz, ff 2.21 / 2.34 µs at 400 / 450 MHz, the rest under
   2 µs. Kept.
4. The relock counts over M = 64 until it is within two counts there, then over M = 128. tt 1.67 /
   2.48 / 1.58 / 1.68 / 1.53 µs, ss 1.78 / 1.66 / 1.60 / 0.95 / 0.87 µs, ff 1.79 / 2.62 / 1.87 /
   1.53 / 1.19 µs. Kept.
5. As 4, with the hand-over at one count of 64. ff 2.07 / 2.62 / 2.88 µs at 500 / 400 / 450 MHz,
   because the count's quantisation at M = 64 is as large as the hand-over window. Not kept.

## 3. Reading and next steps

After attempt 4 the relock misses 2 µs only at 400 MHz, at tt (2.48 µs) and ff (2.62 µs). The
DR33 fix removes the 25 mV of DN in the missed windows, which saves about one round (0.4 µs). Not
yet tried: LOCK_N 8 and a sixteenth of SETTLE at a relock (about 0.12 µs at 400 MHz), and rounds
aimed nearer the whole error once the FLL has measured its own counts per unit.
