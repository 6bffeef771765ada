# Loop: what broke while closing it (helper h4; the lead merges these into failures.md)

The loop bench (`benches/bench_loop.py`) was first closed on the behavioural stand-ins
(`spice/behavioural/`) and the transistor blocks were swapped in one at a time with
`VARCLK_STANDINS=... signoff sim ... loop --corner tt`. Each entry: what was seen, the cause, the fix.

## Stand-ins, before any swap

- **The ring's operating point did not converge.** With sel low a ring has only its metastable
  point, and ngspice's gmin and source stepping both failed on it (stand-in line, steep logic
  thresholds). Cause: the stand-in div8's sel came from an XSPICE bridge, so before the first
  digital event sel was 0 and the line a ring. Fix: the stand-in div8 ORs align into sel in analog,
  so with align high at the start the line is an open delay line at the operating point.
- **The stand-in ring locked its period to the 1 ps time grid** (periods of exactly 249.000 and
  250.000 ps, vc moving with no change of frequency). Cause: stage edges of 2 to 3 ps and logic
  thresholds 30 mV wide were crossed within one or two 1 ps steps. Fix: stage edges of about 25 ps
  (starved) and 6 ps (sharp gates), thresholds 80 mV wide; the period then moves 0.27 ps/mV, as the
  plan's Kvco/f = 1.25 /V asks.
- **The stand-ins were slow (6 min for 40 ns).** Cause: nested `.func` calls inlined into large
  B-source expressions, each stage's expression written twice (supply split), 10 Newton iterations
  a step. Fix: one small B-source a node, each input's logic level on a node of its own; 20 s.

## Swaps

- **obuf (transistors): the operating point went to NaN** on every node, vss too. Cause: the stand-in
  line divided by a B-source node (the band factor), which is 0 V at the first Newton iteration;
  the all-stand-in run had passed by another path. Fix: the band factor is computed inline
  (exp(-0.1372*band)), with no division by a node. Then: locked (phase_locked 1).
- **div8 (transistors) with the stand-in line: the operating point diverged (NaN from tap1).** The
  transistor div8 alone needs source stepping (its gmin stepping fails: dynamic TSPC nodes), and the
  stand-in line's current-limited stages had no conductance beyond the rails, so Newton threw tap1
  far out. Fix: a linear term in every stand-in stage (I = Ist*(tanh(d/vsat) + d/vlin)), and the
  loop bench no longer solves an operating point at all: it starts from a supply ramp (`uic`, every
  node at 0 V with the supply at 0 V) and holds vc at its start value through 100 ohm until CLOSE.
- **div8 (transistors) with the XSPICE stand-in PFD: "timestep too small" at exactly 3 ns** (REF's
  second rising edge), with or without `uic`. Cause not found: it needs the XSPICE stand-in PFD and
  the transistor div8 together (the same deck with the transistor PFD runs). Fix: the PFD was
  swapped before div8, so no XSPICE stand-in meets the transistor div8.
- **vi (transistors) with the stand-in rbias and line: bands 4 to 7 too slow to measure.** The
  stand-in line is scaled to the plan's I_line (0.35 to 0.45 mA); the first-cut converter gives
  193 to 371 uA over vc 0.125 to 0.325 V (its designer's note in interfaces.md), so the stand-in
  ran at half speed and band 4 made 4 edges in 3 ns; the bench stopped on it. Fix in the bench: a
  point with fewer than 3 edges is "below 1 GHz or stopped" and its band no candidate (a band
  search would skip it too), instead of an abort. The combination is artificial (a stand-in line
  read in the plan's currents), so the swap went on with vi, rbias and line together.
- **pfd, div8, obuf, vi, rbias, line as transistors: the pump is 2.3x short of the plan's g.**
  The bench measured Icp/C_loop = 37.8 V/us at G = 32 (stand-in cp fed by the transistor rbias)
  and Kvco = 5.78 GHz/V at the lock vc 0.193 V (band 3), so g(32) = 0.109 and g = 0.27 would need
  G = 79. With the transistor cp: 41.0 V/us, g(32) = 0.118, G = 73. Cause: the pump's current per
  line current (alpha) and the converter's Gm are both below the plan (see the report). Fix in the
  bench: G outside 1..63 is logged (the logic would raise cal_err) and the loop runs at the
  nearest code, G = 63 (g = 0.23, tau = 7.6 ns); the settling time follows the measured g.
- **All eight as transistors, run in two parts (3 ps steps to 0.75 ns before the judged cycles,
  then 1 ps from every node's voltage, wrnodev/.ic): the loop re-locked at the change of step.**
  Locked at REF - fb = -1.20 ps, vc 0.18853 V before the change; after it the error went +0.26,
  +1.67 ps and relaxed to -1.26 ps at vc 0.18750 V with the loop's tau, inside the judged cycles
  (dj_pp_ps 3.84 there, against 1.99 for the same seam with the stand-in pump). Cause: the ring's
  simulated period depends on the step: 1 mV of vc, 0.15 % of frequency, between 3 ps and 1 ps.
  Fix: one run with one maximum step, 1.25 ps (200 steps a 4 GHz cycle), from power-up to the end.
