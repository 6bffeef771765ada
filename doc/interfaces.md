<!-- ------------------------------------------------------------------
     interfaces.md: block ports, signals and timing contract
     ------------------------------------------------------------------ -->

# varclk block interfaces

varclk is built from eight leaf blocks, a hand-written top (`spice/mdll.spice`) and the logic
(`rtl/varclk_logic.sv`). The converter (`vi`) turns the control voltage into the line current, the
replica bias (`rbias`) starves the delay line (`line`) with it and feeds the pump's reference
current, and the line's mux swaps the ring's 8th edge for REF's once per reference period inside
the window `sel` of the select counter (`div8`). The gated PFD (`pfd`), the pump (`cp`) and the
loop capacitor (`lf`) close the loop, and `obuf` drives the pad. This page is the contract between
these parts and the benches. The plan behind it is the architecture (Loop, Blocks, Logic).

## 1. Conventions

- `vdd` and `vss` are the last two ports of every subcircuit. Logic levels are 0 and vdd.
- Buses are single bits, most significant first: `band2 band1 band0`, `g5 … g0`, `t5 … t0`,
  `preset1 preset0`, `kick_req1 kick_req0`, `tap1 … tap4`.
- Devices are the project's symbols `xschem/nfet.sym` and `xschem/pfet.sym` (nmos_lvt, pmos_lvt
  with `l`, `nfin` and `why`, the reason for the size, carried on the netlist line after `;`).
  Ideal resistors and capacitors use xschem's `res.sym` and `capa.sym` with values `{R*rscale}`
  and `{C*cscale}`.
- `make netlists` writes `netlist/NAME.spice` from `xschem/NAME.sch` and adds `{cwire*cscale}` on
  every net but the supplies. A leaf that holds children names them `NAME_child`, so every cell of
  a bench shares one name space.
- No subcircuit of the project carries `m=`. A repeated device is a repeated instance.

## 2. Ports

Each block's subcircuit takes its ports in the order below.

| block   | ports (subcircuit order)                                                               |
|---------|----------------------------------------------------------------------------------------|
| `pfd`   | `ref fb sel selr up dn late inwin miss kick_req1 kick_req0 kick_fine kick_up kick_dn vdd vss` |
| `cp`    | `up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss`     |
| `lf`    | `vc preset1 preset0 vdd vss`                                                            |
| `vi`    | `vc iline vdd vss`                                                                      |
| `rbias` | `iline vbp vbn icp_ref vdd vss`                                                         |
| `line`  | `ref sel selr band2 band1 band0 vbp vbn refr fb fbd tap1 tap2 tap3 tap4 vdd vss`        |
| `div8`  | `clk rst_n inj_en align fbd ref sel selr div_clk vdd vss`                               |
| `obuf`  | `in out vdd vss`                                                                        |

The top connects them as follows. REF drives `line.ref` and `div8.ref` directly, and the line
holds its own REF receiver (two inverters) that drives the mux and its replica alike. The PFD takes
`pfd.ref` from `line.refr` and `pfd.fb` from `line.fb`. div8 is clocked by `line.tap1` and takes
`line.fbd`, and its `sel` and `selr` go to both the line and the PFD. obuf takes `line.tap4`, and
its output drives the 150 fF pad load, which the top and the benches place.

## 3. Signals

The table lists every signal between the blocks, the logic and the pins.

