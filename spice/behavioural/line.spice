* line (behavioural stand-in): the NAND-NAND mux and five current-starved inverters, as a ring
* whose stage delay follows the current, with band loads; same ports as doc/interfaces.md.
* Each starved node is a capacitor Cst that its stage drives toward its logic level with
* I = Ist*(tanh(d/vsat) + d/vlin), d = target - v: a ramp near Ist/Cst that settles at the level;
* every term scales with Ist, so the stage delay goes as Cst*vdd/Ist and f follows I_line. (The
* linear term keeps a conductance beyond the rails: without it the operating point diverged when
* transistor gates hung on a stand-in node.) Ist = kst*I_line/bf, with I_line read
* back from the stand-in rbias's code (vbn = 0.30 V + 250 ohm * I_line, vdd - vbp likewise);
* bf = 1.147^band, the plan's band spacing; kst = 0.049 gives, with the stand-in vi and rbias at tt,
* band 0 5.48 / 7.01 GHz and band 7 2.13 / 2.73 GHz at vc 0.125 / 0.325 V (bench loop, all stand-ins).
* The mux passes ref (sel = 1) or the ring's own edge n5 (sel = 0), each through one sharp gate
* (the same delay), and fb is that sharpened n5, as the PFD must see it. tap1..tap4 are unstarved
* inverters of n1..n4 (tap1, tap3 rise after the mux output rises). The y* nodes hold each
* stage's input logic level (0..1, smooth over +-80 mV around vdd/2). The stages draw no supply
* current: this stand-in says nothing about power. The 1 Mohm leaks give each node a DC path.
.subckt line ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss
.param cst=2f kst=0.0490 csh=2f ish=250u vsat=0.08 vw=0.08 vlin=0.35
Bvh vh 0 V = 0.5*v(vdd,vss)
* band code and the starved stage current (I_line read from vbn and vbp)
Bband band 0 V = 4*u(v(band2,vss)-v(vh)) + 2*u(v(band1,vss)-v(vh)) + u(v(band0,vss)-v(vh))
Bist ist 0 V = kst*max(0.5*(v(vbn,vss) + v(vdd,vbp)) - 0.30, 0)/250*exp(-0.1372*v(band))
* sharp gates: ref and the ring's own edge n5, the same way for the mux and for fb
Byr yr 0 V = 0.5*(1 + tanh((v(ref,vss) - v(vh))/vw))
Br refs vss I = -ish*(tanh((v(vdd,vss)*v(yr) - v(refs,vss))/vsat) + (v(vdd,vss)*v(yr) - v(refs,vss))/vlin)
Cr refs vss {csh}
Rkr refs vss 1meg
By5 y5 0 V = 0.5*(1 + tanh((v(n5,vss) - v(vh))/vw))
Bf fb vss I = -ish*(tanh((v(vdd,vss)*v(y5) - v(fb,vss))/vsat) + (v(vdd,vss)*v(y5) - v(fb,vss))/vlin)
Cf fb vss {csh}
Rkf fb vss 1meg
* the mux, its output starved: m = sel ? refs : fb
Bys ys 0 V = 0.5*(1 + tanh((v(sel,vss) - v(vh))/vw))
Byrs yrs 0 V = 0.5*(1 + tanh((v(refs,vss) - v(vh))/vw))
Byfb yfb 0 V = 0.5*(1 + tanh((v(fb,vss) - v(vh))/vw))
Bym ym 0 V = v(ys)*v(yrs) + (1 - v(ys))*v(yfb)
Bm m vss I = -v(ist)*(tanh((v(vdd,vss)*v(ym) - v(m,vss))/vsat) + (v(vdd,vss)*v(ym) - v(m,vss))/vlin)
Cm m vss {cst}
Rkm m vss 1meg
* five starved inverters m -> n1 -> ... -> n5 (y1..y4 serve the taps too)
Bynm ynm 0 V = 0.5*(1 + tanh(-(v(m,vss) - v(vh))/vw))
B1 n1 vss I = -v(ist)*(tanh((v(vdd,vss)*v(ynm) - v(n1,vss))/vsat) + (v(vdd,vss)*v(ynm) - v(n1,vss))/vlin)
C1 n1 vss {cst}
Rk1 n1 vss 1meg
Byn1 yn1 0 V = 0.5*(1 + tanh(-(v(n1,vss) - v(vh))/vw))
B2 n2 vss I = -v(ist)*(tanh((v(vdd,vss)*v(yn1) - v(n2,vss))/vsat) + (v(vdd,vss)*v(yn1) - v(n2,vss))/vlin)
C2 n2 vss {cst}
Rk2 n2 vss 1meg
Byn2 yn2 0 V = 0.5*(1 + tanh(-(v(n2,vss) - v(vh))/vw))
B3 n3 vss I = -v(ist)*(tanh((v(vdd,vss)*v(yn2) - v(n3,vss))/vsat) + (v(vdd,vss)*v(yn2) - v(n3,vss))/vlin)
C3 n3 vss {cst}
Rk3 n3 vss 1meg
Byn3 yn3 0 V = 0.5*(1 + tanh(-(v(n3,vss) - v(vh))/vw))
B4 n4 vss I = -v(ist)*(tanh((v(vdd,vss)*v(yn3) - v(n4,vss))/vsat) + (v(vdd,vss)*v(yn3) - v(n4,vss))/vlin)
C4 n4 vss {cst}
Rk4 n4 vss 1meg
Byn4 yn4 0 V = 0.5*(1 + tanh(-(v(n4,vss) - v(vh))/vw))
B5 n5 vss I = -v(ist)*(tanh((v(vdd,vss)*v(yn4) - v(n5,vss))/vsat) + (v(vdd,vss)*v(yn4) - v(n5,vss))/vlin)
C5 n5 vss {cst}
Rk5 n5 vss 1meg
* taps: unstarved inverters of n1..n4
Bt1 tap1 vss I = -ish*(tanh((v(vdd,vss)*v(yn1) - v(tap1,vss))/vsat) + (v(vdd,vss)*v(yn1) - v(tap1,vss))/vlin)
Ct1 tap1 vss {csh}
Rkt1 tap1 vss 1meg
Bt2 tap2 vss I = -ish*(tanh((v(vdd,vss)*v(yn2) - v(tap2,vss))/vsat) + (v(vdd,vss)*v(yn2) - v(tap2,vss))/vlin)
Ct2 tap2 vss {csh}
Rkt2 tap2 vss 1meg
Bt3 tap3 vss I = -ish*(tanh((v(vdd,vss)*v(yn3) - v(tap3,vss))/vsat) + (v(vdd,vss)*v(yn3) - v(tap3,vss))/vlin)
Ct3 tap3 vss {csh}
Rkt3 tap3 vss 1meg
Bt4 tap4 vss I = -ish*(tanh((v(vdd,vss)*v(yn4) - v(tap4,vss))/vsat) + (v(vdd,vss)*v(yn4) - v(tap4,vss))/vlin)
Ct4 tap4 vss {csh}
Rkt4 tap4 vss 1meg
.ends line
