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