| signal | from | to | meaning |
|---|---|---|---|
| `REF` | pin | `line.ref`, `div8.ref`, logic `ref_clk` | reference clock, 400 to 600 MHz, driven through a real source impedance with real edges |
| `vc` | `cp`, `lf` | `vi` | control voltage, 0.10 to 0.35 V (central 80 %: 0.125 to 0.325 V); a higher vc gives more current and a higher frequency, and UP charges it |
| `iline` | `vi` | `rbias` | line current I_line = I_0 + Gm·vc, sourced by vi into a diode of rbias; only vi's resistor carries the ±20 % spread |
| `vbn`, `vbp` | `rbias` | `line` | gate voltages of the line's NMOS and PMOS starving devices, set so that pull-down and pull-up currents are equal |
| `icp_ref` | `rbias` | `cp` | reference current I_ref = I_line/16, sourced into the pump's NMOS diode, so the pump current follows the line current |
| `band[2:0]` | logic `band` | `line` | band load code: 0 is the fastest band (no switched load), 7 the slowest |
| `sel` | `div8` | `line`, `pfd` | injection window about T/2 wide around the ring's 8th rising edge; 1 lets the mux pass REF, 0 the ring's own edge |
| `selr` | `div8` | `line`, `pfd` | sel gated by a flop that saw REF low at sel's rise; it gates the REF-side NAND of the mux, of its replica and of the PFD, so a REF stopped high is a missed window |
| `refr` | `line` | `pfd.ref` | REF through a replica of the mux's REF path (REF-side NAND, starved output NAND, buffer); toggles every REF cycle |
| `fb` | `line` | `pfd.fb` | n5 through a replica of the mux's ring path (ring-side NAND, starved output NAND, the same buffer as refr); at lock its rising edge coincides with refr's |
| `fbd` | `line` | `div8` | n5 delayed about T/2 by band-switched starved stages; closes a window that REF leaves open |
| `tap1` | `line` | `div8.clk` | buffered ring node after the first starved inverter; rises after the mux output rises |
| `tap2`, `tap3` | `line` | (wire only) | buffered ring nodes after the second and third starved inverters; tap2 falls and tap3 rises after the mux output rises |
| `tap4` | `line` | `obuf.in` | buffered ring node after the fourth starved inverter; falls after the mux output rises |
| `up`, `dn` | `pfd` | `cp` | pump commands, active high: up when refr leads fb (the ring is late), dn when fb leads |
| `kick_up`, `kick_dn` | `pfd` | `cp` | one pump pulse for each kick request, exactly one REF period long, or 0.25 to 0.6 ns (about 0.4 ns at tt) while kick_fine is high |
| `kick_req[1:0]` | logic `kick_req` | `pfd` | kick requests, bit 1 for an UP kick and bit 0 for a DN kick, each held high for one clk_div4 tick (4 REF periods) a kick |
| `kick_fine` | logic `kick_fine` | `pfd` | 1 makes each kick a fine kick. It must rise a clk_div4 tick before the request and stay high until the request falls, because a fall inside the kick's REF period restarts the pulse. The logic raises it for the FLL's fine rounds, two ticks before their first request, and keeps it low in GAINCAL and for the coarse kick (the block benches tie it low where they do not test it) |
| `late` | `pfd` | logic | 1 when refr's edge came before fb's in the last window (level, holds until the next window); the logic takes it through two clk_div4 flops |
| `inwin` | `pfd` | logic | 1 when \|refr − fb\| < W in the last window (level, holds) |
| `miss` | `pfd` | logic | 1 when a window closed with no REF rising edge, REF stopped high included (level, holds until the next window); sampled on div_clk's rising edge with no synchroniser |
| `g[5:0]` | logic `gain` | `cp` | pump gain code G, 1 to 63, Icp = G·I_u with I_u proportional to I_line (section 5) |
| `t[5:0]` | logic `trim` | `cp` | DN trim t, two's complement −32 to 31, DN = Icp·(1 + t/128); during TRIM's half-step decision it alternates two adjacent codes every two REF periods |
| `hold` | logic | `cp` | 1 parks both pump currents and blocks the kicks, so vc holds |
| `preset[1:0]` | logic | `lf` | 0 releases vc, 1 ties it to vlo 0.125 V, 2 to vmid 0.225 V, 3 to vhi 0.325 V |
| `rst_n` | logic `div_rst_n` | `div8` | 0 clears the count and holds sel and selr low with no clock running |
| `inj_en` | logic | `div8` | 0 holds sel low, so the ring runs free while div_clk keeps counting |
| `align` | logic | `div8` | 1 forces sel high, so the line follows REF as an open delay line, and holds the count |
| `div_clk` | `div8` | logic | the ring divided by 8, a clock domain of its own in the logic |
| `out` (CLKOUT) | `obuf` | pin | the output clock, 3.2 to 4.8 GHz into the 150 fF pad |
| `locked` | logic | pin | the lock flag |

