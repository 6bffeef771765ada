* ------------------------------------------------------------------
* osc.spice: behavioural line and div8 for the settling run
* ------------------------------------------------------------------
* Only the injected ring from ALIGN on is modelled, with REF in every window. A missed window and
* the free-running ring (inj_en low) are not, so the loop bench fails a settling run whose PFD
* raises miss after CLOSE. The band pins are not taken: f0, k1, k2 and vm are fitted in the band
* the bench writes.
.subckt osc ref vc inj_en align rst_n sel selr refr fb div_clk vdd vss f0=4e9 k1=5e9 k2=0 vm=0.225
* levels and smooth steps
.func lv(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.01))}
.func st(x, w) {0.5*(1 + tanh(x/w))}
* max() has no derivative where its arguments cross, which Newton needs
.func or2(a, b) {a + b - a*b}
* frequency in GHz, held to the fit's span
Bf fr vss V = ({f0} + {k1}*min(max(v(vc,vss) - {vm}, -0.06), 0.06)
+ + {k2}*pow(min(max(v(vc,vss) - {vm}, -0.06), 0.06), 2))*1e-9
* REF through the receiver and the mux's REF-side replica
Brefr refr_i vss V = v(vdd,vss)*st(v(ref,vss) - 0.5*v(vdd,vss), 0.1*v(vdd,vss))
* ring held to REF: align or rst_n low, and after that until REF's next rise, as div8 releases there
Bhr hr vss V = or2(lv(v(align,vss)), 1 - lv(v(rst_n,vss)))
Cq q vss 10f
Bq vss q I = 0.005*(v(hr,vss)*(1 - v(q,vss)) - lv(v(refr,vss))*(1 - v(hr,vss))*v(q,vss))
* window from 0.35 cycle before the ring's 8th edge to 0.35 cycle after REF's edge. Opened at 7.75,
* REF came 30 ps after sel at the bench's entry 10 mV below lock, while the PFD's seen flop was still
* in its reset, and miss rose. The close needs REF high because psi's own reset, with REF low, passes
* through the same range.
Bw w vss V = st(v(phi,vss) - 7.65, 0.01)
Bcl cl vss V = lv(v(refr,vss))*st(v(psi,vss) - 0.35, 0.01)*st(4 - v(psi,vss), 0.01)
* half a cycle after REF's edge fb falls and phi is set to psi. fb must outlast sel, because falling
* with sel it cleared the PFD's arbiters before the late flop sampled them (late 1 at every skew).
Bhc hc vss V = lv(v(refr,vss))*st(v(psi,vss) - 0.5, 0.01)*st(4 - v(psi,vss), 0.01)
* psi, cycles since REF's injected edge (1 V a cycle), held at 0 while REF is low in a window or a
* hold. A 0.2 ps reset rang under the trapezoidal rule at a 5 ps step.
Cpsi psi vss 1p
Bpsi vss psi I = 1e-3*v(fr,vss) - 0.5*v(psi,vss)*(1 - lv(v(refr,vss)))*or2(v(w,vss), v(q,vss))
* phi, the ring's own phase, free in the window so that fb rises at the 8th edge even after REF
Cphi phi vss 1p
Bphi vss phi I = 1e-3*v(fr,vss) - 0.2*(v(phi,vss) - v(psi,vss))*or2(v(q,vss), v(hc,vss))
* sel and selr
Bsel sel_i vss V = v(vdd,vss)*or2(lv(v(align,vss)), v(w,vss)*(1 - v(cl,vss))*lv(v(inj_en,vss))*lv(v(rst_n,vss)))
Crlo rlo vss 10f
Brlo vss rlo I = 0.005*(1 - lv(v(sel,vss)))*(v(vdd,vss) - v(refr,vss) - v(rlo,vss))
Bselr selr_i vss V = v(sel,vss)*lv(v(rlo,vss))
* fb and div_clk. fb's edge must be as fast as refr's because both come from one buffer design.
* At twice refr's edge time, late flipped 1.4 ps from the 50 % crossings.
Bfb fb_i vss V = v(vdd,vss)*st(v(phi,vss) - 8, 0.008)*(1 - v(hc,vss))
Bdiv div_i vss V = v(vdd,vss)*st(v(phi,vss) - 4.5, 0.02)*(1 - v(q,vss))
* output RC of about 5 ps. Driven straight from the sources, the loop deck took 26 Newton iterations
* a time point against 2.5.
Rrefr refr_i refr 1k
Rsel sel_i sel 1k
Rselr selr_i selr 1k
Rfb fb_i fb 1k
Rdiv div_i div_clk 1k
Crefr refr vss 5f
Csel sel vss 5f
Cselr selr vss 5f
Cfb fb vss 5f
Cdiv div_clk vss 5f
.ends osc
