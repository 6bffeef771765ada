* ------------------------------------------------------------------
* lf.spice: behavioural stand-in of the loop capacitor and presets
* ------------------------------------------------------------------
* Presets 1, 2, 3 tie vc through 1 kohm to vlo 0.125, vmid 0.225 and vhi 0.325 V.
.subckt lf vc preset1 preset0 vdd vss
Cloop vc vss {0.125p*cscale}
* h(x): logic level of a pin, smooth over +-20 mV around vdd/2
.func hl(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.02))}
Bpre vc vss I = ( (1-hl(v(preset1,vss)))*hl(v(preset0,vss))*(v(vc,vss)-0.125)
+ + hl(v(preset1,vss))*(1-hl(v(preset0,vss)))*(v(vc,vss)-0.225)
+ + hl(v(preset1,vss))*hl(v(preset0,vss))*(v(vc,vss)-0.325) ) / 1k
.ends lf