The logic's ports, among them its register port (`reg_addr`, `reg_wdata`, `reg_we`, `reg_rdata`,
`clk_div4`), and its register map are given in `doc/registers.md` (sections 2 and 3). The register
port takes writes from the third rising edge of clk_div4 after por_n rises. Under its asynchronous
reset (`por_n` low, no clock needed) the logic drives inj_en 0, hold 1, preset 2 (vmid), align 0,
kick_req 0, div_rst_n 0, locked 0, band 7, G 32 and t 0.

## 4. Timing

The blocks rely on each other for the timing below. The logic changes its outputs on REF's falling
edge, in mid-period, away from the injection.

| item | rule |
|---|---|
| window edges | sel's edges lie at least T/8 from the edges of both mux inputs (REF and n5), at every corner, at 3.2 and 4.8 GHz, in the fastest and slowest band used, with sel loaded as in the top |
| window close | the tap closes a normal window (0.32 to 0.39 T after n5 rises, from the plan); fbd closes a window that REF leaves open, never before the tap |
| REF gating | selr rises only in a window that opened with REF low; in ALIGN, selr follows REF's first low phase after sel rises |
| injection match | refr − fb at the mux's own null within 1 ps at every corner |
| ALIGN release | after align falls, div8 releases sel on the tap1 rise that REF's rising edge produces, when REF and n5 are both high, so the first window lands on the ring's 8th edge after a REF edge |
| ALIGN length | align stays high across at least one REF fall that reaches tap1 (the logic holds it for whole REF/4 ticks); div8 releases only after a tap1 fall has seen align high |
| inj_en | retimed in div8 so that no window is cut |
| PFD clear | both PFD flops are cleared at sel's fall, so a missing edge gives at most one short pulse |
| kicks | each rising edge of a kick request gives one pulse from the first refr rising edge after it, to the next refr rising edge (one REF period) or, with kick_fine high, to q1 delayed by the PFD's RC (0.25 to 0.6 ns); kick_req and kick_fine change in mid-period |
| late timing | late settles within half a REF period of REF's rising edge, so the clk_div4 flop at REF's fall takes the decision of the tick's last REF edge, which TRIM's half-step dither relies on |
| miss timing | miss changes at the window's close (with div_clk's fall in the model) and must be stable at div_clk's next rising edge, where the logic samples it |
| PFD window W | 6 to 12 ps on each side of the null, judged per side |

## 5. Figures of the contract

The figures below are ones that another block builds on. The first table gives the budgets that
each block must hold at every corner (the architecture, Blocks).

| item | value |
|---|---|
| control range | vc 0.10 to 0.35 V, central 80 % 0.125 to 0.325 V |
| presets | 0.125, 0.225, 0.325 V, each within ±10 mV |
| C_loop | 0.125 pF |
| pump | Icp within ±5 % over vc 0.10 to 0.35 V at the I_ref that rbias delivers and at the top code; trim 0.5 to 1 % a step, monotonic; calibrated G within 12 to 52 |
| leakage on vc | at most 0.2 nA at 110 °C |
| PFD | reset pulse 25 to 40 ps; no dead zone down to 1 ps; path mismatch at most 0.5 ps; arbiter offset σ at most 0.6 ps |
| line | refr − fb at the mux's own null within 1 ps; fbd 0.45 to 0.65 T after n5 |
| div8 | counts from 1.5 to 8 GHz |
| obuf | duty 50 ± 5 % under mismatch |

The converter and the replica bias set the currents that the line and the pump are sized against.
The table gives I_line and I_ref at tt from `signoff sim signoff/varclk.toml tuning --corner tt`
(bias table, I_ref into 0.3 V).

| vc (V) | I_line (µA) | I_ref (µA) |
|--------|-------------|------------|
| 0.100  | 143         |            |
| 0.125  | 151         | 9.35       |
| 0.225  | 183         | 11.2       |
| 0.325  | 215         | 13.0       |
| 0.350  | 223         |            |

