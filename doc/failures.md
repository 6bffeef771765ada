# Design failures

Each failure met while building varclk: what went wrong, its cause and the fix. Newest last. The
runs named are `signoff sim signoff/varclk.toml BENCH --corner C` unless the note says otherwise.

## The oscillator core (vi, rbias, line)

- **First vi, a plain flipped follower with a PMOS output mirror: slope rose 0.47 → 1.3 mS (42 %
  off its mean).** Cause: the feedback PMOS went into triode as its drain approached vdd while the
  mirror stayed saturated. Fix: the resistor's current is sunk at a node held at 0.1 V and copied
  at constant VDS (bench `vi`).
- **vi's input device squeezed at low vc** (the shared node rose too high with a wide feedback PMOS;
  a narrow one starved at the top). Fix: a PMOS level shifter between that node and the feedback gate.
- **vi's loop rang at about 3 GHz** (±0.3 % on I_line), invisible to a dc sweep. Fix: 5 fF and 1 fF
  compensation; bench `vi` fails if I_line still moves more than 0.2 % after a step.
- **First rbias gave I_ref = I_line/192.** Cause: its output PMOS was sized against an older diode
  width. Fix: sized from the replica's width.
- **First line's starving devices (4 and 6 fins) left about 100 ps of fixed delay.** Cause: their
  saturation voltage. Fix: 32 and 48 fins at 42n.
- **Band MOS capacitors with source, drain and bulk on one node, switched nodes left floating:
  "singular matrix".** Fix: dummy-inverter gate loads behind transmission gates, pulled down when
  the bit is off.
- **ngspice's operating point of vi + line fails now and then** (singular internal nodes of the
  BSIM-CMG devices; source stepping fails in vi). Fix: transients start with `uic` from vi's and
  rbias's dc node voltages, or with every supply ramped from 0.
- **A transient whose stop time is not a whole picosecond can abort with "timestep too small" at
  its end** (ngspice 45). Fix: the benches round tstop up to 10 ps.
- **xschem folds a long `why` attribute onto a `+` line, which ngspice reads as parameters**
  ("unknown parameter"). Fix: reasons under about 90 characters.
- **Unmet: the line's fixed delay.** A fit T = a/I + b gives b ≈ 56 ps of T = 138 ps at the top of
  band 0 (tt): f(I) is concave, so `line_slope` (df/dI ±7 %) and `line_unstarved` (≤ 12 % of T/2)
  miss at every corner and `gain_flatness` misses at ss (16.7 % against 15 %). Over every sizing
  tried (starving devices 4 to 64 fins, switches 2 to 6 fins, band loads removed) the fixed share
  at 5 to 7 GHz stayed between about 25 and 45 %. The attempts: `doc/attempts/gain_flatness.md`.

## The loop (top, stand-ins, swaps)

The loop bench (`benches/bench_loop.py`) was first closed on the behavioural stand-ins
(`spice/behavioural/`) and the transistor blocks were swapped in one at a time with
`VARCLK_STANDINS=... signoff sim ... loop --corner tt`. Each entry: what was seen, the cause, the fix.

### Stand-ins, before any swap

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

### Swaps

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

### Where the loop stands

- Every block as transistors, `signoff sim signoff/varclk.toml loop --corner tt` (netlists of
  19:45, VARCLK_JOBS=1): phase_locked 1 (REF - fb -2.02 to -2.05 ps over the last 20 cycles, vc
  0.2317 V, band 4, G 63), dj_pp_ps 1.857, power_mw 0.7641; 1244 s in all, 1043 s of it the loop
  transient. The closed loop settled 5.4 mV below the free-running estimate of the lock vc (0.2371
  V), so it started 15.4 mV, not 10 mV, above where it locked.
- Same netlists at ss (a scratch copy of the configuration, `--corner ss`): phase_locked 1 (REF - fb
  -2.39 to -2.89 ps), dj_pp_ps 6.637, over the specification's 6 ps. CLKOUT's time-interval error
  by edge within the reference cycle: +3.26 ps at the edge REF injects, -3.17 ps at the next, then
  rising about 0.9 ps an edge (-2.18 ... +2.31): the ring runs 0.9 ps a cycle slow and the
  injection takes up 6.4 ps at once, while the PFD sees REF only 2.9 ps early. At tt the same
  pattern is +1.01 / -0.82 ps (a 1.8 ps step, the PFD seeing 2.0 ps). Not fixed here: the static
  offset is the trim's (the bench holds t = 0), the 3.5 ps the PFD does not see is the fb/mux
  matching of the line (architecture, Risks); G at ss would need 99 (g(32) = 0.087), so the loop
  ran at G = 63, g = 0.17.

## The phase detector, pump and filter (pfd, cp, lf)

- **The PFD's reset pulse spread with the corners:** a plain gate delay gave 25 ps at ff and 45 ps
  at ss, wider than 25 to 40 ps. Fix: the reset edge is starved by a PMOS at Vsg = 0.38·vdd from a
  resistor divider, whose current is nearly the same at ss and ff (bench `pfd`).
- **PFD gain at 1 ps of skew was 0.73 to 0.82.** Cause: a complex reset gate with both outputs in
  series coupled back into the flops, so timing depended on which input came first. Fix: buffer
  the outputs, then a NAND and a dummy NAND with swapped inputs.
- **inwin was wrong or lopsided** (+16 / −35 ps at tt; at ss an fb 40 ps early read as inside).
  Cause: the window arbiters' latches decided falsely when the window closed, and sampling at sel's
  fall came too late. Fix: the arbiters are sampled when a delayed copy of sel falls; their window
  opens with sel and closes with that copy; a 4-stage chain sets W.
