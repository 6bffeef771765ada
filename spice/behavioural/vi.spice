* vi (behavioural stand-in): the plan's linear V-to-I converter, I_line = (I0 + Gm*vc)/rscale.
* For closing the loop before the transistor block lands; same subcircuit name and ports as
* doc/interfaces.md. Plan numbers (architecture, Loop): Gm = 0.5 mS, I_line 0.35 to 0.45 mA over
* vc 0.125 to 0.325 V at tt, all of it set by the converter's resistor, so it moves 1/R (rscale).
.subckt vi vc iline vdd vss
.param i0_vi=0.2875m gm_vi=0.5m
* the current leaves vdd and enters iline; it fades within 50 mV of vdd (the output's compliance)
Bline vdd iline I = (i0_vi + gm_vi*v(vc,vss))/rscale * tanh(max(v(vdd,iline),0)/0.05)
.ends vi
