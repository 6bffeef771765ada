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