- **PFD mismatch too large with 2 to 3 fin devices** (UP − DN width σ 2.8 ps, arbiter σ 0.79 ps, 10
  seeds at tt). Fix: wider gating, flop and arbiter devices: 1.2 ps and 0.35 ps.
- **DN current fell 8 to 16 % at vc = 0.10 V** with a plain mirror. Fix: a replica loop, an OTA
  holding the replica node at vc through the DN gate; its first loads left no headroom at ss (DN
  +10 %), 8-fin loads fixed it.
- **Leakage on vc was 0.92 nA at ss, vc = 0.10 V.** Cause: the DN switch sat at Vgs ≈ 0 with 60 mV
  across it. Fix: a T-switch whose middle node ties to the dump node, and the dump follower rebuilt
  as a unity-gain OTA (offset under 1 mV).
- **DN/UP mismatch σ was 20 %,** beyond the trim's range. Fix: 84n PMOS mirrors with source
  resistors, an 84n NMOS replica and DN sink with twice the fins: 6.6 % (10 seeds at tt).
- **A plain ladder from vdd left vhi 16 mV off at ss and ff.** Fix: the ladder hangs below a
  16-fin 84n PMOS diode; worst error 4.1 mV.
- **Broken netlists from long device comments:** xschem folds lines over about 120 characters, and
  ngspice cuts a `;` comment at a comma. Fix: short reasons with no commas.
- **Bench runs stopped:** a singular matrix at the operating point at some corners (fix: levels
  from settled transients started with `uic`); a one-point PWL and a run ending on a sel edge gave
  "timestep too small" (fix: constant sources as dc, runs end mid-period); a broken PWL left the
  early pump power figures without pulses (fix: sources written whole, and the bench checks that
  the switches see 15 edges).
- **A planted fault too close to its bar:** the first reset-delay fault gave 24.6 ps at tt against
  the 25 ps bar. Fix: the fault now moves the reset bias (67 ps at tt).
- **Unmet, seen in the loop (not in these benches): the pump gain is short.** The loop bench measured
  g(32) = 0.137 at tt and 0.087 at ss (trial CI run of 21:00), so g = 0.27 needs G = 63 at tt and 99
  at ss, outside 1..63 (DR6 asks G near 32). Cause: the converter's Gm (0.32 mS at tt) and
  I_line (0.15 to 0.22 mA) came out below the plan, and the pump's Icp/I_ref (1/29.5 per code) was
  sized for the plan's I_ref. Fix to make: a pump unit about twice as large.

## Deterministic jitter at the slow corner

- **DJ 20.9 ps at ss against 6 ps** (trial CI run of 21:00, bench `loop` at ss; H4's earlier run on
  the 19:45 netlists gave 6.6 ps). From that run's waveforms: CLKOUT's free-running periods are
  252.9 ps at the lock vc and the injected period is 229.5 ps, so every REF edge takes up about
  23 ps, while the PFD nulls REF − fb to −1.5 ps. Cause: the loop drives to zero what the PFD sees,
  and the PFD's view differs from the mux's by that much at ss: fb is a copy of the mux's ring-side
  NAND only, while the REF and ring edges also pass the starved output NAND through different
  inputs of its series stack, with different edge rates (REF sharp, the ring's n5 starved). At tt
  the same gap is about 3 ps (DJ 3.5 ps). Fix to make: fb and the PFD's REF input each through a
  replica of the whole mux path they stand for (the same input of a starved output-NAND copy), so
  the offset the loop nulls is the one the mux sees; the trim then takes up what is left.

## The divider and the output buffer (div8, obuf)

- **TSPC miscounted at ss, 1.5 GHz (divided by 6).** Cause: with conditional precharge, the second
  stage's node shared charge with the NMOS stack while the clock was low, fell to 0.48 V, and two
  flops stepped in one cycle. Fix: a weak keeper (1-fin PMOS at 42n) on that node (bench `div8`).
- **ALIGN released too late:** 36.5 ps after tap1's rise, only 0.07 T before n5 fell (tt). Cause: a
  flop's clock-to-output plus a 3-high stack driving 2 fF. Fix: align is also sampled at tap1's
  fall, so tap1's rise releases sel through sel's own gate (8.7 ps).
- **Window edges 0.122 T from n5 at tt.** Cause: div8's 2 fF clock load slowed the line's tap1
  buffer, and sel's gate had three devices in series. Fix: the flops on an internal clock buffer
  (tap1's load 0.83 fF), the ALIGN hold in a NOR, wider PMOS on the opening path (bench `align`).
- **Duty 5.41 % with obuf on tap3** (tt, 30 seeds; tap3's own duty is 47.9 %). Fix: obuf on tap4
  (50.3 %) with an odd chain: 3.5 % (bench `duty`). The top was first wired to tap3 from the first
  cut's note and moved to tap4 with this fix.
- **Bench operating points failed** with vi + line + pfd in one deck (singular matrices, NaN). Fix:
  solve vi + rbias alone, then start every transient from that with `.ic` and `uic`.
- **Unmet in the contract, not in a row: T/8 at ss.** The window's closing edge and the ALIGN
  release come 0.111 T and 0.109 T before n5 falls at ss (bench `align` log), against T/8 =
  0.125 T; at tt 0.156 T and 0.152 T. Cause: both follow tap1's rise while n5 falls four starved
  stages after n1. Fix to make: a 4-fin tap1 buffer in the line.
