* ------------------------------------------------------------------
* mdll.spice: the varclk loop, eight leaves wired
* ------------------------------------------------------------------
* The leaves' netlists are included by the bench before this file. The PFD
* compares the line's two mux replicas (refr, fb), never REF itself, so the
* loop nulls the skew the mux sees. div8 is clocked by tap1 and obuf takes
* tap4, whose fall comes with the ring's rising edge.
.subckt mdll ref band2 band1 band0 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 hold preset1 preset0
+ kick_req1 kick_req0 kick_fine rst_n inj_en align late inwin miss div_clk clkout vc vdd vss

* converter and replica bias
Xvi     vc iline vdd vss vi
Xrbias  iline vbp vbn icp_ref vdd vss rbias

* line, select counter, phase detector
Xline   ref sel selr band2 band1 band0 vbp vbn refr fb fbd tap1 tap2 tap3 tap4 vdd vss line
Xdiv8   tap1 rst_n inj_en align fbd ref sel selr div_clk vdd vss div8
Xpfd    refr fb sel selr up dn late inwin miss kick_req1 kick_req0 kick_fine kick_up kick_dn vdd vss pfd

* pump and loop capacitor
Xcp     up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss cp
Xlf     vc preset1 preset0 vdd vss lf

* output buffer and pad
Xobuf   tap4 clkout vdd vss obuf
Cpad    clkout vss {150f*cscale}

* wire load on every net between blocks
Cw_ref        ref        vss {cwire*cscale}
Cw_band2      band2      vss {cwire*cscale}
Cw_band1      band1      vss {cwire*cscale}
Cw_band0      band0      vss {cwire*cscale}
Cw_g5         g5         vss {cwire*cscale}
Cw_g4         g4         vss {cwire*cscale}
Cw_g3         g3         vss {cwire*cscale}
Cw_g2         g2         vss {cwire*cscale}
Cw_g1         g1         vss {cwire*cscale}
Cw_g0         g0         vss {cwire*cscale}
Cw_t5         t5         vss {cwire*cscale}
Cw_t4         t4         vss {cwire*cscale}
Cw_t3         t3         vss {cwire*cscale}
Cw_t2         t2         vss {cwire*cscale}
Cw_t1         t1         vss {cwire*cscale}
Cw_t0         t0         vss {cwire*cscale}
Cw_hold       hold       vss {cwire*cscale}
Cw_preset1    preset1    vss {cwire*cscale}
Cw_preset0    preset0    vss {cwire*cscale}
Cw_kick_req1  kick_req1  vss {cwire*cscale}
Cw_kick_req0  kick_req0  vss {cwire*cscale}
Cw_kick_fine  kick_fine  vss {cwire*cscale}
Cw_rst_n      rst_n      vss {cwire*cscale}
Cw_inj_en     inj_en     vss {cwire*cscale}
Cw_align      align      vss {cwire*cscale}
Cw_late       late       vss {cwire*cscale}
Cw_inwin      inwin      vss {cwire*cscale}
Cw_miss       miss       vss {cwire*cscale}
Cw_div_clk    div_clk    vss {cwire*cscale}
Cw_clkout     clkout     vss {cwire*cscale}
Cw_vc         vc         vss {cwire*cscale}
Cw_iline      iline      vss {cwire*cscale}
Cw_vbp        vbp        vss {cwire*cscale}
Cw_vbn        vbn        vss {cwire*cscale}
Cw_icp_ref    icp_ref    vss {cwire*cscale}
Cw_sel        sel        vss {cwire*cscale}
Cw_selr       selr       vss {cwire*cscale}
Cw_refr       refr       vss {cwire*cscale}
Cw_fb         fb         vss {cwire*cscale}
Cw_fbd        fbd        vss {cwire*cscale}
Cw_tap1       tap1       vss {cwire*cscale}
Cw_tap2       tap2       vss {cwire*cscale}
Cw_tap3       tap3       vss {cwire*cscale}
Cw_tap4       tap4       vss {cwire*cscale}
Cw_up         up         vss {cwire*cscale}
Cw_dn         dn         vss {cwire*cscale}
Cw_kick_up    kick_up    vss {cwire*cscale}
Cw_kick_dn    kick_dn    vss {cwire*cscale}
.ends mdll
