<!-- ------------------------------------------------------------------
     line_slope.md: attempts on the line_slope row
     ------------------------------------------------------------------ -->

# line_slope: attempts

The row `line_slope` holds `line.dfdi_dev_pct` to 7 % at most, the line's df/dI budget of the
architecture (Blocks). Bench `line` takes df/dI between adjacent points and reports its worst
deviation from the band's mean over every band. In the trial CI run of 21:00 (`signoff run
signoff/varclk.toml` in a clean clone) it was 11.4 / 14.6 / 9.7 % at tt / ss / ff.

The line that now holds the REF receiver, the mux replicas and the fbd chain gives a df/dI
deviation of 10.5 / 13.4 / 8.8 % at tt / ss / ff (`signoff sim signoff/varclk.toml line --corner C`
of 02:27, 02:56 and 03:00).

## 1. Cause

The line's delay holds a part that does not scale with the current, so f(I) is concave. A fit
gives b = 56 ps of T = 138 ps at the top of band 0 at tt. The same fixed delay sets the row
`line_unstarved` and most of the bow that `gain_flatness` sees.

## 2. Attempts

The attempts ran bench `line` and the tuning bench's deck in band 0 at tt.

1. Starving devices from 4 and 6 fins (NMOS, PMOS) to 32 and 48 fins at 42n. The fixed delay fell
   from about 100 ps to 56 ps of a 138 ps period, because the saturation voltage of the narrow
   devices had added delay that did not scale with the current. Kept.
2. Switching devices of 6 and 9 fins in place of 4 and 6, with the starving current raised to
   keep the band. The ratio of the upper to the lower frequency increment stayed 0.851 at tt, so
   the bow is not the resistance of the switches.
3. Starving devices swept from 4 to 64 fins and switches from 2 to 6 fins, with the band loads
   removed. The fixed share at 5 to 7 GHz stayed between about 25 and 45 % in every case.

## 3. Reading and next steps

At 5 to 7 GHz a 7-gate loop (two mux NANDs and five inverters) on ASAP7 spends much of each
stage's delay in the switching devices' own intrinsic delay, which the starving current does not
set. Not yet tried: fewer gates in the loop (a 3-stage line with a one-gate mux), and a replica
bias that holds its replica at vdd/2, which removes rbias's share of the bow (about 4 %).
