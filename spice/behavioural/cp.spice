* ------------------------------------------------------------------
* cp.spice: behavioural stand-in of the charge pump
* ------------------------------------------------------------------
* I_ref from rbias is sunk in a linearised diode (0.25 V + 2 kohm * I) and Icp = G * I_ref / 24.5,
* the transistor pump's ratio at tt. DN is Icp*(1 + 0.008*t), t two's complement. Kicks add a pulse
* like up/dn, hold parks both, and both fade within 50 mV of the rails. No leakage.
.subckt cp up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss
Vsense icp_ref d 0
Rdio d o 2k
Vdio o vss 0.25
.func hl(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.02))}
Bgcode gcode 0 V = 32*hl(v(g5,vss)) + 16*hl(v(g4,vss)) + 8*hl(v(g3,vss)) + 4*hl(v(g2,vss))
+ + 2*hl(v(g1,vss)) + hl(v(g0,vss))
Btcode tcode 0 V = -32*hl(v(t5,vss)) + 16*hl(v(t4,vss)) + 8*hl(v(t3,vss)) + 4*hl(v(t2,vss))
+ + 2*hl(v(t1,vss)) + hl(v(t0,vss))
Bicp icp 0 V = v(gcode) * i(Vsense) / 24.5 * (1 - hl(v(hold,vss)))
Bup vdd vc I = v(icp) * max(hl(v(up,vss)), hl(v(kick_up,vss))) * tanh(max(v(vdd,vc),0)/0.05)
Bdn vc vss I = v(icp) * (1 + 0.008*v(tcode)) * max(hl(v(dn,vss)), hl(v(kick_dn,vss)))
+ * tanh(max(v(vc,vss),0)/0.05)
.ends cp