vi's slope is 0.32 mS at tt and linear within 1.9 %, and I_ref is about I_line/16. At ff the vi
bench (diode load) gives 214 µA at vc 0.125 V and 297 µA at 0.325 V, and at ss a dc sweep of vi and
rbias gives 104 µA and 154 µA. The pump therefore sees I_ref of about 8 to 16 µA over the corners,
never a set value.

The loop gain per code follows from the pump's current per unit of G, relative to I_line. The table
gives it from `signoff sim signoff/varclk.toml cp --corner C` at vc 0.225 V, with I_ref from vi and
rbias.

| figure                          | tt            | ss            | ff            |
|---------------------------------|---------------|---------------|---------------|
| I_line (µA)                     | 183.2         | 128.8         | 255.6         |
| I_ref (µA)                      | 11.29         | 8.13          | 15.74         |
| Icp at G = 32 (µA)              | 15.18         | 11.37         | 21.03         |
| I_u = Icp/G at G = 32 (µA)      | 0.474         | 0.355         | 0.657         |
| Icp/I_ref at G = 32             | 1.345         | 1.399         | 1.336         |
| Icp/I_line a unit of G          | 0.002590      | 0.002758      | 0.002572      |
| trim step, least / largest (%)  | 0.758 / 0.790 | 0.746 / 0.800 | 0.764 / 0.779 |

The timing that the blocks hand each other is given below, from `signoff sim signoff/varclk.toml
BENCH --corner C` of the line, pfd and div8 benches. fbd's delay is the range over every band and
current.

| figure                                  | tt             | ss             | ff             |
|-----------------------------------------|----------------|----------------|----------------|
| refr − fb at the mux's null (ps)        | −0.295         | −0.306         | −0.261         |
| fbd rise after n5's rise (T)            | 0.499 to 0.544 | 0.495 to 0.549 | 0.501 to 0.541 |
| PFD W, REF first / REF after fb (ps)    | 9.4 / 9.9      | 6.9 / 7.4      | 10.9 / 10.6    |
| PFD reset pulse (ps)                    | 31.6           | 37.6           | 26.3           |
| tap1 fall to sel rise (ps)              | 6.5            | 8.6            | 5.3            |
| tap1 rise to sel fall (ps)              | 6.6            | 8.6            | 5.4            |
| sel rise to selr rise (ps)              | 9.2            | 12.5           | 7.3            |
| fbd rise to sel fall, ring stopped (ps) | 36.1           | 49.3           | 28.4           |

Benches load each block as the top does. The table gives each net between blocks with its driver
and the gate load that each receiver puts on it, as the schematics hold them (NMOS and PMOS fins
together).

| net      | driver                            | receiver                                                       | load         |
|----------|-----------------------------------|----------------------------------------------------------------|--------------|
| REF      | pin                               | line (first receiver inverter)                                 | 4 fins       |
| REF      | pin                               | div8 (REF inverter)                                            | 2 fins       |
| sel      | div8 (sel gate)                   | line (local selb inverter)                                     | 4 fins       |
| sel      | div8 (sel gate)                   | pfd (local sel buffer)                                         | 4 fins       |
| sel      | div8 (sel gate)                   | div8 (selr NAND, selr latch and arm gates)                     | 12 fins      |
| selr     | div8 (4n/6p driver)               | line (REF-side NAND)                                           | 8 fins       |
| selr     | div8 (4n/6p driver)               | pfd (local selr buffer)                                        | 4 fins       |
| tap1     | line (4-fin buffer)               | div8 (clock inverter 4, sel's gate 14)                         | 18 fins      |
| fbd      | line (2-fin inverter)             | div8 (fbd inverter 2, close gate 4)                            | 6 fins       |
| refr, fb | line (2-fin, then 8-fin inverter) | pfd (gating 24, arbiter copies 12, flop buffer 4 or its dummy) | 40 fins each |
| tap4     | line (2-fin buffer)               | obuf (first inverter)                                          | 4 fins       |
