<!-- ------------------------------------------------------------------
     failures.md: design failures with their cause and fix
     ------------------------------------------------------------------ -->

# varclk design failures

Each note gives what went wrong while varclk was built, its cause and its fix, grouped by block.
A note marked open has no fix in the design yet. A bench named in a note stands for its run
`signoff sim signoff/varclk.toml BENCH --corner C` at the corners that the note gives, unless the
note names another run, and a time (the run of 02:47) dates that run by the machine's clock. A
finding of the design review is named by its number (DR1 to DR44, listed in
`doc/design_review.rst`).

## 1. Converter (vi)

- **The first vi's slope rose from 0.47 to 1.3 mS over the control range (42 % off its mean), and
  its power was over budget at ff.** Cause: it was a plain flipped follower with a PMOS output
  mirror, and the feedback PMOS went into triode as its drain approached vdd while the mirror stayed
  saturated. Fix: the resistor's current is sunk at a node held at 0.1 V and copied at constant VDS.
  Bench `vi` then gives a slope linear within 1.9 / 2.4 / 0.9 % at tt / ss / ff and 0.32 mW at ff.
- **The input device was squeezed at low vc.** Cause: with a wide feedback PMOS the shared node
  rose too high, and a narrow one starved at the top. Fix: a PMOS level shifter between that node
  and the feedback gate.
- **vi's loop rang at about 3 GHz (±0.3 % on I_line), which a dc sweep does not show.** Fix: 5 fF
  and 1 fF of compensation. Bench `vi` fails if I_line still moves more than 0.2 % after a step.

## 2. Replica bias (rbias)

- **The first rbias gave I_ref = I_line/192.** Cause: its output PMOS was sized against an older
  diode width. Fix: sized from the replica's width (I_line/16.1 at tt).

## 3. Delay line (line)

- **The first line's starving devices (4 and 6 fins) left about 100 ps of fixed delay.** Cause:
  their saturation voltage. Fix: 32 and 48 fins at 42n (56 ps of a 138 ps period at tt).
- **Band MOS capacitors with source, drain and bulk on one node and their switched nodes left
  floating gave "singular matrix".** Fix: dummy-inverter gate loads behind transmission gates,
  pulled down when the bit is off.
- **Unmet: the line's fixed delay.** A fit T = a/I + b gives b ≈ 56 ps of T = 138 ps at the top of
  band 0 at tt, so f(I) is concave. `line_slope` (df/dI within ±7 %) and `line_unstarved` (12 % of
  T/2 at most) miss at every corner: 11.4 / 14.6 / 9.7 % and 41.0 / 43.7 / 37.6 % at tt / ss / ff
  in the trial CI run of 21:00. Over every sizing tried (starving devices of 4 to 64 fins, switches
  of 2 to 6 fins, band loads removed) the fixed share at 5 to 7 GHz stayed between about 25 and
  45 %. With the present line (REF receiver, mux replicas, fbd chain) bench `line` gives 10.5 /
  13.4 / 8.8 % and 38.7 / 41.2 / 35.4 % at tt / ss / ff (runs of 02:27, 02:56 and 03:00). Attempts:
  `doc/attempts/line_slope.md`, `doc/attempts/line_unstarved.md`.
- **Unmet: gain flatness at ss (DR19).** `gain_flatness` is 16.7 % in band 0 and 15.3 % in band 1
  at ss (limit 15 %, CI run of 21:38). Cause: the line's fixed delay (b = 77 ps of T = 176 ps at ss)
  bows f(I), and rbias adds about 4 points because its replica balances at vbn, not at vdd/2. Four
  attempts are recorded in `doc/attempts/gain_flatness.md`. Fix candidates: a deliberate convex bend
  in vi, and a replica bias that holds its replica at vdd/2. With the present line, and REF held
  low in the frequency runs (below), bench `tuning` gives 13.9 / 15.7 / 11.0 % at tt / ss / ff
  (runs of 02:27, 02:47 and 02:40), band 0 the worst at tt and ss.
- **refr − fb at the mux's null was −1.65 ps** (tt, bands 0 and 7) with the first replicas of the
  mux paths. Cause: the ring's edge left the output NAND 7 ps slower than REF's (20 to 80 % rise
  21.8 ps against 14.7 ps), because the NAND's pull-down stack node hangs on n0 through the on NMOS
  when the ring's edge passes and not when REF's does. The identical buffers then turned the slope
  difference into 1.44 ps. Fix: the output NAND's pull-down, and both its copies, as two 4-fin
  stacks in opposite order, so that either edge sees one stack node, and REF's second receiver
  inverter a copy of a ring stage (starved, loaded like n5), so that REF's edge has n5's slope.
  Result at tt: −0.36 ps (band 0), −0.06 ps (band 7).
- **Open: each REF edge kicks the ring through vbp and vbn.** The ring's edges move by up to about
  0.8 ps (band 0, tt), seen as periods of 139.5 ps then 141.1 ps around a REF edge at 140.3 ps
  (bench `tuning` at tt, band 0, vc 0.300 V). Cause: the receiver's second inverter and the refr
  replica are starved stages on the shared vbp and vbn, switching at REF's rate. The next period
  gives the kick back, but in the closed loop it repeats every REF cycle, so it adds about 1 ps of
  deterministic jitter. No fix yet.
- **gain_dev_pct depended on where REF's edges fell.** With REF toggling in the frequency runs,
  bench `tuning` at tt read 15.7 % with REF's first edge at 0.5 ns and 18.2 % with it at 1.1 ns,
  and the steps of bands 1 and 3 moved by 5 to 10 %. Cause: the REF kick above (about 0.8 ps, given
  back the next period) fell inside some 3-period measuring windows and not others. Fix: the
  frequency runs of the tuning and line benches hold REF low through its 1 kΩ source, and the duty
  bench keeps REF at 500 MHz. The kick itself stays open.
- **Open: refr − fb under mismatch has σ 1.92 ps**, against the 1 to 1.5 ps the plan expects. A
  scratch run of the line at the null (band 0, 182.9 µA, tt, 10 seeds of `common.mismatch_netlist`
  on vi, rbias and line) gave a mean of +1.46 ps and a worst of +4.23 ps, against −0.30 ps
  nominal. The split by device was not run. Proposed fix: wider first inverters in the refr and fb
  buffers (2 fins now, σ_Vt about 18 mV) and wider copies of the 4-fin NANDs, the first devices
  that set it.
- **fbd came 0.44 to 0.47 T after n5, short of T/2.** Cause: the copies of the ring stages lacked
  the loads of the taps and the NANDs. Fix: dummy tap loads on the copies of n1 to n5, giving 0.49
  to 0.55 T over the corners (bench `line`, runs of 02:27, 02:56 and 03:00).

## 4. Phase detector (pfd)

- **The reset pulse spread with the corners.** A plain gate delay gave 25 ps at ff and 45 ps at
  ss, wider than 25 to 40 ps. Fix: the reset edge is starved by a PMOS at Vsg = 0.38·vdd from a
  resistor divider, whose current is nearly the same at ss and ff (bench `pfd`).
- **The gain at 1 ps of skew was 0.73 to 0.82.** Cause: a complex reset gate with both outputs in
  series coupled back into the flops, so the timing depended on which input came first. Fix:
  buffered outputs, then a NAND and a dummy NAND with swapped inputs.
- **inwin was wrong or lopsided** (+16 / −35 ps at tt, and at ss an fb 40 ps early read as inside).
  Cause: the window arbiters' latches decided falsely as the window closed, and sampling at sel's
  fall came too late. Fix: the arbiters are sampled when a delayed copy of sel falls, their window
  opens with sel and closes with that copy, and a 4-stage chain sets W.
- **Mismatch was too large with 2 to 3 fin devices** (UP − DN width σ 2.8 ps, arbiter σ 0.79 ps,
  10 seeds at tt). Fix: wider gating, flop and arbiter devices, giving 1.2 ps and 0.35 ps.
- **The window W was wider than the lock row's 10 ps (DR24).** W was 18.25 / 26.0 / 13.5 ps at
  tt / ss / ff (bench `pfd`), and the bench judged the mean of the two sides, so TRIM could hand
  over to LOCKED on inwin before the trim converged. Fix: W 6 to 12 ps on each side, judged per
  side, and the logic leaves TRIM only after the late majority has reversed.
- **The first 6 to 12 ps window fell under 6 ps at ff.** Two plain inverters set W to 7.6 / 8.1 ps
  at tt, 10.9 / 11.4 ps at ss and 5.6 / 6.1 ps at ff (REF first / REF after fb, bench `pfd`), since
  gate delays spread with the corners. Fix: each side's delay is a starved copy of the gate
  inverter, its pull-up starved by a 13-fin PMOS on the reset bias. The starved delay shrinks at ss
  while gate delays grow, so W is 9.4 / 9.9 ps at tt, 6.9 / 7.4 ps at ss and 10.9 / 10.6 ps at ff
  (runs of 02:12 to 02:35). Starving the second inverter instead (4 to 24 fins) gave 10.5 to
  19.5 ps, and two more inverters ahead of the starved stage 11.5 ps at tt and 14 ps at ss.
- **Open: a missed window pumps DN until fbd closes it (DR11, DR21).** With REF stopped, each
  missed window leaves a DN pulse from the ring's own edge (fb) to the close by fbd, about T/2 +
  0.2 T. Bench `ref_stop` (3.2 GHz, G = 32, C_loop 0.125 pF) gives 21.7 mV a missed window and
  44.5 mV from the stop to hold at tt (run of 03:16), and 12.8 mV and 29.2 mV at ss (run of 03:24),
  against 7.5 mV a window and the 15 mV that DR11 allows. Scratch runs at 4.8 GHz, tt, 0.8 ps steps,
  gave 12.7 mV a window and 29.9 mV. Hold comes after the two misses the logic needs, so the pulse
  length must shrink. Proposed fix: the PFD clears its DN flop a fixed delay after fb's edge when
  no REF edge has come in the window.
- **The PFD compared an ideal REF with a weak fb (DR15).** See section 8.1.

## 5. Pump and filter (cp, lf)

- **DN current fell 8 to 16 % at vc = 0.10 V with a plain mirror.** Fix: a replica loop, with an
  OTA holding the replica node at vc through the DN gate. Its first loads left no headroom at ss
  (DN +10 %), and 8-fin loads fixed it.
- **Leakage on vc was 0.92 nA at ss and vc = 0.10 V.** Cause: the DN switch sat at Vgs ≈ 0 with
  60 mV across it. Fix: a T-switch whose middle node ties to the dump node, and the dump follower
  rebuilt as a unity-gain OTA (offset under 1 mV). Bench `cp` then gives 0.11 nA at ss.
- **DN/UP mismatch σ was 20 %, beyond the trim's range.** Fix: 84n PMOS mirrors with source
  resistors, and an 84n NMOS replica and DN sink with twice the fins: 6.6 % (10 seeds at tt).
- **A plain ladder from vdd left vhi 16 mV off at ss and ff.** Fix: the ladder hangs below a
  16-fin 84n PMOS diode, and the worst preset error is 4.1 mV.
- **The pump bench ran at twice the real bias (DR17).** It set I_ref to 25 / 20 / 31.25 µA at
  tt / ss / ff, while rbias delivers 9 to 13 µA at tt. Fix: the bench takes I_ref from vi and rbias.
- **Trim steps disturbed the pump's mirror (DR23).** Legs switched at their gates pulled the
  mirror gate 10 to 15 % when a large leg turned on. Fix: legs switched at their drains.
- **Open: the trim is not monotonic under mismatch.** Over 10 mismatch seeds at tt (an estimate
  from `common.mismatch_netlist` with every transistor of cp, lf, vi and rbias, outside the
  benches) every seed misses the 0.5 to 1 % step, and 5 of 10 step the wrong way, all at the major
  carry (t from −1 to 0). With mismatch on the steering switches alone the steps stay 0.737 to
  0.801 %, so the legs set it. Cause: the binary legs run in weak inversion (about 30 nA a fin of
  84n), one fin's current has σ of about 40 %, and the carry swaps 124 fins for 128, so a step has
  σ of about 1.6 LSB. The earlier gate-switched pump had the same legs, and its bench judged only
  the end codes. Fix to make: a thermometer-coded trim (63 units of 4 fins, each step one unit) at
  a longer length, with σ of a step about 0.07 to 0.1 LSB, and the replica OTA's compensation
  redone for the larger gate load.
