# line_unstarved and line_slope: attempts

Rows `line_unstarved` (line.unstarved_share_pct ≤ 12 %, the project's own row from the
architecture's line budget) and `line_slope` (line.dfdi_dev_pct ≤ 7 %). Both follow from the
line's fixed (current-independent) delay: bench `line` fits T(I) = a/I + b in band 0 and reports
b/T at the top current. Trial CI run of 21:00 (`signoff run signoff/varclk.toml` in a clean clone):
unstarved share 41.0 / 43.7 / 37.6 % and df/dI deviation 11.4 / 14.6 / 9.7 % at tt / ss / ff.

What was tried on the line (bench `line` and quick runs of the tuning bench's deck, band 0, at tt;
the helper's notes in `doc/attempts/gain_flatness.md` list the runs):

1. Starving devices from 4/6 fins (NMOS/PMOS) to 32/48 fins at 42n: the fixed delay fell from
   about 100 ps to 56 ps of a 138 ps period (the saturation voltage of the narrow devices had
   added delay that did not scale with the current). Kept.
2. Switching devices 6/9 fins in place of 4/6, starving current raised to keep the band: the ratio
   of the upper to the lower frequency increment stayed 0.851 at tt. The fixed share is not the
   switches' resistance.
3. Starving devices swept 4 to 64 fins, switches 2 to 6 fins, and the band loads removed: the fixed
   share at 5 to 7 GHz stayed between about 25 and 45 % in every case.

Reading: at 5 to 7 GHz a 7-gate loop (two mux NANDs and five inverters) on ASAP7 spends a large
part of each stage's delay in the switching devices' own intrinsic delay, which the starving
current does not set. Not yet tried: fewer gates in the loop (a 3-stage line with a one-gate mux),
and a replica bias that holds its replica at vdd/2 (removes rbias's share of the bow, about 4 %).
