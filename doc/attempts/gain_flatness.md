<!-- ------------------------------------------------------------------
     gain_flatness.md: attempts on the gain_flatness row
     ------------------------------------------------------------------ -->

# gain_flatness: attempts

The row `gain_flatness` holds `tuning.gain_dev_pct` to 15 % at most (the specification's delay-line
gain row). It is not met at ss. In the CI run of 21:38 band 0 reached 16.7 % and band 1 15.3 % at
ss. Earlier runs of `signoff sim signoff/varclk.toml tuning --corner C` gave tt 14.5 %, ss 16.3 %
and ff 11.9 % with rbias's PC at 48 fins, and tt 14.8 %, ss 16.7 % with it at 46 fins, as committed.
Band 0 is the worst band at every corner, and its gain falls from the bottom of the control range
to the top (f(vc) is concave). The line that now holds the REF receiver, the mux replicas and the
fbd chain gives 13.9 / 15.7 / 11.0 % at tt / ss / ff (`signoff sim signoff/varclk.toml tuning
--corner C` of 02:27, 02:47 and 02:40, REF held low in the frequency runs), band 0 the worst at
tt and ss. None of the attempts below was carried into it. Earlier runs of that line with REF
toggling in the frequency runs read 18.5 % at ss, and 15.7 or 18.2 % at tt with REF's first edge at
0.5 or 1.1 ns, because each REF edge kicks the ring by about 0.8 ps inside some measuring windows
and not others.

## 1. Cause

The converter is linear (bench `vi`: slope_dev_pct 1.9 / 2.4 / 0.9 % at tt / ss / ff), so the bow
comes after it. Two parts add up:

- The line's frequency is concave in its current. At tt (bench `line`) df/dI falls 11 % over band
  0's current range, and a fit T = a/I + b gives b = 56 ps of T = 138 ps at the top, so a fixed
  delay holds about 40 % of the period. At ss the fit gives b = 77 ps of T = 176 ps.
- rbias passes the line about 4 % less current per µA of I_line at the top of a band than at its
  bottom. Its replica balances at its own output (vbn), which rises with the current, while the
  line switches at vdd/2. This adds about 4 points at ss.

## 2. Attempts

Each attempt ran the tuning bench's own deck (`bench_tuning.ring_freq` and `line_body`, with the
same header values) from a scratch driver, in band 0 at vc 0.125, 0.225 and 0.325 V. The figure is
the ratio of the upper increment of f to the lower one, where 1 is a straight line. The baseline is
0.851 at tt and 0.833 at ss.

1. Switching devices of 6 and 9 fins (NMOS, PMOS) in place of 4 and 6, with the starving current
   raised (b = 8/30) to keep the band. The ratio stayed 0.851 at tt, so the bow is not the
   resistance of the switches.
2. A narrower current span per band (vi's offset device M7 at 9 fins in place of 6, rbias a = 32).
   The ratio went from 0.833 to 0.845 at ss and band 0's span ratio from 1.276 to 1.224, which would
   cost about ten points of band overlap (ff has 27 %). Too little gain for that cost.
3. rbias's NA and NB at 84n, in case the copy's DIBL made rbias sublinear. The replica's pull-down
   current per I_line over 80 to 180 µA at ss fell 8.2 % before and 8.1 % after. No change, so the
   cause is where the replica balances, not the copy.
4. vi's mirror devices (NIN, NK, M7, M5, M4, M8) at 84n. vi's slope_dev went from 2.44 to 1.99 % at
   ss and from 1.88 to 1.97 % at tt, with no gain on the composite.

## 3. Not yet tried

- A replica bias that holds its replica's output at vdd/2 with an amplifier driving vbp. This
  removes rbias's share, about a quarter of the bow.
- Spending part of vi's ±5 % budget on a deliberate convex bend.