- **The loop gain per code was a third short (DR16).** The loop bench measured g(32) = 0.136 /
  0.085 / 0.237 at tt / ss / ff (CI run of 21:38; 0.137 and 0.087 in the trial CI run of 21:00), so
  g = 0.27 needed G from 36 to about 104 over corners and 400 to 600 MHz, and the bench clamped G
  at 63 and went on. Cause: the converter's Gm (0.32 mS at tt, against the plan's 0.5) and I_line
  (0.15 to 0.22 mA) came out below the plan, and the pump's Icp/I_ref was sized for the plan's
  I_ref. Fix: about ×2.4 loop gain per code (C_loop 0.125 pF and a pump unit about 1.2× larger),
  and a G outside 1 to 63 is `cal_err`, never clamped.
- **Open: the pump and filter miss their budgets at the crossings of the specification's ranges.**
  At ss −20 °C, with R and C +20 % and with R and C −20 %, and at ff 110 °C with R and C −20 %,
  vhi lies beyond ±10 mV of 0.325 V, and at ff 110 °C the leakage on vc passes 0.2 nA at 0.735 V
  and at 0.665 V. No binding row follows, because the band search's span still covers 3.2 to
  4.8 GHz with overlap to spare. The case comes from runs that the project does not keep, so no
  figure of it is given here. Cause: not traced yet. Fix to make: the repair, with the cp bench's
  rows at the crossings (`cp-crossing` on the pending list).

## 6. Select counter (div8)

- **TSPC miscounted at ss and 1.5 GHz (divided by 6).** Cause: with conditional precharge, the
  second stage's node shared charge with the NMOS stack while the clock was low, fell to 0.48 V,
  and two flops stepped in one cycle. Fix: a weak keeper (1-fin PMOS at 42n) on that node (bench
  `div8`).
- **ALIGN released too late, 36.5 ps after tap1's rise and only 0.07 T before n5 fell (tt).**
  Cause: a flop's clock-to-output plus a 3-high stack driving 2 fF. Fix: align is also sampled at
  tap1's fall, so tap1's rise releases sel through sel's own gate (8.7 ps).
- **Window edges came 0.122 T from n5 at tt.** Cause: div8's 2 fF clock load slowed the line's
  tap1 buffer, and sel's gate had three devices in series. Fix: the flops on an internal clock
  buffer (tap1's load 0.83 fF), the ALIGN hold in a NOR, and wider PMOS on the opening path (bench
  `align`).
- **The window's margin was short at the slow corner (DR25).** The closing edge and the ALIGN
  release came 0.111 T and 0.109 T before n5's fall at ss and 4 GHz (bench `align`), against T/8,
  and less at 4.8 GHz. Cause: both follow tap1's rise while n5 falls four starved stages after n1,
  and sel carries about 70 fins. Fix: a stronger tap1 buffer in the line and a local sel buffer in
  the PFD.
- **A missed window pumped DN until an RC time-out (DR21).** With REF stopped low the mux output
  stops while sel is high, and only a 250 kΩ·5 fF time-out ended the window: 0.97 / 1.42 / 0.63 ns
  at tt / ss / ff (bench `div8`, clock stopped), about 100 mV of DN. Fix: `fbd`, n5 delayed, closes
  the window.
- **fbd at 3T/8 raced the normal close (DR29).** The tap closes the window 0.344 / 0.389 / 0.317 T
  after n5 rises at tt / ss / ff, so fbd at 0.375 T closed first at ss. Fix: fbd about T/2 after
  n5, from band-switched starved stages. In a missed window n5 stays high, so fbd still closes it.
- **rst_n did not hold sel low with no clock (DR22).** With the align latch set, sel stayed high
  and the ring stopped at power-up without REF. Fix: rst_n gates the latch.
- **A REF stopped high opened an early edge (DR11, DR30).** REF high at sel's rise made an edge at
  once (n0 18 ps after the opening at tt), so each window gave about 55 ps of UP, the ring ran about
  T/4 early, n5 rose within 12 ps of the close and a runt on n0 could be counted. Fix: `selr`, sel
  gated by a flop that saw REF low at sel's rise, gates the REF-side NANDs of the mux, its replica
  and the PFD, so a REF stopped high is a missed window.
- **Bench `div8` gave a mode error at ss** (run of 02:55). In an ALIGN window in which REF fell,
  selr rose 46.5 ps after REF's fall against a 40 ps limit. Cause: the limit was meant for sel's own
  rise, while after REF's fall inside a window selr only has to be high before REF's next rise.
  Fix: the bench allows half a REF period there (100 ps), and the ss run of 03:15 gives no error.

## 7. Output buffer (obuf)

- **Duty was 5.41 % off with obuf on tap3** (tt, 30 seeds, bench `duty`), because tap3's own duty
  is 47.9 %. Fix: obuf on tap4 (50.3 %) with an odd chain, giving 3.5 %. The top had been wired to
  tap3 and moved to tap4 with this fix.

## 8. Loop

### 8.1 Deterministic jitter from the injection path (DR15)

- **DJ 26.5 ps at ss and 11.9 ps at tt against 6 ps at ss** (bench `loop`, CI run of 21:38; 20.9 ps
  at ss in the trial CI run of 21:00 with obuf on tap3, 6.6 ps at ss on the netlists of 19:45).
  Cause, as last measured (one simulation of the mux and fb paths at ss): the mux takes REF as on
  time at n5 + 11.2 ps, while the PFD nulls at n5 + 36.8 ps. The loop drives to zero what the PFD
  sees, and the PFD's view differed from the mux's: `fb` was a 2-fin copy of the ring-side NAND and
  a 2-fin inverter into about 40 fins of PFD gates, while the PFD took REF from an ideal source, and
  the REF and ring edges pass the starved output NAND through different inputs with different edge
  rates. In the trial run the ring's free-running period at the lock vc was 252.9 ps and the
  injected one 229.5 ps, so each REF edge took up about 23 ps that the PFD did not see. Fix: `refr`
  and `fb` each through a replica of the whole mux path it stands for, with equal loads and
  identical buffers, and a REF receiver in the line. The line bench prints refr − fb against the
  mux's own null.
- **The ring ran ahead of REF after ALIGN** by 15 ps (bench `align`, tt, band 4, 4.0 GHz), because
  the mux passed REF faster than the ring's own edge. Same cause and fix as above.

### 8.2 Loop bench and stand-ins

The loop bench was first closed on the behavioural stand-ins (`spice/behavioural/`), and the
transistor blocks were swapped in one at a time (`VARCLK_STANDINS=... signoff sim ... loop --corner
tt`).

- **The ring's operating point did not converge.** With sel low a ring has only its metastable
  point, and both gmin and source stepping failed on it. Cause: the stand-in div8's sel came from
  an XSPICE bridge, so sel was 0 before the first digital event. Fix: the stand-in div8 ORs align
  into sel in analog, so with align high the line is an open delay line at the operating point.
- **The stand-in ring locked its period to the 1 ps time grid** (periods of exactly 249.000 and
  250.000 ps while vc moved). Cause: stage edges of 2 to 3 ps and logic thresholds 30 mV wide were
  crossed within one or two steps. Fix: stage edges of about 25 ps (starved) and 6 ps (sharp gates)
  and thresholds 80 mV wide, after which the period moves 0.27 ps/mV.
- **The stand-ins took 6 minutes for 40 ns.** Cause: nested `.func` calls inlined into large
  B-source expressions, each stage written twice, and 10 Newton iterations a step. Fix: one small
  B-source a node with each input's level on a node of its own, which takes 20 s.
- **With the transistor obuf the operating point went to NaN on every node.** Cause: the stand-in
  line divided by a B-source node (the band factor), which is 0 V at the first Newton iteration.
  Fix: the band factor is computed inline (exp(-0.1372*band)).
- **The transistor div8 with the stand-in line diverged (NaN from tap1).** The transistor div8
  needs source stepping (gmin stepping fails on its dynamic nodes), and the stand-in stages had no
  conductance beyond the rails. Fix: a linear term in every stand-in stage, and the loop bench
  starts from a supply ramp (`uic`) with vc held through 100 Ω until CLOSE instead of solving an
  operating point.
- **The transistor div8 with the XSPICE stand-in PFD stopped on "timestep too small" at exactly
  3 ns** (REF's second rising edge). The cause was not found; the same deck with the transistor PFD
  runs. Fix: the PFD is swapped before div8.
- **The transistor vi with the stand-in rbias and line left bands 4 to 7 too slow to measure.**
  Cause: the stand-in line is scaled to the plan's I_line (0.35 to 0.45 mA), while the first vi gave
  193 to 371 µA, so the line ran at half speed. Fix in the bench: a point with fewer than 3 edges
  is "below 1 GHz or stopped" and its band no candidate. vi, rbias and line were then swapped
  together.
- **A run split in two (3 ps steps, then 1 ps from every node's voltage) re-locked at the change
  of step.** The error went from −1.20 ps to +1.67 ps and relaxed to −1.26 ps inside the judged
  cycles (dj_pp_ps 3.84). Cause: the ring's simulated period depends on the step (1 mV of vc,
  0.15 % of frequency, between 3 ps and 1 ps). Fix: one run with one maximum step, 1.25 ps, from
  power-up to the end.

### 8.3 Co-simulated loop bench

The loop bench runs the transistor top with the logic in d_cosim (`signoff sim signoff/varclk.toml
loop --corner tt`).

- **The kit's cell netlist could not be included as it is** ("incorrect model type" on its M
  devices, since the OSDI BSIM-CMG needs N instances). Fix: the bench copies the cells it uses
  into the run folder with M renamed N and W dropped.
- **The kit's extracted cells made the loop crawl.** 29 BUFx2 alone cost 36 s of CPU a simulated ns
  (tt, no loop), and with the loop the time step fell to about 10 fs after por_n rose. Fix: the
  cells come from the kit's schematic netlist of the same library (4 devices a BUFx2), at 1.56 s a
  ns for the same 29 buffers.
- **vlnggen wrote its library to a hidden file `.so`.** Cause: it names the library after the first
  argument ending in `.v`, and there were only .sv files. Fix: the wrapper is copied into the run
  folder as `loop_cosim.v`.
- **The logic was never reset.** Cause: d_cosim emits an output only when it changes from its last
  value (all 0 at start), and the asynchronous reset needs an edge of por_n, so a por_n that started
  low did nothing. Fix: por_n starts high, falls at 10 ps and rises at 0.25 ns.
- **The first two register writes (BAND, GAIN) were lost.** Cause: the logic leaves reset two
  clk_div4 edges after por_n rises. Fix: the host's first write is at the third rising edge.
- **XSPICE bridges and d_cosim default to 1 ns delays.** Fix: set explicitly (adc 1 ps with 0.35 and
  0.65 vdd thresholds, dac 15 ps edges, d_cosim 20 ps).
