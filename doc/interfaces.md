# varclk block interfaces

The contract between the eight leaf blocks, the top (`spice/mdll.spice`) and the benches. The plan
behind it is the architecture (Blocks, Loop); where a block's designer measured a number, it is
written here with the run that made it.

## Conventions

- Supplies `vdd`, `vss` are the last two ports of every subcircuit. Logic levels are 0 and vdd.
- Buses are single bits, most significant first: `band2 band1 band0`, `g5 … g0`, `t5 … t0`,
  `preset1 preset0`, `kick_req1 kick_req0`, `tap1 … tap4`.
- Devices: the project's symbols `xschem/nfet.sym`, `xschem/pfet.sym` (nmos_lvt, pmos_lvt; `l`,
  `nfin`, and `why`, the reason for the size, which rides on the netlist line after `;`). Ideal
  resistors and capacitors from xschem's `res.sym`, `capa.sym` with values `{R*rscale}`, `{C*cscale}`.
- `make netlists` writes `netlist/NAME.spice` from `xschem/NAME.sch` and adds `{cwire*cscale}` on
  every net but the supplies. A leaf that holds children names them `NAME_child` (one name space
  for all cells in a bench).

## Ports (subcircuit order)

| block | ports |
|---|---|
| `pfd` | `ref fb sel up dn late inwin miss kick_req1 kick_req0 kick_up kick_dn vdd vss` |
| `cp` | `up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss` |
| `lf` | `vc preset1 preset0 vdd vss` |
| `vi` | `vc iline vdd vss` |
| `rbias` | `iline vbp vbn icp_ref vdd vss` |
| `line` | `ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss` |
| `div8` | `clk rst_n inj_en align sel div_clk vdd vss` |
| `obuf` | `in out vdd vss` |

## Signals

- **vc** (lf, cp, vi): the control voltage, range 0.10 to 0.35 V, central 80 % 0.125 to 0.325 V.
  Higher vc, more current, higher frequency. UP charges vc (raises the frequency).
- **iline** (vi → rbias): vi sources I_line into `iline`; rbias holds the node at a diode. Plan:
  I_line = I_0 + Gm·vc, about 0.35 to 0.45 mA over the central 80 % at tt (Gm ≈ 0.5 mS), all of it
  set by the converter's resistor, so it moves 1/R with the ±20 % spread.
- **vbn, vbp** (rbias → line): gate voltages of the line's NMOS and PMOS starving devices; rbias
  makes pull-down and pull-up currents equal.
- **icp_ref** (rbias → cp): rbias sources I_ref = I_line/16 into `icp_ref`; cp sinks it in an NMOS
  diode and builds its unit current from it, so Icp = α(G)·I_line follows the line's current.
- **band[2:0]** (line): 0 is the fastest band (no switched load), 7 the slowest.
- **sel** (div8 → line, pfd): 1 makes the mux pass `ref`, 0 the ring's own edge. A window about
  T/2 wide centred on the ring's 8th rising edge; its edges at least T/8 from any edge of `ref` or of
  the ring's own input at the mux.
- **fb** (line → pfd): the ring's own rising edge that the mux would pass, sharpened by unstarved
  gates the same way for the mux and the PFD. At lock, fb's and ref's rising edges coincide.
- **tap1 … tap4** (line → div8, obuf): buffered ring nodes after the first to fourth starved
  inverter, each through one unstarved inverter that can drive a few fF; tap1 and tap3 rise after
  the mux output rises, tap2 and tap4 fall.
- **up, dn** (pfd → cp): active high. up for ref early (ring late), dn for fb early.
- **late** (pfd): 1 when ref's edge came before fb's in the last window (the ring is late).
- **inwin** (pfd): 1 when |ref − fb| < W (W 10 to 30 ps) in the last window.
- **miss** (pfd): 1 when a window closed with no ref edge.
- **kick_req1, kick_req0** (logic → pfd): request an UP (1) or DN (0) kick; the PFD turns each
  request into one pump pulse `kick_up`/`kick_dn` exactly one REF period long.
- **hold** (logic → cp): 1 parks both pump currents; vc holds.
- **g5…g0** (logic → cp): Icp = G·I_u, nominal G = 32. **t5…t0**: two's complement −32..31,
  DN current = Icp·(1 + 0.008·t).
- **preset[1:0]** (logic → lf): 0 releases vc; 1 ties it to vlo 0.125 V, 2 to vmid 0.225 V, 3 to
  vhi 0.325 V.
