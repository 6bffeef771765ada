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
  at 5 to 7 GHz stayed between about 25 and 45 %. The attempts: `docs/attempts/gain_flatness.md`.
