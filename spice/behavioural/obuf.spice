* ------------------------------------------------------------------
* obuf.spice: behavioural stand-in of the output buffer
* ------------------------------------------------------------------
* An inverting driver like the transistor chain (out rises when in falls), up to 5 mA into the pad.
* It draws no supply current, so a run on it says nothing about power.
.subckt obuf in out vdd vss
.param ibuf=5m csh=0.5f ish=200u
Bvh vh 0 V = 0.5*v(vdd,vss)
Byi yi 0 V = 0.5*(1 - tanh((v(in,vss) - v(vh))/0.03))
Ba a vss I = -ish*tanh((v(vdd,vss)*v(yi) - v(a,vss))/0.03)
Ca a vss {csh}
Rka a vss 1meg
Bya ya 0 V = 0.5*(1 + tanh((v(a,vss) - v(vh))/0.03))
Bo out vss I = -ibuf*tanh((v(vdd,vss)*v(ya) - v(out,vss))/0.2)
Rko out vss 1meg
.ends obuf
