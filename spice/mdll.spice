* mdll: the varclk loop, hand-written top. Eight leaves by their subcircuit names (the bench
* includes their netlists, or their behavioural stand-ins in spice/behavioural/, before this file).
* Ports: ref; the logic's inputs (band, G, trim, hold, preset, kick requests, rst_n, inj_en, align)
* and outputs (late, inwin, miss, div_clk); clkout; vc, brought out to watch (and to force it in a
* bench); the supplies. Every net between blocks carries {cwire*cscale} to vss (each leaf carries
* its own on its ports as well); clkout carries the 150 fF pad.
*
* Taps (doc/interfaces.md): tap1 and tap3 rise after the mux output rises, tap2 and tap4 fall.
* div8 is clocked by tap1, as its designer measured (interfaces.md, "Measured" sections of div8):
* sel is tap1's low phase in the count's 8th cycle, one gate later, which puts the window around
* the ring's 8th edge at the mux input, and tap1's rise after REF's edge releases ALIGN. obuf
* takes tap4 (third cut of div8, obuf): tap4's duty at tt is 50.3 % against tap3's 47.9 %, and
* obuf's five inverters make out rise with the ring's rising edge; tap2 and tap3 carry only their wire.
.subckt mdll ref band2 band1 band0 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 hold preset1 preset0
+ kick_req1 kick_req0 rst_n inj_en align late inwin miss div_clk clkout vc vdd vss
* the converter and the replica bias: vc -> I_line -> vbn, vbp (line) and icp_ref (pump)
Xvi vc iline vdd vss vi
Xrbias iline vbp vbn icp_ref vdd vss rbias
* the line: mux, five starved inverters, band loads
Xline ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss line
* the select counter, clocked by tap1
Xdiv8 tap1 rst_n inj_en align sel div_clk vdd vss div8
* the gated PFD, the pump and the loop capacitor
Xpfd ref fb sel up dn late inwin miss kick_req1 kick_req0 kick_up kick_dn vdd vss pfd
Xcp up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss cp
Xlf vc preset1 preset0 vdd vss lf
* the output buffer into the pad
Xobuf tap4 clkout vdd vss obuf
Cpad clkout vss {150f*cscale}
* wiring: {cwire*cscale} on every net between blocks
Cw_ref ref vss {cwire*cscale}
Cw_band2 band2 vss {cwire*cscale}
Cw_band1 band1 vss {cwire*cscale}
Cw_band0 band0 vss {cwire*cscale}
Cw_g5 g5 vss {cwire*cscale}
Cw_g4 g4 vss {cwire*cscale}
Cw_g3 g3 vss {cwire*cscale}
Cw_g2 g2 vss {cwire*cscale}
Cw_g1 g1 vss {cwire*cscale}
Cw_g0 g0 vss {cwire*cscale}
Cw_t5 t5 vss {cwire*cscale}
Cw_t4 t4 vss {cwire*cscale}
Cw_t3 t3 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_t0 t0 vss {cwire*cscale}
Cw_hold hold vss {cwire*cscale}
Cw_preset1 preset1 vss {cwire*cscale}
Cw_preset0 preset0 vss {cwire*cscale}
Cw_kick_req1 kick_req1 vss {cwire*cscale}
Cw_kick_req0 kick_req0 vss {cwire*cscale}
Cw_rst_n rst_n vss {cwire*cscale}
Cw_inj_en inj_en vss {cwire*cscale}
Cw_align align vss {cwire*cscale}
Cw_late late vss {cwire*cscale}
Cw_inwin inwin vss {cwire*cscale}
Cw_miss miss vss {cwire*cscale}
Cw_div_clk div_clk vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
Cw_vc vc vss {cwire*cscale}
Cw_iline iline vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_icp_ref icp_ref vss {cwire*cscale}
Cw_sel sel vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_tap1 tap1 vss {cwire*cscale}
Cw_tap2 tap2 vss {cwire*cscale}
Cw_tap3 tap3 vss {cwire*cscale}
Cw_tap4 tap4 vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_kick_up kick_up vss {cwire*cscale}
Cw_kick_dn kick_dn vss {cwire*cscale}
.ends mdll