- **The runs at tt, ss and ff were stopped at the bench's 60-minute limit** (`signoff sim
  signoff/varclk.toml loop --corner tt` at 01:27, ss and ff from a scratch copy of the
  configuration). tt had spent 165 s on its operating point and logic and about 3000 s in the
  transient, which writes nothing until it ends, so nothing was left to judge. Cause: the transient
  runs up to its 300 ns cap (about 3750 s of CPU) when the lock flag has not risen by then. Fix: the
  bench's limit is 90 minutes. The tt deck, rerun from its run folder with plain `ngspice -b`
  (02:30), locked at 187.6 ns in 3310 s of CPU.
- **The free-running runs stopped at ff on "Transient op failed, timestep too small ... node
  xvi0.y".** Cause: vi's operating point fails at ff together with the lines. Fix: those runs start
  from a supply ramp (`uic`), sel falls at 1.0 ns and the frequency is taken from 1.8 ns (over 2.0
  to 3.2 ns and 3.2 to 4.5 ns it agrees within 0.01 %). The pump run keeps its operating point,
  because a ramp leaves the DN replica loop unsettled for tens of ns (DN slope 145.8 V/µs 3 ns
  after the ramp against 110.1 V/µs from the operating point, tt), and falls back to a ramp with
  40 ns of settling only when the operating point fails.
- **The loop did not lock at ff in the clean-clone sign-off run of 03:47.** The lock flag never
  rose by the 343 ns cap: the trim walked from 1 to 7, one step every 40 ns, and its late majority
  never reversed. Cause: the trim was preset to an assumed null (0) plus one, while at ff the pump's
  UP outweighs its DN (204.6 against 183.4 V/µs at G = 32), so the null lies many steps away. Fix:
  the bench measures the null before the loop runs. The PFD alone (the pfd bench's deck) gives the
  skew where `late` turns, and up and dn at zero and 1 ps skew are replayed into three pumps at
  trims −8, 0 and +8 with vc held. The null is the trim where the charge a window balances at that
  skew, and TRIM starts at the code above it. In the run of 09:16 (`signoff sim signoff/varclk.toml
  loop --corner ff`) the null read +9.36 (7.92 aC a step, 10.34 aC/ps of skew, late turning at
  −0.125 ps).
- **The loop did not lock at ss in the clean-clone CI runs of 11:16 and 14:20** (commits 715cd71
  and 159bd8b; tt and ff locked). The null runs put the trim's null at −6.13 at ss (14.74 aC a
  step, 15.99 aC/ps), TRIM started at −6 and walked up one step every 24 ns to 0 with no reversal
  by the 242 ns end, while in the run of 03:47 TRIM at ss reversed between 3 and 4. The estimate
  was about 10 steps off at ss, against about 1 at ff and 2 at tt. Cause: the bench's own vc force,
  `Bforce`, scaled its 0.1 S by hold's level over vdd, and the kit buffer that drives hold sits at
  28 µV when low at ss (operating point of a BUFx2 driving the pump's hold input, 110 °C). With vc
  14.8 mV below the force's target that put 63 nA into vc, 126 aC a REF period, which the trim had
  to cancel: 8.6 steps at 14.7 aC a step. The held vc was not the cause: pumps held 5 mV below and
  above the estimate moved the null by 0.1 step (−6.04 and −6.21, scratch probe at ss, 17:05).
  Fix: the force is exactly zero while hold is below vdd/2 (`force_gain`, with a test).
- **With the force fixed, the loop's trim still walked one step past the estimated null.** In
  `signoff sim signoff/varclk.toml loop --corner ss` (17:14) TRIM started at −6 (null −6.13), read
  early, and stepped to −5 and −4 before its late majority reversed; at tt (`make demo`, 17:14) it
  started at 0 (null −0.42) and stepped to 1 and 2. A closed loop of the top without the logic
  (scratch probe at tt, trim 1, 23:30) turned `late` between a skew of −0.10 and +0.31 ps, as the
  arbiter bench does, so the arbiter was not the cause. A loop run at tt with vc started 10 mV
  below its lock value and `late` saved (23:34) settled at −0.56 ps of skew at trim −1 with `late`
  low from 112.6 ns, yet TRIM stepped again to −2 at 131.55 ns. Cause: a logic fault. A trim step
  reaches the pump one tick after its decision (the trim output register), and `late` reaches the
  sequencer two ticks after the PFD sets it (the synchroniser), so the two ticks that TRIM skipped
  after a step were used up before the new code had acted. Every decision saw the code before
  the last step, and the trim ended one LSB past the code where `late` reversed. The null runs
  were right. Fix: TRIM skips four ticks, so the next sample is taken two ticks (about 2.5 loop
  time constants) after the step took effect, and the logic testbench's scenario "trim preset off
  the null with inwin high" now requires the trim to end within one LSB of the bring-up's code
  (the former logic fails it with 8 LSB moved against 6 ± 1).
- **The first trim decision after CLOSE read the vc offset, not the trim.** With SETTLE at one
  tick and vc started 10 mV above its lock value, the first decision always read early and stepped
  the trim up, away from the preset's side of the null. Fix: vc starts 10 mV below its lock value,
  so the first decision reads late and steps the trim down, and the late majority reverses at the
  next decision once the code lies below the loop's null. With the code above the estimated null
  as preset, ff walked 10, 9 and 8 from a null read as 9.35 (`signoff sim signoff/varclk.toml loop
  --corner ff`, 01:50: flag at 179.55 ns, 3230 s), because the estimate lies 0.6 step low (ss) to
  0.9 step high (ff) of the loop's own null. Fix: TRIM starts at the code nearest the estimated
  null, which leaves half a step for a high estimate. In the tt run of 01:29 (code above the
  null, here the same code 0) TRIM stepped from 0 to −1 and reversed, the flag rose at 139.55 ns
  and refr − fb settled at +0.52 ps.
- **The loop bench cost 65 to 100 minutes a corner against 40** (sign-off run of 03:47: 4135 /
  4764 / 6102 s at tt / ss / ff). Cause: the logic reached CLOSE at 107.5 ns, with five ticks of
  ALIGN, two-sample trim decisions with three ticks skipped after each step, and LOCK_N 2; the
  deck costs 13 s of CPU a simulated ns at a 1.25 ps step (load 48 of 53 s for 4 ns, 3.3 Newton
  iterations a point, 975 devices). A 2.5 ps step would cost 39 % less but leave 100 steps a cycle
  in the judged cycles, and ngspice keeps one maximum step through a run. Fix: ALIGN holds align
  for two ticks (the div8 contract asks for one REF fall), TRIM skips two ticks after a step, the
  bench writes TRIM_N 1 and LOCK_N 1, starts the trim at its measured null, caps the run at 200 ns,
  and saves only the vectors it judges.
- **The loop bench cost 45 to 51 minutes a corner against 40** (clean-clone CI run of 18:44,
  commit bdc9d8f: 3042 / 2720 / 2812 s at tt / ss / ff, of which 429 / 418 / 443 s before the
  transient). The logic's own sequence sets the length: its reset synchroniser, four register
  writes at one a REF/4 tick, ALIGN and the hand-over put CLOSE at 83.6 ns, and with one step read
  on the wrong side (above) the flag rose at 155.6 ns; the 20 judged cycles add 41 ns, at 12 to 14
  s of CPU a simulated ns. Fix: ALIGN holds align for one tick (three REF falls reach div8 while
  it is high), so CLOSE comes at 75.6 ns; TRIM reverses at its second decision (above); and the
  preparation runs go side by side (the PFD's null runs, split in two, beside the band survey,
  then one deck a pump). In the clean-clone CI run of 01:56 on 2026-12-23 (commit 9550247) the
  flag rose at 139.6 ns at every corner and the bench took 2269 / 2135 / 2497 s at tt / ss / ff
  (transient 2047 / 1913 / 2268 s, preparation 222 to 229 s). Open: counted in core-minutes the
  bench is still over 40, at 46 / 44 / 50 (about 710 s of preparation runs a corner). A 2.5 ps
  step would cost 39 % less but leave 100 steps a cycle in the judged cycles, and ngspice keeps
  one maximum step through a run.

- **The loop bench's entry was easier than the plan (DR40), and its trim ended a step past its null
  (DR44).** Fix: the trim is preset two codes above its measured null (the codes above read late),
  SETTLE covers five loop time constants, TRIM_N and LOCK_N are 3, and TRIM keeps the code nearer
  one half at its reversal. In the runs of 07:02 (tt, ss, commit 1e0752f) and 07:10 (ff, commit
  e701a81) the loop locked at every corner with refr − fb 0.438 / 0.241 / 0.067 trim steps from the
  skew at which late flips, and the clean-clone CI run of 08:30 (commit 04bfee1) gave the same
  figures. The null from the charge runs lies off the loop's own null (the loop's
  is about −0.48 / −5.79 / +8.06 by its own steps against −0.41 / −6.13 / +9.35), so TRIM took two /
  one / three steps instead of two. The run is noiseless, so each decision reads 0 or 3 late in 3
  and the nearer-half rule ties and keeps the reversal's code; at tt code 0 would have sat 0.375 ps
  from the flip against −1's 0.405 ps. Open: the residual is bounded by where the loop's null falls,
  not by the logic, in a noiseless run.
- **The loop bench costs 57 / 45 / 74 minutes at tt / ss / ff against 40** (clean-clone CI run of
  08:30, commit 04bfee1: 3449 / 2692 / 4449 s, the transient 3224 / 2466 / 4222 s; CI took 4768 s
  on 8 cores). Cause: the entry's SETTLE of
  four ticks and three-sample decisions with four ticks skipped after each step put the flag at
  211.6 to 323.6 ns, against 139.6 ns with the earlier entry. ff walks three steps because its
  charge runs read the null 1.3 steps high. Open: the cap allows a fourth decision (363.6 ns), and
  the bench's `minutes` is 100.

- **The transistor run waited 40 ns for the pump's replica loop, but vc sets the wait.** The run
  now starts the replica loop, vi and rbias from their operating point at the lock vc with the
  run's G and trim (`pump_ic`: an operating point of vi + rbias + cp + lf, put into the top as
  initial conditions). In a probe of the first 50 ns at tt (01:28 on 2026-12-25) q − vc was
  −4.6 mV at CLOSE and within 0.05 mV of its final value four cycles later. vc itself settles from
  the free-running runs' lock vc to where the injected line locks, 4.0 / 4.4 / 3.4 mV lower at tt /
  ss / ff, with the loop's time constant, and the judged cycles need it flat: in the same probe vc
  was still 0.11 mV from its final value 12 cycles after CLOSE, about 0.3 ps of DJ. The step
  therefore comes five time constants after CLOSE and the 20 judged cycles (`step_edge`, edge 40
  at g = 0.27 as before), and the run's length is unchanged. The table below compares the
  transistor run alone, old and new, with the same codes (band, G and the walked trim of the CI
  run of 16:19 on 2026-12-24: 3 / 26 / −1, 1 / 40 / −7, 5 / 16 / 7), from scratch runs started at
  01:40 (old) and 02:23 (new, tt and ss) and from `signoff sim signoff/varclk.toml loop --corner
  ff` of 02:23 (new, ff). Count (8 CLKOUT edges in every judged cycle) and sign were right in
  every run. Wall times follow the machine's load from other benches, not the deck.

  | Corner | refr − fb, first / last judged (ps) | DJ (ps) | Power (mW) | τ (ns) | vc over the judged cycles (µV) | Wall (s) |
  |---|---|---|---|---|---|---|
  | tt old | +0.46 / +0.53 | 2.217 | 0.7978 | 6.040 | +26 | 1883 |
  | tt new | +0.61 / +0.53 | 2.167 | 0.7978 | 6.040 | −27 | 1433 |
  | ss old | +1.21 / +1.57 | 1.823 | 0.6766 | 5.302 | +102 | 1725 |
  | ss new | +1.92 / +1.56 | 1.664 | 0.6766 | 5.305 | −108 | 1268 |
  | ff old | +0.71 / +0.69 | 1.309 | 0.9994 | 5.443 | −10 | 1916 |
  | ff new | +0.72 / +0.69 | 1.307 | 0.9994 | 5.444 | −15 | 1514 |

- **The settling run spent its first tries on steps that stall.** Fix: it starts at the step each
  process corner passed at in the CI runs of 10:36 and 16:19 on 2026-12-24 (tt 3 ps, ss 3.5 ps,
  ff 2 ps) and keeps the list after it. In the ff run of 02:23 above it passed at 2 ps with no
  stall (1662 s beside other benches, against 1236 s with three stalls in the CI run of 16:19), and
  the bench printed `locked = 1`, DJ 1.307 ps, power 0.9994 mW, trim residual 0.082 and
  `step_error_pct` 5.12 in 3652 s on a preparation pool of one.
- **A 1.5 ps step moved the transistor run's step response at ff.** The bench with the transistor
  run at 1.5 ps instead of 1.25 (development run of 13:47, `signoff sim signoff/varclk.toml loop
  --corner ff`, commit 79d2604) read tau 4.892 ns against 5.555 ns in the clean-clone CI run of
  10:18 on 2026-12-25, with a fit residual of 14.0 against 6.4 uV, and `step_error_pct` 16.98
  against 2.91 %. At tt the same change moved tau by 2 % (5.916 against 6.040 ns on the CI run's
  deck). Fix: 1.5 ps at tt alone, 1.25 ps at every other corner. At ff the transistor run at
  1.25 ps from the top's lock vc (development run of 14:40) read tau 5.554 ns and DJ 2.631 ps again.
- **A cheaper band survey made the settling run at tt stall.** With one line a deck the survey and
  the three vc points took 114 and 21 core-seconds at ff against 281 and 27 (development run of
  13:47), and moved the lock vc by 0.1 mV. In the run at tt of 13:51 every deck after them changed
  with it, and the settling run stalled at 3 ps at 78.63 ns after 414 s, where the deck of the
  clean-clone CI run of 10:18 had passed at 3 ps. Fix: the survey and the vc points keep their
  decks of eight and three lines.
- **The settling run at ff still stalls above 2 ps** (open). The ff deck of the clean-clone CI run
  of 10:18 on 2026-12-25, run again at a 3 ps step (development runs of 13:11 to 13:27), stopped on
  "timestep too small" at 72.467 ns, 33 ps before a rise of REF, after a singular-matrix warning on
  the PFD's node n1u. The step at the stop was an eighth of ngspice's minimum step, so Newton had
  failed at the minimum step itself. With `rshunt=1e12` the same deck stopped at the same phase
  two REF periods later (76.467 ns), after singular-matrix warnings on the internal drain node of
  the PFD's transistor NM244 (a slave keeper of a kick flop), an OSDI node that rshunt does not
  reach. With `gmin=1e-10` it stopped at 72.467 ns again. The tt deck at 4 ps with rshunt stopped
  at 74.62 ns, where sel falls at a window's close. The settling run keeps its steps (tt 3 ps,
  ss 3.5 ps, ff 2 ps).

- **The pump's skew sweep stopped at its very end.** The PFD deck of the new sweep (two warm-up
  windows, then fb at −10 to +10 ps in 5 ps steps) stopped on "timestep too small" exactly at its
  end time, 1.5 ns after the last REF edge, at every corner (`signoff sim signoff/varclk.toml loop
  --corner ff,ss,tt` of 22:03 on 2026-12-25, and the model bench's `fit_pfd_sweep` of the same
  time). Ends at 14.6 and 14.75 ns stopped the same way at ss and ff, while the pfd bench's pulse
  run ends T/2 + 200 ps after its last edge and passes. Fix: the sweep takes that tail; the tt, ss
  and ff decks then passed (scratch reruns of 22:28).
- **The settling run's oscillator ran at the free-running deck's frequency, 0.4 to 0.5 % below the
  whole top's.** With the fitted delays alone it locked 6.3 to 7.3 mV above the transistor run
  (01:26). Fix, in the loop bench of commit 084bc7f, which is not on main (below): the
  oscillator's frequency is moved by the free-running top's own offset at the lock vc (+19.08 /
  +21.27 / +16.53 MHz at tt / ss / ff), and the settling run starts 10 mV below the top's lock vc.
  In the development run of 22:34 the offset fell to +2.69 / +3.11 / +2.32 mV (limit 2;
  `doc/attempts/loop_settle_vc.md`, open).
- **The model's step missed the transistors' at ss, at both bands** (DR51, DR53). The loop bench
  on its own fit with the pulse gain swept over ±10 ps (commit 084bc7f) met `model_agreement` at tt
  and ff (4.40 and 0.10 % at the logic's bands in the development run of 22:34, 3.21 % at tt at
  band 3 in the clean-clone CI run of 00:18 on 2026-12-26), and missed it at ss: 18.75 % at band 2
  with the pulse gain of the transistors' code, 21.8 % with that of the model's own code, and
  24.85 % at band 1 (transistor τ 4.919 ns, the model's 6.142 ns, CI run of 00:18, which stopped
  on it). The transistors' loop at ss runs 16 to 20 % faster than the blocks predict, and not
  because of the time step (`doc/attempts/loop_steps.md`); the cause is not found
  (`doc/attempts/loop_gain_match.md`). Fix: none yet. The loop bench on main keeps the committed
  parameter set with its near-lock entries and the slope between 0 and 1 ps, where the row is met,
  and takes from that work the half-step trim's cap, 1.25 ps at every corner, 2.5 ps first for
  the settling run at tt and the transistor run's `cycles.json`.
- **The own fit and the serial runs lengthened the loop bench** (commit 084bc7f). The model's fit
  in the preparation put the operating point and logic at 647 to 674 s against about 230 s, and
  the transistor run waited for the settling run's end codes (DR57): the bench took 3585 / 2637 /
  3746 s wall and 4517 / 3638 / 4811 core-seconds at tt / ss / ff (22:34, beside the model bench).
- **Open: at ss the loop fails to lock when it is entered through entry 1 from the vmid preset**
  (DR52). The failing case runs at ss with REF at 500 MHz from a 100 Ω source with 20 ps edges,
  CLKOUT into the 150 fF pad, and the whole top on transistors from a supply ramp with the logic
  co-simulated. After reset, BAND, GAIN and TRIM are written with the codes that the logic's own
  bring-up picks at ss and 500 MHz, then CTRL with run and entry 1, so vc is released at ALIGN
  from the vmid preset that reset holds. At vmid the ring runs slower than 8 × REF in that band,
  so REF's edge comes before the injection window opens. After CLOSE the PFD pumps DN each cycle,
  vc falls until no window holds both edges, and the ring stays near 7 × REF without locking. At
  tt and ff the same entry locks, and at ss the loop locks from a vc near its lock point. Cause:
  the window opens only about 30 ps before REF's edge at ss (DR52), and a missed window pumps DN
  (`ref_stop_vc_miss`). The loop bench starts vc 10 mV below its lock value, inside the capture
  range on the slow side, so it never met this case. The case comes from runs that the project does not keep, so no figure of it is given here.
  Fix to make: the earlier window (`window` on the pending list), with the missed window's DN
  cleared (`ref_stop_vc_miss`).

## 9. Logic

The logic's testbench ran with typical parameters only until the model's parameters were loaded at
run time. Each note below comes from the logic bench (`signoff sim signoff/varclk.toml logic`),
which now runs every scenario with the tt, ss and ff parameters, unless it names another run.

- **The FLL limit-cycled at ff and 400 MHz (DR35).** Its rounds assumed the typical gain (3/4 of
  the error at M = 128 as if a kick moved the count by one), while a G = 1 kick of one REF period
  moved the count by 2.9 at M = 128 and 22.7 at M = 1024 at ff. With an exit window of ±1 and ±8 a
  round could jump across it. The full kick was also larger than half the window at tt (13.4 at
  400 MHz, M = 1024). Fix: fine rounds use short kicks, about 0.4 ns from a one-shot in the PFD
  (`kick_fine`, 0.403 / 0.571 / 0.265 ns at tt / ss / ff in `pfd_logic` 07:35), sized in units of
  one G = 1 short kick from the counts per unit that the FLL measured in its own last round, aimed
  at half the error, halved after an overshoot. GAINCAL and the coarse kick keep the full kick,
  because a one-period kick at G moves the count by exactly g(G) x M. In the logic bench of 07:49 the
  largest G = 1 short kick moved the count by 2.17 / 2.05 / 2.43 at M = 1024 at tt / ss / ff and by
  0.27 and 0.31 at M = 128 at tt and ff (the ss relocks used no G = 1 kick).
- **Short kicks lost to the pump's leakage at ss.** With 0.107 nA of leakage the count drifted by
  about two a 1024-cycle window, more than one short kick moved it, so a round of one unit never
  moved the count the right way and the first FLL at 500 MHz ran into `lock_err`. Fix: a round that
  did not move the count the right way doubles the units of the round before. A round is at most
  four kicks of G = 1 to 16, because each kick takes two ticks.
- **ALIGN came 0.98 % off at ss and 450 MHz**, against the testbench's 1/128 + 2/1024 (0.977 %). The
  leakage drifts the ring by about 0.13 % over the 2.3 µs count, so a count at the window's edge
  (±8 at M = 1024) left the ring outside it by ALIGN. Fix: the search FLL exits at M/256 (±4). The
  fine kick stays under half that window (2.4 against 4.5).
- **An override applied a stale code (DR36).** Setting the band override after a full bring-up put
  BAND's reset value 7 on the closed loop. Fix: setting an override bit loads that register from
  the code in use.
- **A 40 ns REF gap miscalibrated the gain (DR37).** The gap stretched GAINCAL's window without
  raising `ref_lost`. Fix: the div_clk side records the longest REF/16 beat interval of each
  window, and a window whose longest interval is more than twice its mean is discarded.
- **A tied majority never ended TRIM (DR39).** Fix: TRIM_N must be odd (an even write is refused)
  and resets to 15.
- **TRIM decided on the settling loop and ended past its null (DR44).** Fix: SETTLE must cover five
  loop time constants (the loop bench writes it from its own g), and at the reversal TRIM keeps the
  code of the two whose late fraction was nearer one half, with a tie kept on the code the reversal
  was read on.
- **TRIM could not resolve half a step in a noiseless run (DR56).** Every majority of three read 0
  or 3 late, so the late-fraction rule of DR44 always tied and kept the code on which the reversal
  was read, and the residual lay anywhere from 0 to 1 step. Fix: at the reversal the sequencer holds
  the lower of the two codes and the trim pins dither between it and the one above, now clocked by
  REF's fall (the REF/4 divider's own state gives the REF-rate phase). One more majority after
  TRIM_SKIP keeps the lower code if it reads late and the upper one otherwise. In the logic bench of
  22:25 on 2026-12-25 eight cases with the null a quarter and three quarters of a step above and
  below code 0, entered from three codes above and below, end on the nearer code at tt, ss and ff.
- **One code a REF period read the skew off the dither's mean.** The logic samples late once a
  tick, always from the tick's last REF edge, so with the codes alternating every REF period that
  edge always followed the lower code. The loop corrects a fraction g of its skew each cycle, so the
  sampled skew sat g / (2 (2 - g)) of a step below the mean. Scratch sweeps of the plant model at
  22:14 on 2026-12-25, not a bench, entered at ALIGN at 500 MHz with the null moved from 0.30 to
  0.70 of a step in 0.02 steps by the DN offset, from three codes above and below. They put the
  decision's turn at 0.41, 0.43 to 0.47 and 0.32 to 0.33 of a step at tt, ss and ff, so g was
  about 0.3, 0.2 and 0.5, and the residual reached 0.58, 0.56 and 0.68 step. Fix: the upper code
  for the two REF periods of a tick while `clk_div4` is low, so that the sampled edge follows one
  edge at each code since the last change, which leaves g² / (2 (1 + (1 - g)²)) of a step. The
  same sweeps (22:17) turned at 0.51, 0.47 to 0.49 and 0.59, with the residual at most 0.50, 0.52
  and 0.58 step. Open at ff. No
  fixed pattern of two codes puts the sampled skew on the mean for every g, because the code just
  before the sampled edge weighs more as g grows, so a null within 0.09 step of the midpoint at ff
  ends up to 0.58 step from its code in a noiseless run.
- **Relock took more than 2 µs with the reset values (DR38).** Fix: a relock settles for an eighth
  of SETTLE, LOCK_N resets to 16, and the relock FLL counts over M = 64 until it is within two
  counts, then over M = 128. Open: after REF low 2 µs with 63 mV of drift (40 mV of leakage and 25
  mV of DN in the two missed windows, DR33) the relock takes 2.48 µs at tt and 2.62 µs at ff at
  400 MHz, 0.87 to 1.87 µs at every other corner and reference. The half-error rounds take four to
  six counts from 12 counts off at M = 128. The DR33 fix removes the missed windows' DN. Since the
  half-step trim (DR56) the bring-ups end on trim 0 where they ended on -1, and in the logic bench
  of 22:25 on 2026-12-25 the relocks at 400 MHz took 2.30, 2.62 and 2.58 µs at tt, ss and ff,
  while those at ss 450 and 500 MHz took 1.71 and 1.70 µs. The same testbench built from commit
  2adeeb4 (run of 22:08) gave 1.64 µs at tt, so tt's relock FLL is now one count longer.

## 10. Benches and simulator

- **A `uic` start threw vbp 0.6 V high** (benches `tuning`, `line` and `duty` at ss). With `uic`
  the devices' charges start from zero, so vbp read 1.01 V at the first time point against its
  .ic of 0.417 V and settled with a time constant of about 0.3 ns (rbias's PMOS diode against about
  700 fins of starving gates). The first periods ran long, and the tuning bench reran every point
  at ss. Fix: no `uic`. The .ic values (vi's and rbias's own dc solution, the line's static state
  with sel high, vdd on every pull-up starving drain) hold ngspice's operating point, which then
  converges and starts the transient clean (vbp 0.4167 V at t = 0).
- **ngspice's operating point of vi with the line, or with vi + line + pfd, failed now and then**
  (singular internal nodes of the BSIM-CMG devices, and source stepping fails in vi). Fix: vi and
  rbias are solved alone, and each transient starts from their node voltages with `.ic` and `uic`,
  or with every supply ramped from 0.
- **A transient whose stop time is not a whole picosecond can abort with "timestep too small" at
  its end** (ngspice 45). Fix: the benches round tstop up to 10 ps. The align bench met it again at
  4.8 GHz (tstop printed as 12.8823 ns) and now writes tstop in whole picoseconds.
- **A run at a 1 ps step aborted at its end after a long quiet tail** (pfd pulse run, tt, tstop
  14.49, 14.5 and 14.51 ns). The 360 steps of exactly 1 ps after the last source edge left the last
  point 2e-22 s (about 115 ulps) short of tstop, and the step left over was cut to 1.25e-24 s
  ("timestep too small"). Fix: the pulse run stops 200 ps after its last REF fall, so
  at most about 75 steps follow the last edge.
- **Long device reasons broke netlists.** xschem folds a long `why` onto a `+` line, which ngspice
  reads as parameters ("unknown parameter"), and ngspice cuts a `;` comment at a comma. Fix: reasons
  under about 90 characters with no commas.
- **Pump and PFD bench runs stopped.** A singular matrix at the operating point at some corners
  (fix: levels from settled transients started with `uic`); a one-point PWL and a run ending on a
  sel edge gave "timestep too small" (fix: constant sources as dc, runs end mid-period); a broken
  PWL left the early pump power figures without pulses (fix: sources written whole, and the bench
  checks that the switches see 15 edges).
- **The pump bench read no netlist.** Its drivers used M device names, and the OSDI devices must
  start with N. Fix: renamed.
- **The pump bench with vi and rbias stopped at 0.16 ns on "timestep too small"** when started from
  zero with the supplies on (`uic`), whatever drove its inputs. The old bench, with an ideal I_ref,
  never met it. Fix: every transient of that bench starts from ngspice's operating point, which
  converged at tt, ss and ff.
- **The tuning bench cannot run at a 2 ps maximum step.** With the line grown from 97 to 207
  devices each tuning point costs about twice as much, and a 2 ps step would halve it, but vi's
  node y aborts on "timestep too small" at 2 and 3 ps, with trap and with gear. Fix: the step
  stays, and the bench's edges, periods and margins were cut instead (5.3 / 8.3 / 11.5 s a point in
  band 0 / 3 / 7, scratch runs at tt). Bands 1 to 7 have since moved to longer steps with a retry
  at 1 ps (the last note of this section).
- **The first line bench under signoff stopped at ss on "Timestep too small; initial timepoint:
  trouble with node iline"** (band 5, 103.8 µA) once the runs started from an operating point,
  rbias then hanging on the ideal current source. A 2 fF shunt on iline or itl4 = 100 did not help.
  Fix: `.options rshunt=1e12` (1 TΩ from every node, 0.7 pA) in every line deck of the tuning, line
  and duty benches.
- **Bench `tuning` at ss stopped on "Timestep too small; initial timepoint: trouble with node
  xvi.y"** (point b5_vc0.350, run of 02:34). The deck ran with rshunt at 1e11 and failed with 1e12
  and with a 0.5 ps step. Fix: a run whose first time point fails is repeated once with rshunt at
  1e11 (7 pA a node), and the log says so. In the ss run of 02:47 every point of bands 5 and 7 took
  the repeat.
- **Bench `pfd` stopped at ff on "timestep too small" at the driver's node ref_m**, which had no
  capacitance. Fix: the bench's driver inverter carries the wire load that every net has.
- **Bench `div8` stopped at ff and 1.5 GHz on "timestep too small" at clk** with the counting runs'
  maximum step at T/100 (6.7 ps). Fix: 1 ps again (T/200 above 5 GHz).
- **The faults stage reran the whole `div8` bench, about 390 s a corner.** At T/50 alone the
  1.5 GHz counting run still stalled on clk at tt, ss and ff (13 ps step, at 0.36, 2.39 and
  2.18 ns, an edge just before or after the reset), and at ff also at 6.7 ps (0.80 ns). A gear run
  stalled at the same point. ngspice's charge tolerance (10 fC) is far above these nodes' charge,
  so the truncation error let the step grow through the edge. A tighter tolerance (30 aC) passed
  at 1.5 GHz but stalled at ff and 3.2 GHz. The operating point failed gmin and source stepping
  and cost 4 to 8 s a run. Fix: the modes and power-up runs are a bench of their own
  (`div8_modes`); the counting runs start from uic, step at T/50 with at most 2.5 ps, and repeat
  at the former step if they stall; the reset comes two clocks earlier. Counting bench: 144 s at
  tt, 180 s at ss and 163 s at ff (runs of this change, two benches at once), so still above
  the 120 s aimed at; the 1.5 GHz run (62 to 76 s) is held to 2.5 ps over its whole length.
- **In bench `align` the ring never started in band 7 at vc 0.125 V** (tt, then ss). REF kicks of
  150 ps, then 300 ps, were swallowed by the slow starved stages, so no tap1 fall came with align
  low and sel was never released. Fix: kicks at 0.3 to 0.8 ns and 1.3 to 1.6 ns, with the ring
  measured from 1.9 ns.
- **In bench `align` sel was released at align's fall, and every window opened on no REF edge and
  closed by fbd** (tt, band 5, 3.2 GHz). Cause: align was high for one REF period, and the REF fall
  inside it reached tap1 only after align fell, so div8's align flop never saw align high. Fix:
  align spans two REF falls. The logic holds align for whole REF/4 ticks, so it meets the same rule.
- **Bench `ref_stop` at tt stopped on "timestep too small" in three of four runs at a 1 ps step**
  (3.2 GHz, REF stopped low and high, at 12.754 ns inside REF's fall with the pump active; 4.8 GHz,
  REF stopped low, at 14.425 ns inside hold's rise). The source named was whichever dc source came
  last in the deck, and gear and KLU stopped at the same time. Fix: a 2 ps maximum step, repeated
  at 1.5 ps and then 0.8 ps when ngspice stops that way. The deck that stalled at 12.754 ns passes
  at 2 ps (127 s of CPU) and at 1.5 ps (151 s) in scratch runs, and the runs of 03:16 (tt) and 03:24
  (ss) took no repeat.
- **Bench `align` stopped at ff at signoff's 30-minute limit** (machine load 12 to 14). Fix: the
  bench's runs were cut (below) and its limit is 45 minutes. No ff run has finished since.
- **The first cut of bench `align` failed at tt with "align_3.2ghz_b5_p1_d100: no window after the
  release"** (run of 03:14). Cause: with align falling 100 ps after REF's fall, div8 releases one
  REF period later (with REF's fourth rise), and the cut run ended 1.25 T after that rise. Fix:
  each align delay has its own release rise (the third for 20 ps, the fourth for 100 ps), and the
  run ends 1.25 T after the rise that follows it.
- **The cut `align` runs ended before the window that sets sel's margin to REF at ss.** In the
  1 ps run at ss (band 3, align 20 ps after REF's fall) the first window opened 0.267 T before
  REF's rise and the second 0.235 T before it, while the cut run, ending after the first window,
  read 0.266 T. Fix: the run ends 1.25 T after the second REF rise after the release, and misses
  are still judged on the first window.
- **Open: benches cost more CPU a corner than the plan allows.** Measured on the shared machine
  (load average 5 to 11), so the figures include contention: `tuning` 588 / 675 / 520 s at tt / ss
  / ff (runs of 02:27, 02:47, 02:40) and `duty` 490 / 487 / 516 s (runs of 02:34, 02:40, 02:47),
  each against 5 core-minutes; `loop` about 58 core-minutes at tt against 40; `ref_stop` 601 s at tt
  and 501 s at ss; `align` 869 s at tt up to its failure. Cuts made so far: align at a 2 ps step
  (−0.06 % of frequency against 1 ps, ss, band 0), its band search by bisection with a probe cache
  shared by the two frequencies (13 probes at tt in place of 16 runs), two ALIGN runs a band and
  frequency that end 1.25 T after the first window, and shorter tune runs; `ref_stop` at 3.2 GHz
  only with one window before the stop (17.8 ns a run in place of 21.7 to 24.2 ns); the tuning
  bench's cuts above. At 2 ps band 7's top at tt reads 3.199 GHz, so the align bench takes band 6 as
  the slowest band holding 3.2 GHz. The clean-clone CI run of 18:44 took 4255 s on 8 cores, of
  which spec 3043 s (the loop at tt the longest command) and faults 1185 s. The PFD's window and
  late sweeps moved to a bench of their own (`arbiter`) so that the fault `pfd_reset_bias` reruns
  only the PFD's main run (329 s at tt alone, against 680 s at ss for the whole bench before); the
  faults stage still took 1185 s, against 1198 s in the run of 11:16, so the split did not shorten
  it: ngspice runs of the faulted `pfd` and `div8` benches were still going 16 minutes into the
  stage. In the clean-clone CI run of 01:56 on 2026-12-23, after the
  `div8`, `pfd` and `align` cuts below and the loop's (section 8.3), CI took 2791 s on 8 cores:
  spec 2498 s (the loop at ff the longest command, 2497 s) and faults 270 s. `tuning` still took 8
  to 11 minutes a corner and `duty` 7 to 8 in that run, against 5.
- **The fault `pfd_reset_bias` still cost about 13 minutes of CI.** The faults stage reruns the
  bench at tt, ss and ff one after another with `VARCLK_JOBS=1`, and the main run was one deck of
  19 REF cycles at a 0.5 ps step (about 330 s a corner). Fix: bench `pfd` keeps only the pulse run
  (a warm-up window, two at zero skew, then ±1 and ±10 ps) at a 1 ps step, and the late, miss,
  REF-held-high and kick cycles became bench `pfd_logic` at the arbiter sweeps' 2 ps step. At tt
  the pulse run gave reset 31.639 / 31.652 ps, gain_1ps 0.9991 / 0.9979, gain_10ps 0.9947 / 0.9942,
  offset 0.100 / 0.097 ps and power 17.92 / 17.94 uW at 0.5 / 1 ps. Power is now the mean of two
  zero-skew windows in place of three (18.15 then 17.71 uW at tt and 0.5 ps), so it reads 17.94 in place of
  17.85 uW. `pfd` took 75 / 69 / 72 s at tt / ss / ff alone (runs of 23:30, 23:46 and 23:47), and
  `pfd_logic` 104 / 107 / 120 s beside one other run (23:32 to 23:36). With the fault applied,
  `pfd` missed `pfd_reset` at 69.6 / 65.1 / 67.9 ps (23:36 to 23:40).
- **Bench `align` cost about 17 minutes a corner in the CI run of 20:33.** About half went to
  the band search and the tune (about 20 free-running decks of line, div8, PFD, obuf and pad,
  about 25 s each) and half to the six ALIGN runs (about 90 s each). Fix: in the ALIGN runs and
  the probes the PFD is replaced by the load of its inputs (their gates and the netlist's wire
  capacitors on those ports), which moved sel's edges by 0.02 ps against the PFD's netlist (4.8 GHz,
  band 2, tt), and the runs use KLU; each probe is a short deck started by align alone. Several
  lines in one deck ran slower (4 points in 54.8 s against 9.4 s for one), a 3 ps step stalled,
  and the line without div8 on tap1 ran 0.15 % fast, so div8 stays in every probe. At ff ten
  probe decks stalled at 2 ps on vi's y or vb0 and are rerun at 1.9 and 1.5 ps (at most 0.04 % in
  frequency). Bench: 529 / 627 / 613 s at tt / ss / ff alone, with the same bands and figures
  within 0.35 points of the CI run of 20:33; `ref_stop`, which shares its decks, gave the same tt
  figures (00:53).
- **A planted fault sat too close to its bar.** The first reset-delay fault gave 24.6 ps at tt
  against the 25 ps bar. Fix: the fault moves the reset bias instead (67 ps at tt).
- **Bench figures could pass a wrong design (DR18).** Gains and df/dI were not checked for sign,
  the trim was judged from its end codes only, the PFD window as the mean of its sides, `ref_stop`
  accepted a `miss` in every window, `align` was judged against REF only at one band and one
  frequency, sel, tap1 and REF were loaded or driven lighter than in the top, a stand-in switch
  could be turned on by a stray variable, and some printed figures had no row. Fix: each check as
  its row in the design review table gives it, with a known-answer test of each measurement
  function. The loop bench now fails a run on stand-ins outside `signoff sim`.
- **The planted fault `pfd_reset_bias` was not caught in the CI run of commit f50f769 (6327 s).**
  Cause: with the reset bias moved, `inwin` stays high at every coarse skew up to 24 ps, the
  window's threshold raised an error, and the pfd bench stopped before it printed any figure, so
  `pfd_reset` had no value to fail. Fix: a figure whose state never changes over its sweep (the
  window's sides, the late offset) is left unprinted, which fails its row, and the other figures
  are printed. With the patch applied to a copy, `signoff sim signoff/varclk.toml pfd --corner tt`
  (09:13) missed `pfd_reset` at 69.6 ps and printed no window.
- **Coarser steps stall on vi's node y at ff.** In the clean-clone CI run of 04:27 on 2026-12-25
  the align bench's 2 ps step stalled ngspice ("timestep too small" on `xvi.y`) in 9 of its 23
  runs at ff and in none at tt or ss, and each stall was paid up to the time it struck (align took
  620 core-seconds at ff against 470 at tt). Seed decks of the duty bench from that run stalled at
  ff on the same node at 2 ps (seeds 1 and 2) and at 1.9 ps (seed 2), and passed at 1.5 ps (seeds
  1 to 10, duty within 0.006 % of the 1 ps run). Fix: at ff the align bench starts at 1.9 ps (369
  core-seconds and no stall, development run of 08:22) and the duty bench's seeds run at 1.5 ps,
  while tt and ss keep 2 ps. The cause inside vi was not looked for.
- **Open: the six block benches take more than 65 % of their earlier core time.** In the
  clean-clone CI run of 10:18 on 2026-12-25 align, tuning, ref_stop, duty, line and arbiter took
  2502 / 2686 / 2446 core-seconds at tt / ss / ff. Each run is bound by its maximum time step, and
  device evaluation takes 87 to 92 % of its CPU, so the cuts are longer steps where a figure allows
  them and fewer or shorter runs:
  the tuning and line benches step each band with its period (band 0 at 1 ps, band 7 at 2.4 ps,
  the line's bands 0 and 7 at 1 ps for match_ps), the tuning bench no longer runs its delays deck
  (no figure reads it), the band searches of align, ref_stop and duty reach the slowest band only
  when they need it, each probe runs as long as the probes that bound it need, duty's operating
  point runs at the seeds' step, and ref_stop's two stop runs start at 3 ps at tt and ss. These
  attempts failed:
  - 2 ps in every tuning band read band 0's top 0.23 % low and raised gain_dev_pct from 13.93 to
    14.30 % at tt (run of 13:10), because the error of a fixed step grows with the frequency
    across a band.
  - 3 ps stalled ngspice on vi's node y in an ALIGN run (tt, 9.9 ns into it), in duty seeds 9 and
    19 (tt) and in the stop run with REF stopped low at ff (3.3 ns), so align and duty keep their
    steps and ref_stop keeps 2 ps at ff. At 2.4 ps the tuning point of band 7 at 0.125 V stalled
    once at tt and ran again at 1 ps.
  - Duty seeds stopped at 2.4 or 2.6 ns left a seed at tt with fewer than four rising edges after
    1.2 ns, and at 3.0 ns with three periods, so the seeds keep 3.2 ns.
  - Read over two periods in place of three, the tuning points moved gain_dev_pct by +0.11 / +0.02
    / -0.34 points at tt / ss / ff (waveforms of the CI run of 10:18), so three stay.
  - The arbiter's sweeps with fb played one period either side of each window, in place of all
    eight periods of REF, took 16 % less CPU with the same states in the coarse sweep at tt, but
    the late sweep then stalled at REF's last fall (16.01 ns, tt), so the arbiter bench is
    unchanged.

  The table gives each bench's core-seconds in the CI run of 10:18 and in the runs of this change
  (13:14 to 13:50 on 2026-12-25, beside other work), its accepted time points against the CI
  run's, and the figures that moved. The machine ran the decks that both runs share in 0.71 to
  0.93 of the CI run's time, so the time points are the fairer measure. The tuning run of 13:14
  still held the delays deck (12.9 s), which is left out here. The other benches and corners
  (tuning at ss and ff, align and duty at ss and ff, line at ff) were not run: from 13:51 to 15:01
  their runs got a core slot only now and then (align at ss ran 4 decks, tuning at tt 33), because
  runs of the loop bench elsewhere on the machine waited at the higher priority for the three
  slots they were given, and a run waiting above them keeps normal runs off every free slot.

  | Bench | Corner | CI run (s) | This change (s) | Time points | Figures moved |
  |---|---|---|---|---|---|
  | tuning | tt | 517 | 301 | 62 % | overlap_min_pct 32.19 to 32.11 |
  | align | tt | 528 | 398 | 91 % | sel_ref_margin_pct 21.96 to 21.95 |
  | ref_stop | tt | 523 | 334 | 70 % | vc_miss_mv 21.71 to 21.75, vc_hold_mv 44.46 to 44.25 |
  | ref_stop | ss | 506 | 296 | 69 % | vc_miss_mv 12.7472 to 12.7465, vc_hold_mv 29.16 to 28.88 |
  | ref_stop | ff | 480 | 370 | 100 % | none |
  | duty | tt | 343 | 249 | 89 % | duty_dev_pct 2.065 to 2.055, obuf_power_mw 0.4865 to 0.4863 |
  | line | tt | 329 | 211 | 70 % | power_mw 0.10344 to 0.10301 |
  | line | ss | 367 | 212 | 70 % | power_mw 0.07629 to 0.07640 |

  At tt the six benches come to about 80 % of the CI run's core time at its speed (arbiter
  unchanged), short of 65 %. Most of the rest is in runs whose step is held: the six ALIGN runs
  (317 s at tt), the 30 duty seeds (273 s) and the stop runs at ff stall on vi's node y at 3 ps,
  and the arbiter's five sweeps stalled with a quieter fb.

## 11. Model

The notes below come from the model bench (`signoff sim signoff/varclk.toml model`) and the loop
bench's step response, unless they name another run.

- **The model's loop was a fifth slower than the transistors'.** After a 20 ps REF step at lock
  the ss loop run of 14:44 relaxed with τ 4.877 ns, against 6.040 ns in the model fitted near the
  lock point (23.8 %, over the 20 % of `model_agreement`). Cause: the pump delivers more charge per
  ps of skew in its short pulses than its held current gives (15.96 aC/ps at G = 40 against 12.95
  µA held, at ss). Fix: a pulse gain in the pump model (`CP_PULSE_GAIN`), fitted from the charge
  runs over the dc deck (1.12 / 1.24 / 1.04 at tt / ss / ff), while the kicks keep the held
  current. With it the model gives τ 5.569 / 4.639 ns at tt / ss against the transistors'
  5.996 / 4.877 ns (7.1 / 4.9 %). Note that the logic calibrates G with kicks, so the loop's
  bandwidth at lock is this much above the target of 25 MHz (model bench: up to 32.2 MHz at ss).
- **ngspice's Verilator bridge scrambled a 33-bit output vector.** With `ref_step` added as a
  33rd bit of the co-simulated wrapper's output, the loop run at ss (14:10) put the logic's pins
  one bit off (the REF step came at 15.6 ns, in ALIGN). Fix: the status field brought out is five
  bits, so the vector stays 32 bits wide. The step has since moved to a run of its own without the
  logic, and the wrapper no longer has `ref_step`.
- **The relock runs past 2 µs at more references with the fitted parameters (DR38).** The fitted
  arbiter (53 ps) and div_clk (51 ps) delays and the pulse gain moved the relock times by up to
  0.3 µs, and the relocks at ff 400 MHz and ss 400, 450 and 500 MHz now take 2.08 to 2.70 µs in the
  logic bench (15:55), while the relocks at tt 400 and 450 MHz that missed before pass. The model
  bench's row `relock` reads 2.60 / 2.62 / 2.56 µs (development runs of 15:42). Open, on the
  pending list with the FLL's half-error rounds as the cause.
- **The static phase error under mismatch has no null for every seed.** The model bench runs each
  seed at its own lock vc, takes the pump's DN at all 64 codes, finds the null where the pump's
  charge a REF period is zero (leakage included) by moving each cycle's fb edge by the previous
  cycle's charge, and lets the model pick the code from that seed's table with the seed's path
  offset. At code 0 the charge of 1 to 5 seeds a corner stays positive down to the PFD's early
  capture edge (−25 to −40 ps), or the servo leaves the window: seeds 22, 24 and 29 at tt, 22 at
  ss, and 7, 22, 24, 27 and 29 at ff, the seeds with the weakest DN (DN/UP − 1 of −7.7 to −9.9 %).
  At ff seeds 8 and 11 have a line 1.42 and 1.46 times nominal, and no band holds 4 GHz. A
  measurement that stopped on such a seed lost every model row, so it was first kept off main.
  Fix of the bench, not of the design: a servo that has not settled runs on once from where its
  charge points; a seed without a code-0 null is picked for with no path offset; a seed whose
  null is still not found counts as 50 ps, where the servo stops, so that the row fails with it.
  In the development runs of 15:12 on 2026-12-24 (model bench at each corner) the bench printed
  `spo_trim_ps` 21.98 / 5.76 / 50 and `spo_raw_ps` 50 at tt / ss / ff; over the seeds with a
  code-0 null the trimmed nulls reach 2.72 / 5.76 / 4.47 ps and the raw ones 26.24 / 24.66 /
  25.77 ps. Cause: mismatch spreads the code-0 null as wide as the PFD's early window, and the
  null's step a code varies up to fivefold between seeds (4.1 ps for one code at ff seed 1).
  Open, on the pending list: the trim's repair (DR32, DR34). An earlier development run stopped
  at seed 7 at tt, whose charge crossed zero three times near −31 ps, and a pick from the model's
  equations alone missed the late flip by up to 7.7 ps because the model's PFD had one delay for
  UP and DN (the model's PFD now has a DN path offset, PFD_DN_SKEW, zero in the fit).
- **The static phase error's notes quoted ngspice's own error lines** (development run of 14:53
  at tt: a DN table's operating point that failed and ran again with other options). signoff reads
  such a line in a bench's output as a run that failed, and lost every model row. Fix: the bench's
  notes name the failed run's folder and leave ngspice's lines in its log.
- **A change of trim code within one transient left the pump's DN settling for several REF
  cycles** (the same servo work). Fix there: each code is a run of its own from its operating
  point.
- **CI took 7138 s on 8 cores, inside its 120 minutes but over the 60 it aims at** (clean-clone
  CI run of 16:07, commit 2430ce3: spec 5192 s, faults 1917 s). Cause: the loop bench's transient
  is bound by its 1.25 ps step (298 499 points for 367 ns at ff in the run of 10:15), the 20 ps
  step response adds about 30 ns a corner (ff's bench 4605 s), the corners' preparation runs and
  the model benches oversubscribed the 8 cores in the first half hour, and the faults rerun the
  model bench (10 to 11 minutes a corner) after the spec.
- **The cuts made so far do not bring CI near 60 minutes.** signoff runs a planted fault's corners
  side by side after the spec, with nothing else running: the model bench now runs its twelve
  model runs side by side on its pool and CI gives it a pool of six, and the faults stage with
  `cp_unit_short` alone took about 625 s (`signoff run --only faults` on a copy of the
  configuration with the other faults left out, 20:03; it was about 1625 s of the 1917). Beside the
  loop's transients the model bench first ran at a priority of 5 (the CI run of 20:34, cut off
  after 65 minutes: the loop at ss took 4396 s) and now at the lowest. The loop at ff is the ninth
  command that signoff starts, after the tuning benches, the model benches and the loop at tt and
  ss, so it starts when the first tuning bench ends: 761 s into the spec in the run of 20:34 and
  581 s in that of 21:53. The loop's transients are the floor, and they ran about 40 % slower on this
  machine than in the run of 16:07: in the run of 21:53 (commit 2dd5085) the loop took 4435 s at
  ss and 5451 s at tt (3057 and 3919 s at 16:07, with the same figures), and at ff it did not end
  within the bench's time-out of 100 minutes, so the spec stage failed with an error (6581 s) and
  CI was red on this machine. Open: the loop's
  simulated time (the logic's sequence to CLOSE, the trim's walk, the judged cycles and the step
  response, at 1.25 ps steps) must shrink, or split into runs that go side by side.
- **The static phase error's seeds brought CI back to 97 minutes** (clean-clone CI run of 16:19 on
  2026-12-24, commit d6a8c92: 5807 s, spec 3584 s, faults 2188 s, against 4949 s in the run of
  10:36 before them). The 30 seeds take about 55 core-seconds each at every corner. In the spec
  they run at the lowest priority beside the loop's transients, at about 0.8 seeds a minute a
  corner, so the model bench took 3348 to 3382 s, against 1622 s before. The CI run of 15:38
  (commit 1499fa2) was stopped at 16:19, because the model bench would have passed its time-out of
  60 minutes. The bench's time-out is now 90 minutes. The pump fault (`cp_unit_short`) reruns the
  model bench at each corner. In that run the three corners ran one after another, 721 to 737 s
  each, so the faults took 2188 s against 1139. Open (DR10). Proposed, not built:
  - start the transistor run with the pump's replica loop settled from an operating point, which
    saves its 40 ns of PUMP_SETTLE, about a third of that run;
  - find what stalls the settling run at ff (469 s of retries in the run of 10:36).
- **CI still takes more than 60 minutes** (DR50). Every simulator process now takes one of the
  machine's core slots (`benches/common.py`): the loop bench's runs first, the model bench's only
  where no other bench waits, so the machine runs one process a core and signoff can start every
  bench at once (`-j 18`). The planted pump fault no longer reruns the seeds: with G outside 12 to
  52 the model bench leaves out the noise estimate and the static phase error. The settling run
  starts at each corner's passing step. The benches' own work stays about 530 core-minutes at the
  three corners (model bench 4637 to 4822 core-seconds a corner in the development runs of 01:38
  to 03:01, its 30 seeds 57 core-minutes, the seeds' late sweeps 26 of them), so on 8 cores the
  spec stage cannot end before about 66 minutes. In the clean-clone CI run of 03:34 on 2026-12-25
  (stopped at 04:13) the benches queued for slots ran several times their core time (line at ss
  1735 s for 409 core-seconds) and duty at ff passed the default time-out of 30 minutes, so every
  bench now has at least 60 minutes and the model bench 100. No clean-clone CI run of this code had ended when these notes were written. Open, on the pending list.
  The transistor run from the pump's operating point saved no time: vc, not the pump, sets the wait
  before the step (section 8.3).
- **The planted pump fault still runs the seeds at tt and ff** (clean-clone CI run of 04:27 on
  2026-12-25). It raises G by a third, which takes ss to 56 and fails `model_g_max` there, but
  leaves tt at 34 and ff at 20, inside 12 to 52, so the model bench runs the noise estimate and the
  30 seeds at those two corners and the faults stage lasts about 20 minutes. Proposed: a fault
  that the calibration can't cover at any corner, or a short bench for the fault's row.
- **The loop bench ran its two transients one after the other** (52 minutes at ff in the
  clean-clone CI run of 04:27 on 2026-12-25: settling run 1518 s, then the transistor run 1400 s).
  The transistor run waited for the code the settling run's TRIM walked to. Fix: both runs and the
  model's step go side by side, and the transistor run and the model take the code TRIM walks to
  from the preset when the loop's null lies where the preparation runs put it (the preset less
  two). That run walked to exactly that code at tt and ss, and two codes further at ff (7 against
  9). The development run of 07:47 at ff gave the bench in 1370 s wall, the transistor run at code
  9 with REF to fb -0.60 ps, DJ 2.631 ps and `step_error_pct` 2.91 %.
- **No pump fault of one size leaves the calibration's window at every corner.** The fault
  `cp_unit_short` (I_ref diode of 136 fins, Iu down by a quarter) failed `model_g_max` only at ss.
  The calibrated G spans 14 to 43 over the corners, so a fault must move it by about four times
  either way, and the pump stops following at that size: with the diode at 408 fins the fit's
  pulse gain fell to 0.32 at ff, and at 16 fins the pump's vc slope left the model's range at ss
  (model bench development runs of 07:50 to 08:20 on 2026-12-25 on patched copies). At 24 and 20
  fins ss reads G 11 at 400 and 450 MHz, where the pump's current stops rising with I_ref. Fix: the
  fault `cp_unit_large` (diode of 20 fins) fails `model_g_min` at every corner, G 7 to 8 / 11 to 14
  / 4 at tt / ss / ff (development runs of 08:13 to 08:34), so the model bench stops after its
  model runs at each corner, about 15 core-minutes a corner. The margin at ss is one code, and the
  model bench is deterministic, so the fault reads the same in CI.
- **Each seed's late flip cost a sweep of its own** (23.5 s, and 19 s more for a second sweep
  when the flip lay outside the first, of 78 to 111 core-seconds a seed at tt). Fix: the code-0
  servo run goes on for four cycles that bisect late's flip over +-2 ps about the nominal one, fb
  taking REF's own 25 ps ramp in those cycles (with the servo's tanh edge the skews came out 0.6 ps
  early and no flip was found), and the fit's sweep runs only where the bisection finds none or
  the run loses its operating point (ff seed 27). The DN table tries `noopiter` first. Over 13
  seeds at tt, ss and ff (development runs of 08:34 to 08:52 on 2026-12-25, `one_seed` against
  the fitted parameters of the clean-clone CI run of 04:27) every flip, band, lock vc, code and
  unresolved seed came out the same, the nulls within 0.003 ps, and a seed took 61 to 74
  core-seconds against 78 to 111 on the old code beside it; ff seed 27 took 90 against 81.
- **The model bench can't be split into `model`, `noise` and `spo` benches.** The locked
  limits file binds `random_jitter` to `model.rj_ps` and the static phase error's rows to
  `model.spo_raw_ps` and `model.spo_trim_ps`, so those figures must come from the bench named
  `model`, and the locked file is held unchanged. The bench keeps its parts, and the planted pump
  fault (`cp_unit_large`) fails its row after the model runs, before the noise estimate and the
  seeds.
- **The cuts measured on a quiet machine did not shorten the spec stage** (clean-clone CI run of
  08:53 on 2026-12-25, commit 75f181d: 4677 s, spec 3952 s, faults 688 s). The loop bench took 26.6
  to 34.2 minutes a corner against 35.2 to 52.5, and the faults stage 688 s against 1555 s, but
  the spec stage took 3952 s against 3980. Its benches used 507 core-minutes against 509, because
  each run took 30 to 40 % more CPU than on the machine quiet that morning, partly under the load
  of eight and partly because the machine itself ran slower then (one deck alone took 10.48 s at
  07:40 and 15.54 s at 10:17, `doc/attempts/ci_time.md`): a seed 88 to 112
  core-seconds against 61 to 74, the loop at ff 3723 against 2772 core-seconds, align 9.2 to 10.9
  core-minutes a corner against 6.2 to 7.6. Eight copies of one servo deck side by side took 1.17
  times as long as one alone (scratch run of 10:14 on 2026-12-25, not a bench), so eight slots still give the most
  work an hour. Open: the spec stage must lose about 120 core-minutes, most from the 30 seeds (151
  core-minutes at the three corners) and the loop's transients.
- **A coarser step of the lock run stalls ngspice at ff.** A 2.5 ps maximum step (about 100 steps
  a 4 GHz cycle) costs 40 % less CPU than 1.25 ps. In the development runs of 02:13 (`signoff sim
  signoff/varclk.toml loop` at each corner, 2.5 ps) the loop at tt and ss made the same walk and
  raised its flag at the same tick as at 1.25 ps (267.55 and 211.56 ns), with DJ 2.34 / 2.60 ps
  against 2.18 / 2.74, refr − fb +0.46 / +0.47 ps against +0.53 / +0.35, and the transient took
  3060 / 2100 s. At ff the run stopped on "timestep too small" at 47.5 ns. Decks of the first 60
  ns at ff stalled at 2.0, 2.1, 2.2, 2.25, 2.35, 2.4 and 2.45 ps, each 7 to 8 ps after a falling
  edge of REF (1.52, 5.52, 39.52 or 47.52 ns) or at 0.48 ns, with or without `minbreak` and with
  the logic's input bridge at 5 ps instead of 1, while 2.3 and 2.6 ps passed the first 40 ns. With
  REF through 50 Ω in place of the kit's clock buffer the run at ff still stalled, at 59.6 ns at
  2.4 and at 2.3 ps (development run of 04:34, 606 and 641 s lost). ngspice backs a step up to the
  time at which an XSPICE input bridge saw its threshold crossed, and it stops when that time lies
  within its minimum step of the last point. With the logic's input bridges switching at vdd/2 (1
  mV apart) instead of at 0.35 and 0.65 vdd, the same deck at 2.4 ps passed 70 ns. Nothing further
  of the cause inside ngspice was found. Fix: one threshold at vdd/2, and the lock run tries a
  list of steps (2.4, 2.3, 2.6, 2.5 and 1.25 ps) and runs again at the next one after a stall (the
  notes give where and how long). At 2.4 ps, with the kit's clock buffer and the bridges at 0.35
  and 0.65 vdd, the development runs of 03:16 at tt and ss made the same walks and flags again,
  with DJ 2.32 / 2.73 ps, refr − fb +0.43 / +0.33 ps and trim residuals 0.33 / 0.23 steps (1.25
  ps: 0.44 / 0.24), in 3096 / 2208 s of transient beside other runs.
- **At 2.5 ps the step response moved.** The same tt run gave τ 6.603 ns against 5.996 ns at
  1.25 ps, with a two-cycle ripple of 8 µV on vc before the step (fit residual 14.5 µV against
  5.9). Fix: the REF step runs on its own, beside the lock run, on the whole transistor deck
  without the logic (the align bench's deck with the pump, the filter and obuf): ALIGN as the
  logic times it, hold released at the lock vc with the lock run's band, G and preset trim, the
  step after the pump's replica loop (40 ns) and five loop time constants, at 1.25 ps. With five
  time constants alone vc still drifted at the step (0.33 to 0.08 mV over the eight cycles before
  it, ss) and τ read 4.557 / 5.457 ns at ss / tt (development runs of 03:16), so the wait covers
  the replica loop as well.

- **The whole transistor loop took 40 to 75 minutes a corner, over the specification's 30.** The
  clean-clone CI runs of 16:07 and 21:53 on 2026-12-23 gave 3919 to 5451 s a corner for the loop
  bench, and a CI run on the commits before this one did not end within its 120 minutes. For a
  loop over 30 minutes a corner the specification has two runs serve in its place. Fix: the loop
  bench's settling run has line and div8 replaced by a behavioural oscillator and dividers
  (`spice/behavioural/osc.spice`), its frequency a quadratic in vc through the bench's own three
  free-running points of vi + rbias + line in the lock band, with the PFD, pump, filter, converter,
  bias and the logic as they are; it enters at ALIGN as before and runs to the lock flag and 22.5
  cycles past it. The transistor run then starts in lock on the whole top with the settling run's
  band, G and trim from sources: ALIGN, hold released at the lock vc, the pump's replica loop and
  five loop time constants, 20 judged cycles (count, REF to fb, DJ, power), then the 20 ps REF
  step (the correction's sign and τ), at 1.25 ps. In the first 3 ns the settling deck cost about a
  fifth of the whole loop's CPU once its convergence was repaired (below).
- **The behavioural oscillator first cost more than the transistors it replaced.** Its outputs
  driven straight from B sources took 26 Newton iterations a time point (56 s for the first 3 ns,
  against 22 s for the whole transistor loop); through 1 kΩ they took 2.5 (4.4 s). Its phase
  resets at 0.2 ps rang under the trapezoidal rule at a 5 ps step (psi fell to 3.5 cycles, not 0,
  in 50 ps), and a close tested on psi's range alone closed each window as psi was reset through
  that range, so windows came every third REF period. fb pulsed a second time as phi was reset
  back through 8 to 8.5 cycles. Fix: resets at 2 and 5 ps, the close also needs refr high, fb
  falls with the close, and each output drives 5 fF through 1 kΩ (an edge like a gate's).
- **The settling run's PFD raised miss at the first window and never read late as 0.** With the
  window opened a quarter cycle before the ring's 8th edge, REF came 30 ps after sel's rise at the
  bench's entry 10 mV below lock, while the PFD's seen flop was still held in its reset, and miss
  rose (tt and ss, development runs of 06:31). With fb falling at the window's close, the PFD's
  arbiters lost their decision before the late flop sampled them, and TRIM stepped down five times
  at ss (refr − fb up to +5.1 ps) without a reversal. With fb's edge twice as slow as refr's, late
  flipped 1.4 ps away from the 50 % crossings (ss: trim −7, refr − fb +1.51 ps, residual 1.5
  steps; development run of 07:06). Fix: the window opens 0.35 cycle before the 8th edge, fb falls
  half a cycle after REF's edge as n5 does (after sel's fall), and fb's edge is as fast as refr's:
  the two are copies of one buffer in the line.
- **The settling run stalls ngspice at some maximum steps** ("timestep too small"): at tt at
  59.55 ns at 5 and 4 ps, and, with the oscillator above, at 67.62 or 70.64 ns at 5 ps, 70.65 or
  73.65 ns at 4 ps and 70.64 or 72.59 ns at 3.5 ps, each just after ALIGN's release or a window's
  close. The same stalls came with the integration method gear, with `delmin` at 1e-20 and with the
  logic's input bridges at one threshold with no band between. Decks of the first 90 ns passed at
  3.5 and 3 ps. Fix: the settling run tries 3.5, 3, 2.5, 2 and 1.5 ps in turn after a stall, and the
  log says where each stalled. Its cause inside ngspice was not found.
- **The entry's trim preset raised DJ.** The first transistor run started in lock at tt with the
  entry's preset trim (1, two codes above the code the loop walks to): refr − fb −1.22 ps and DJ
  3.90 ps over the 20 judged cycles, against 2.18 ps at the walked code in the whole loop of the
  CI run of 16:07 (the static error adds to the injected cycle's TIE). Fix: the transistor run
  waits for the settling run and takes its trim; it is not run beside it.
- **At ss the settling run's trim ended a code past its null** (clean-clone CI run of 07:18 on
  2026-12-24, commit 95b5300). TRIM walked −5, −6, −7 and reversed: refr − fb −0.15 ps at −6
  (late 1) and +1.28 ps at −7 (late 0), 1.43 ps a code against the 0.92 ps that the preparation
  runs read, and the noiseless tie keeps the code the reversal was read on, so the residual is
  1.248 steps against 0.5 (tt: 0.13). The whole transistor loop walked −5, −6 and reversed at −6
  (0.24 steps, CI run of 16:07). The behavioural oscillator is fitted to free-running points and
  locks at vc 0.1742 V, where the injected transistor line locks at 0.1683 V (the transistor run at
  −7); the pump's balance moves with vc. Open, on the pending list. Proposed: take the oscillator's
  offset from an injected transistor run at the corner (the transistor run's own lock vc), so that
  the settling run locks where the transistors do.
- **The settling run at ff ended before 20 cycles past its lock flag** (clean-clone CI run of 07:57
  on 2026-12-24, commit 4d607ea: `lock` 0 at ff, the only failure off the pending list). TRIM
  stepped four times (11 to 7) and reversed at the fifth decision, so the flag rose at 379.5 ns,
  after the bench's cap of four decisions (363.6 ns); the run stopped at the flag and resumed for
  22.5 cycles, but the transient's end stayed at the cap and 22.5 cycles (408.6 ns), and the judged
  cycles began before the flag. The loop had locked (refr − fb +0.19 ps, 0.08 trim steps). Fix: the
  cap allows six decisions; the run still stops 22.5 cycles after the flag. In the development
  run of 09:23 at ff (`signoff sim signoff/varclk.toml loop --corner ff` on commit d1fccdb's bench)
  the settling run made the same walk and flag and its 20 judged cycles began at 380.5 ns, after
  the flag (refr − fb +0.19 ps), its transistor run met REF to fb, count and sign, and the bench
  printed `locked = 1` (2823 s). The same CI run took
  4335 s of CI against 7138 s with the whole transistor loop (loop bench 2350 / 1943 / 2894 s at
  tt / ss / ff against 3919 / 3057 / 4605 s). The clean-clone CI run of 10:36 on 2026-12-24 (commit 66c336d,
  with the raised cap) locked at every corner and ended in SIGNOFF OPEN after 4949 s (loop bench
  2557 / 2099 / 3497 s; ff's settling run stalled three times and ran again at 2 ps).
- **The loop bench from its own fit and at the logic's band moved two met rows** (development
  runs of 01:26 to 03:06 on 2026-12-25, `signoff sim signoff/varclk.toml loop --corner ff,ss,tt`
  on the branch loop-fit, commit bec4c86, kept in the history by a merge that takes none of its
  changes). The bench ran the model's fit in its own preparation (DR45), entered at the band of
  the logic's search (4 / 2 / 5 at tt / ss / ff, equal to the model's bring-up band at every
  corner, DR51) and gave the settling run's oscillator the fitted mux and replica shares, replica
  skew and div8 delays (DR46). At tt the model's step came out 20.63 % faster than the
  transistors' (`model_agreement`, limit 20: τ 5.116 against 6.446 ns, band 4, G 28; 8.71 % at
  band 3 in the CI run of commit 595adea) and the settling run's trim ended 0.848 steps from its
  flip (`loop_trim_residual`, limit 0.5: TRIM walked −1 to −4 and reversed, refr − fb +0.80 ps
  against the flip at +0.125 ps, a step 0.795 ps). ss met both (7.74 % and 0.256 steps). The
  settling run locked +6.33 / +7.32 mV above the transistor run at tt / ss (planned row
  `loop_settle_vc`, ±2 mV), no nearer than before. With a preparation pool of one on a shared
  machine the survey, PFD windows and fit took 1693 to 1962 s, and at ff the transistor run was
  stopped at signoff's 80 minutes. Cause of the step error not found: the band and the parameter
  set were not run apart. The change is not landed, because a met row must stay met; the
  attempts are in `doc/attempts/loop_settle_vc.md`.
- **The static phase error's seeds could not be cut to half their core time with the same
  results.** In the clean-clone CI run of 10:18 on 2026-12-25 a seed took 87 / 83 / 102
  core-seconds of ngspice at tt / ss / ff: its servo runs 61 / 58 / 61, its DN table 18 / 17 / 27
  and its free-running line 8. A servo run spends 90 % of its time evaluating devices, and half of
  its time points lie within 150 ps of REF's edges at about 1 ps (tt seed 1 at code 0: 12 443
  iterations, 3372 points). Every setting that removed points moved a null by more than 0.1 ps:
  chgtol 1e-16 (41 % fewer iterations, code-0 nulls moved up to 0.37 ps and ff seed 30's null at
  code −8 by 0.81 ps), a maximum step of 20 ps (9 % fewer, that null 0.10 ps) or 40 ps (stalled at
  tt seed 22), and two servo cycles instead of three after code 0 (13 of the CI run's 143 such runs
  more than 0.1 ps off, up to 0.37 ps). A 4 ps step of the free-running line moved the lock vc by
  up to 1.24 mV, and a window of its last 1 ns alone by 0.22 mV. Each of the DN table's 65
  operating points takes 200 to 2100 Newton iterations of gmin stepping. A DC sweep of the code,
  Newton starting from the code before, fell back to gmin stepping at every point, and `itl2` and
  `gminfactor` made the count erratic (`itl2` 10 took tt seed 2 from 26 904 to 73 688). Fix: the
  table's first pass adds `gshunt` 1e-12. The currents stay within 1e-5 at tt and ss and 2e-4 at
  ff, the iterations of tt and ss within 3 %, and ff seeds 5 and 24 fell from 124 and 113 to 54 and
  44 thousand.
  The decks of ff seeds 9, 20, 24 and 27 that carry the late bisection still lose their operating
  point in the PFD, with or without `gshunt`. These figures come from scratch runs of 13:10 to
  14:03 on the CI run's decks (not benches). In the development runs of 13:43 to 13:59 on
  2026-12-25 (`one_seed` against the CI run's fits, the old and the new code side by side on 13
  seeds at tt, ss and ff, and the new code alone on 8 more) every band, lock vc, code, flip and
  unresolved seed came out the same, the nulls within 0.07 ps, at 0.98 to 1.03 times the old
  iterations. Open: a seed still takes about 95 % of its former core time at tt and ss.
- **A dc sweep of the DN table's code in Gray order did not spare the gmin steps either** (scratch
  run of 16:27 on 2026-12-25 on tt seed 1's deck of the clean-clone CI run of 15:26, trim bits
  from B sources of one swept code, one bit changing a point). Every point still went through
  dynamic gmin stepping, and the sweep stopped at its tenth point on vi's node y ("timestep too
  small"). The cause was not traced (a trim bit's inverters and steering pair swing rail to rail
  between points). The table keeps one operating point a code.
- **The model bench's fit and noise estimate took 1355 s of runs a corner, and the pump fault's
  bench closed the faults stage** (clean-clone CI run of 10:18, at tt: the 88 band runs 658 s at
  1 ps, the kick run 159 s, the charge runs 123 s, the pfd_logic bench's twenty-cycle run read for
  the fine kick alone 105 s, the window and late sweeps 89 and 81 s). In the faults stage the
  bench's runs took core slots at the lowest priority, so its first run ended 174 s into the stage
  behind the other faults' runs, and the bench ended at 715 s. Fix: after a band's first run at
  1 ps, its runs take 2 or 1.25 ps where a period of the run before holds 105 steps, except the
  runs next to 4 GHz, and a run that stops on its step runs again at 1 ps. The fine kick
  comes from seven PFD cycles, the late sweep covers ±0.75 ps in seven skews (the flip sits at
  −0.125 ps at every corner), the kick run takes 1.25 ps (200 steps a ring period), and the
  bench's slots take the normal priority, behind the loop bench's. On this machine the fit at tt
  took 724 core-seconds against 902 for the fit before (development runs of 14:02 and 14:23, each
  on a pool of two), because the band runs keep their operating point and still take 101 814
  timepoints against 145 152. In the development runs of 14:02 (tt), 14:11 (ss) and 14:33 (ff)
  the parameters differ from the CI run's by at most 0.092 % in the f tables and 0.01 %
  elsewhere, and every figure keeps its state. The calibrated G moved one code at ss (35 and 43
  to 36 and 44) and at ff (g_max 15 to 16), and bw_min moved −2.0 / +0.7 / +2.9 % at tt / ss /
  ff. Open: the fit and the noise estimate take about 80 % of their core time, not 60 %, and the
  faults stage stays bound by the machine's throughput (about 600 s, estimated from the CI run's
  core-seconds).
- **A 2 ps step in every band run read the fast bands up to 0.24 % low** (model bench at tt, run
  of 13:16: 0.06 % at 4.5 GHz, 0.24 % at 7.4 GHz, against the f tables' bound of 0.2 %). The lock
  vc then rose 0.4 mV, and the pump's hold current, −2.05 pA and near ngspice's absolute tolerance
  of 1 pA, moved 21 % with it. Fix: the step follows the frequency as above, and the runs next to
  4 GHz, between which the lock vc is interpolated, keep 1 ps. With 2 ps three bands of eight
  stopped on vi's node y at ff (run of 14:33) and ran again at 1 ps, since then only the run that stops. A step of 1.25 ps alone
  stopped none but left 123 986 timepoints at tt (run of 14:53), so 2 ps stays.
- **One dc sweep of the trim code did not make the pump's dc deck faster** (scratch runs at tt,
  13:17 to 13:24). Every code still went through dynamic gmin stepping (45 733 iterations for
  the 64 codes, 35.5 s against 39.1 s), with the iteration limits at 1000 the sweep took 258 s,
  and the hold current that followed it moved 11 %. The deck keeps one operating point a code.
- **The PFD sweeps stopped with fb pulsed only around REF's edge** (window sweep at tt with three
  fb pulses a cycle in place of eight, scratch run of 13:54: timestep too small on kick_fine's
  source at 16.7 ns). The fit's sweeps keep the pfd bench's fb pulses.