- **rst_n** (div8): 0 resets the count and holds sel low. **inj_en** 0 holds sel low (the ring runs
  free, div_clk keeps counting). **align** 1 forces sel high (the line follows ref as an open delay
  line) and holds the count; on its fall, div8 releases sel on the next tap edge that ref's rising
  edge produces, about T/4 after it, so the next window lands on the 8th ring edge.
- **div_clk** (div8 → logic): the ring divided by 8.
- **out** (obuf → pad): CLKOUT into the 150 fF pad load, which the top and the benches place.

## Measured (first cut: div8, obuf)

- **div8 takes tap1** on `clk` (rising edge counts; the tap's rise follows the mux output's rise).
  Load on tap1: about 2.0 fF (0.15 fF wire included), from the charge an 8 ps clock edge draws at
  tt (scratch run of netlist/div8.spice, ideal source). **obuf takes tap3**; its input is about
  0.5 fF (same run).
- **sel** is tap1's low phase of the count's 8th cycle, delayed by one gate: it rises a delay
  after tap1 falls and falls a delay after tap1 rises, so its width is tap1's low time. Measured by
  `signoff sim signoff/varclk.toml div8 --corner tt` (ideal clock, 8 ps edges, 2 fF on sel): tap1
  fall to sel rise 13.9 ps, tap1 rise to sel fall 15.6 ps, width 0.503 to 0.511 T from 1.5 to
  8 GHz. The same bench through a scratch copy of signoff's environment at ss: 19.9 / 21.3 ps; at
  ff: 10.3 / 11.9 ps.
- If no tap1 rise ends the window (REF stopped low while sel is high), a time-out (an RC of
  250 kΩ·5 fF, both scaled by the corner) ends it: about 0.9 ns at tt (estimate from the RC, not
  yet measured).
- **align**: sel follows align at once (one gate); after align falls, sel falls one flop delay
  plus one gate after the next tap1 rise; the count starts at that edge, so the first window opens
  at the 8th tap1 fall after it. **rst_n** gates sel low at once and clears the count at the next
  tap1 rise. **inj_en** is retimed by a flop on tap1's rise, so windows are never cut.
- **div_clk** = the counter's last bit, ring/8 with 50 % duty, changing one flop delay after
  tap1's rise.

## Measured (first cut: vi, rbias, line)

First cut of `xschem/vi.sch`, `rbias.sch`, `line.sch` (helper h1). Runs: frequencies from
`signoff sim signoff/varclk.toml tuning --corner tt`; bias levels and delays from the same bench's
`bias_table()` and `delays()` (benches/bench_tuning.py) at tt with signoff's tt header (the tuning
bench now runs and logs both every time). icp_ref held at 0.3 V; fb and every tap loaded by a 2-fin
inverter.

- **I_line** (vi → rbias), tt: 180 µA at vc 0.10, 193 at 0.125, 259 at 0.225, 371 at 0.325, 392 at
  0.35 V. vi's slope is not yet linear (rises with vc) and its power is over budget at ff: the
  converter is being redesigned and I_line will come DOWN (plan: about half); the ratios below hold.
- **I_ref** (rbias → icp_ref), tt: I_line/15.5: 12.4 µA at vc 0.125, 16.3 at 0.225, 22.6 at
  0.325 V (into 0.3 V).
- **vbn / vbp**, tt: vbn 0.270 → 0.301 V, vbp 0.437 → 0.402 V over vc 0.10 → 0.35 V (the line's
  starving devices are wide: 32 fins NMOS, 48 fins PMOS at 42n; each stage is starved at I_line/8).
- **Frequency**, tt, over the central range vc 0.125 / 0.325 V: band 0 4.86 / 7.49 GHz, band 7
  2.29 / 3.82 GHz (all bands: 0 fastest … 7 slowest; adjacent bands overlap 70 to 92 %).
