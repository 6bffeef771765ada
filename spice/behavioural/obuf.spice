* obuf (behavioural stand-in): a non-inverting driver into the pad: one sharp gate, then an output
* stage that drives the pad toward its level with up to 5 mA (about 40 ohm near it). It draws no
* supply current: this stand-in says nothing about power. The polarity of the transistor chain is
* the obuf helper's; the loop bench measures CLKOUT's rising edges either way.
.subckt obuf in out vdd vss
.param ibuf=5m csh=0.5f ish=200u
Bvh vh 0 V = 0.5*v(vdd,vss)
Byi yi 0 V = 0.5*(1 + tanh((v(in,vss) - v(vh))/0.03))
Ba a vss I = -ish*tanh((v(vdd,vss)*v(yi) - v(a,vss))/0.03)
Ca a vss {csh}
Rka a vss 1meg
Bya ya 0 V = 0.5*(1 + tanh((v(a,vss) - v(vh))/0.03))
Bo out vss I = -ibuf*tanh((v(vdd,vss)*v(ya) - v(out,vss))/0.2)
Rko out vss 1meg
.ends obuf
