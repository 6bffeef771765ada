# gain_flatness at ss: attempts

Row `gain_flatness` (tuning.gain_dev_pct ≤ 15 %). Runs of `signoff sim signoff/varclk.toml tuning
--corner C` on the second cut (vi with the held-drain sink, rbias PC at 48 fins): tt 14.5 %,
ss 16.3 %, ff 11.9 %; with rbias's PC at 46 fins (the committed cut): tt 14.8 %, ss 16.7 %. The worst band is band 0 at every corner; the gain falls from the bottom of
the control range to its top (f(vc) is concave).

Cause. vi is linear (vi bench: slope_dev_pct 1.9 / 2.4 / 0.9 % at tt / ss / ff), so the bow comes
after it: the line's frequency is concave in its current (line bench at tt: df/dI falls 11 % over
band 0's current range; a fit T = a/I + b gives b = 56 ps of T = 138 ps at the top, so a fixed
delay is about 40 % of the period), and rbias passes the line about 4 % less current per µA of
I_line at the top of a band than at its bottom (its replica balances at its own output, vbn, which
rises with the current, while the line switches at vdd/2).

The attempts below were quick runs of the tuning bench's own deck (`bench_tuning.ring_freq` and
`line_body`, same header values) from a scratch driver, band 0 at vc 0.125 / 0.225 / 0.325 V. The
figure is the ratio of the upper increment of f to the lower one (1 = straight; the baseline
gives 0.851 at tt and 0.833 at ss).

1. Switching devices 6/9 fins (NMOS/PMOS) in place of 4/6, starving current raised (b = 8/30) to
   keep the band: tt 0.851 → 0.851. The bow is not the switches' resistance.
2. A narrower current span per band (vi's offset M7 9 fins in place of 6, rbias a = 32): ss
   0.833 → 0.845, band 0's span ratio 1.276 → 1.224, which would cut the overlap by about ten
   points (ff has 27 %). Too little for what it costs.
3. rbias's NA and NB at 84n (in case the copy's DIBL made rbias sublinear): replica pull-down
   current per I_line over 80 → 180 µA at ss fell 8.2 % before and 8.1 % after. No change: the
   cause is where the replica balances, not the copy.
4. vi's mirror devices (NIN, NK, M7, M5, M4, M8) at 84n: vi slope_dev at ss 2.44 → 1.99 %, tt
   1.88 → 1.97 %; no gain on the composite.

Not yet tried: a replica bias that holds the replica's output at vdd/2 with an amplifier driving
vbp (removes rbias's share, about a quarter of the bow), and spending part of vi's ±5 % on a
deliberate convex bend.