- **Delays from ref's rising edge**, tt, sel = 1, band 3, vc 0.225 V (ring period there 245 ps):
  mux output (n0) rises 18.8 ps; tap1 rises 49.4 ps; tap2 falls 71.6 ps; tap3 rises 99.0 ps;
  tap4 falls 108.3 ps; fb falls 119.8 ps (five inversions: with sel = 1, ref's rising edge comes
  out of fb as a falling edge; fb's rising edge, the one the mux would pass in place of ref's,
  follows ref's falling edge). Tap spacing is uneven because the band loads sit on n1, n2, n3.
- **fb** = inverter(NAND(n5, vdd)), the NAND a copy of the mux's ring gate NAND(n5, selb), so fb
  rises one NAND + one inverter after n5 crosses the mux's threshold (a few ps: to be measured).

## Measured (first cut: pfd, cp, lf)

First cut of `xschem/pfd.sch`, `cp.sch`, `lf.sch` (helper h2). Figures from the benches `pfd` and `cp`
(benches/bench_pfd.py, bench_cp.py) at tt, run with signoff's tt header and parameters (ngspice 45).

- **pfd**, tt, REF 500 MHz, sel ±60 ps around REF's edge, 10 ps input edges, up/dn loaded by 1 fF:
  reset (overlap) pulse 31.5 ps; gain at ±1 ps skew 1.03; |UP − DN| at zero skew 0.005 ps; inwin
  window ±22.75 / −22.25 ps (W 22.5 ps); late flips between −0.25 and 0 ps of skew; power 11.6 µW.
  up/dn rise about 28 ps after REF's (or fb's) rising edge at the pin (gating NAND + inverter + flop
  + output inverter). late and inwin change 20 ps after sel falls (they are sampled when a copy of
  sel delayed by 4 gates falls); miss changes when sel falls; all three hold until the next window.
  The arbiters see REF and fb through their own gating, opened by that delayed sel, so REF's edge
  must come at least ~20 ps after sel rises. kick_up / kick_dn: one pulse from a REF rising edge to
  the next (2003.7 ps at 500 MHz), starting at the first REF rising edge after the request rises
  (the request is sampled on REF's rising edge: change it in mid-period, as the logic does).
- **cp**, tt, I_ref = 25 µA into icp_ref, G = 32, t = 0: Icp = 27.7 µA UP, 27.7 µA DN (Icp =
  G·I_ref/28.9); UP and DN within 1.5 % of their value at 0.225 V over vc 0.10..0.35 V; DN trim LSB
  0.76 % of Icp; leakage into vc with hold = 1 below 0.01 nA (0.11 nA at ss); pump power 37 µW.
  icp_ref sits at 0.20 V (10 µA) to 0.23 V (25 µA) at tt: the NMOS diode is 122 fins of 42n.
  The pump's internal biases (replica OTA, dump follower) are copies of I_ref: they work down to
  I_ref ≈ 10 µA, more slowly. The DN current is held to the UP current by a replica loop on vc; after
  a step of vc or G it settles in tens of ns.
- **lf**: C_loop 0.25 pF; presets at tt 123.4 / 222.2 / 321.0 mV (codes 1, 2, 3), within 4.1 mV of
  0.125 / 0.225 / 0.325 V at tt, ss and ff (the ladder hangs below a PMOS diode that absorbs most of
  the supply's ±5 %); a plain vdd ratio ladder would be 16 mV off at vhi at ss and ff. Ladder 3 µW.
- **cp, the two claims above made exact** (tt, DC sweeps and one transient with the same cp netlist):
  at I_ref = 10 µA, Icp = 11.7 µA (UP and DN alike) within 1.3 % over vc 0.10..0.35 V; after vc
  steps 0.125 → 0.325 V in 10 ps (dn = 1, I_ref = 25 µA), the DN current dips to 20.7 µA and is
  back within 1 % of its final 27.4 µA 10 ns later. The settling time at lower I_ref was not run.

## Measured (second cut: vi, rbias, line)

Replaces the first cut's numbers (ports unchanged). vi is now a flipped follower whose resistor
current is sunk at a held 0.1 V node and mirrored out with an offset, so I_line is linear and
LOWER than the plan; rbias starves each line stage at I_line/5. Runs: `signoff sim
signoff/varclk.toml tuning --corner tt` (bias table, delays, f table), `... vi --corner C`,
`... line --corner tt`.

- **I_line**, tt: 143 µA at vc 0.10, 151 at 0.125, 183 at 0.225, 215 at 0.325, 223 at 0.35 V
  (slope 0.32 mS, linear within 1.9 %); ff (vi bench, diode load): 214 at 0.125, 297 at 0.325 V;
  ss (dc sweep of vi + rbias, scratch run): 104 at 0.125, 154 at 0.325 V. Kvco/f ≈ 1.1 /V at mid.
- **I_ref** = I_line/16.1 into 0.3 V, tt: 9.35 µA at vc 0.125, 11.2 at 0.225, 13.0 at 0.325 V
  (at ss and ff expect I_line/16 of the I_line above; not measured there yet).
- **vbn / vbp**, tt: vbn 0.281 → 0.295 V, vbp 0.423 → 0.406 V over vc 0.125 → 0.325 V.
- **Frequency**, tt, vc 0.125 / 0.325 V: band 0 5.84 / 7.31 GHz, band 7 2.44 / 3.23 GHz; gap-free
  2.44 to 7.30 GHz, adjacent bands overlap ≥ 30 %; gain (df/dvc) of band 0 7.3 GHz/V, band 7
  4.0 GHz/V. ss: gap-free 1.90 to 5.66 GHz (band 0's top 5.66 GHz); ff: band 7's bottom 2.89 GHz,
  gap-free 2.89 to 8.85 GHz (ff run before rbias's PC went from 48 to 46 fins, which moved tt and
  ss by under 2 %).
- **Delays from ref's rising edge**, tt, sel = 1, band 3, vc 0.225 V (ring period 235 ps): mux
  output rises 18.0 ps, tap1 rises 48.2, tap2 falls 70.0, tap3 rises 97.7, tap4 falls 105.9, fb
  falls 116.8 ps.
- **Line power** (line bench, tt): 0.037 to 0.070 mW over the bands and currents; rbias 0.05 to
  0.07 mW of its own; vi 0.22 mW at vc 0.35 V (0.32 mW at ff).
- **Simulating these cells.** ngspice's own operating point of vi together with the line fails
  now and then (gmin and source stepping); the benches start each transient from vi's and rbias's
  dc node voltages with `uic` (benches/bench_tuning.py `bias_table`, `ic_lines`), or ramp every
  supply from 0. A transient whose tstop is not a whole picosecond can end in "timestep too
  small" at tstop (ngspice 45): round it.

## Measured (second cut: div8, obuf)

Replaces the first cut's div8 and obuf numbers (ports unchanged). Runs: `signoff sim
signoff/varclk.toml div8 --corner C` (ideal clock, 8 ps edges, 2 fF on sel), `... duty --corner C`,
`... align --corner C`, `... ref_stop --corner tt`, with the line, vi, rbias and pfd netlists of
20:00-20:20 today.

- **div8 takes tap1** (`clk`); its load on tap1 is now about 0.8 fF (charge an ideal 8 ps edge
  draws at tt, scratch run): only sel's gate and one 2-fin inverter sit on tap1; the flops run on a
  buffered copy. **obuf takes tap4** (not tap3): five inverters (2, 8, 24, 72, 216 fins), so `out`
  rises when tap4 falls, i.e. with the ring's rising edge; input about 0.4 fF. tap4's duty is
  closer to 50 % than tap3's (duty bench, tt: tap4 50.3 %, tap3 47.9 % with the first-cut line).
- **sel** = one gate from tap1: opens (rises) when tap1 falls in the count's 8th cycle, closes when
  tap1 next rises. div8 bench, tap1 fall → sel rise / tap1 rise → sel fall: tt 11.3 / 10.8 ps,
  ss 15.9 / 14.7 ps, ff 8.5 / 8.4 ps; width 0.47 to 0.50 T from 1.5 to 8 GHz. In the align bench
  (real tap1) at 4.0 GHz the first window after ALIGN is 0.55 T wide at tt, 0.64 T at ss, and its
  edges are 0.17 T (tt) and 0.10 to 0.11 T (ss) from n5's edges: **short of T/8 at ss**. Each ps
  of tap1's buffer delay moves both edges towards n5's: a stronger tap1 buffer in the line (4 fins)
  would give the margin back.
- **ALIGN**: sel is high while align is high (one gate). div8 samples align at each tap1 fall
  (flop ALF) and again at the next tap1 rise (AL2); sel is released by tap1's rise itself (one gate,
  10.6 ps at tt, 14.2 ss, 8.2 ff), the first tap1 rise after a tap1 fall that saw align low. In
  ALIGN tap1 follows REF (tap1 falls about 50 ps after REF's fall at tt), so if the logic drops
  align less than that after REF's fall, the release comes with the next REF rise; later (the
  usual case for the logic's clock-to-output), one REF period later. Both give the first window on
  REF (align bench, 5 runs each at tt and ss). The count is loaded at the release edge and the
  first window opens at the 8th tap1 fall after it. Release at 0.29 T (tt) / 0.36 T (ss) after
  REF's rise, 0.18 T / 0.10 T before n5 falls.
- **inj_en** is sampled at tap1's rises: it must be high by the 7th tap1 rise after the release for
  the first window (raising it with align's fall works: align bench).
- **rst_n** low: sel low at once for align and the window; a held ALIGN state clears within one
  tap1 period; the count is cleared at the next tap1 rise.
- **Time-out (DR8)**: with no tap1 rise to close a window (REF stopped low), sel falls 0.97 ns
  (tt), 1.42 ns (ss), 0.63 ns (ff) after it rose (div8 bench, clock stopped). ref_stop at tt:
  longest gap between tap1 edges 1.06 ns with REF stopped low; miss rose 1.94 ns (low) and 2.04 ns
  (high) after the stop.
- **Offset after ALIGN (for the loop)**: the ring restarted from REF's edge runs ahead of REF: its
  own n5 rise comes 15 ps (tt, band 4, 4.0 GHz, align bench) before the next REF rise, because the
  mux passes REF faster than the ring's own edge.
- **div_clk** = Q3 of the Johnson counter (ring/8, 50 %), one buffered flop delay after tap1's rise.
- **obuf**: duty bench (line at 4.0 GHz, 30 mismatch seeds): worst |duty − 50| 3.53 % (tt),
  3.95 % (ss); power at 4.8 GHz into 150 fF·cscale 0.486 mW (tt), 0.493 mW (ss).

## Measured (pfd, cp, lf: after the first cut; supersedes its figures)

Runs: `signoff sim signoff/varclk.toml pfd --corner C` and `... cp --corner C` (C = tt, ss, ff), same
stimuli as above; the PFD's path devices and the pump's mirrors were widened for mismatch since.

- **pfd** (tt / ss / ff): reset pulse 32.0 / 37.8 / 27.1 ps; gain at ±1 ps 1.00 / 0.98 / 1.00;
  |UP − DN| at zero skew ≤ 0.0011 ps; inwin window W 18.25 / 26.0 / 13.5 ps; power 15.7 / 13.9 /
  19.2 µW. At tt up and dn rise 15.5 ps after REF's (fb's) rising edge at the pins, both cross
  vdd/2 again 47.7 ps after it at zero skew. late flips between −0.25 and 0 ps at every corner.
  Under mismatch (dev estimate, not a bench: 10 seeds of `common.mismatch_netlist`, tt): the
  arbiter's flip point (late) has σ 0.35 ps; the UP − DN width at zero skew has σ 1.2 ps (the trim
  takes it out with the pump's mismatch).
- **cp** (I_ref 25 / 20 / 31.25 µA at tt / ss / ff, G = 32): Icp 27.1 / 22.0 / 34.1 µA (G·I_ref/29.5
  at tt); UP and DN flat within 0.8 / 2.5 / 0.4 % over vc 0.10..0.35 V; DN/UP − 1 at t = 0: +0.02 /
  +0.15 / +0.01 %; trim LSB 0.76 / 0.75 / 0.77 % of Icp; leakage into vc in hold 0.006 / 0.11 /
  0.006 nA (pump and filter); power 37.6 / 29.2 / 49.3 µW (up and dn 50 ps at 500 MHz). Under
  mismatch (dev estimate, 10 seeds, tt): DN/UP − 1 has σ 6.6 % (mean +2.0 %), so the trim (±25 %)
  covers about 3.5 σ; Icp itself has σ 14 % (the loop's gain calibration takes it out).
- **lf**: presets 123.4 / 222.2 / 321.0 mV at tt, 125.8 / 226.5 / 327.2 at ss, 126.6 / 227.9 /
  329.1 at ff (worst 4.1 mV off).

## Measured (third cut: div8)

Replaces the second cut's div8 timing (ports, taps and behaviour unchanged). sel's gate now has two
devices in series on each tap1 path (the ALIGN hold moved into a NOR), 8-fin PMOS to open the window.
Runs: `signoff sim signoff/varclk.toml div8|align|ref_stop --corner tt|ss|ff`, this cut.

- tap1 load 0.83 fF (scratch charge run at tt, ideal 8 ps edge).
- tap1 fall → sel rise / tap1 rise → sel fall / tap1 rise → ALIGN release (div8 bench, ideal
  clock): tt 8.9 / 8.6 / 8.7 ps, ss 12.4 / 11.4 / 11.4 ps, ff 6.8 / 6.8 / 6.9 ps.
- align bench at 4.0 GHz, first window after ALIGN: edges at least 0.176 / 0.156 T (tt),
  0.133 / 0.111 T (ss), 0.203 / 0.183 T (ff) from n5's edges (opening / closing); REF's rise
  0.24 to 0.32 T inside both edges; release 0.152 T (tt), 0.109 T (ss), 0.180 T (ff) before n5
  falls. **At ss the closing edge and the release stay short of T/8 from n5's fall** (0.111 and
  0.109 T): both follow tap1's rise, and n5 falls four starved stages after n1; a stronger tap1
  buffer in the line is the remaining lever.
- ref_stop: longest gap between tap1 edges with REF stopped low 1.08 ns (tt), 1.52 ns (ss),
  0.73 ns (ff); miss rose 1.6 to 2.4 ns after the stop in all six runs.
