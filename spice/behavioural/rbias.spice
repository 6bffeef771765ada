* rbias (behavioural stand-in): the replica bias, as the stand-ins' own bias code.
* iline is held at a linearised diode, V = 0.30 V + 250 ohm * I_line (about 0.4 V at 0.4 mA);
* vbn carries that voltage and vbp = vdd - vbn, so the stand-in line reads I_line back from either
* (I = (vbn - 0.30 V)/250 ohm). These levels mean nothing to a transistor line: swap rbias and line
* together. icp_ref: I_line/16 sourced into the pump's diode (doc/interfaces.md).
.subckt rbias iline vbp vbn icp_ref vdd vss
Vsense iline d 0
Rdio d o 250
Vdio o vss 0.30
Evbn vbn vss d vss 1
Evbp vbp vss vdd d 1
* I_ref = I_line/16 into icp_ref, fading within 50 mV of vdd
Bref vdd icp_ref I = i(Vsense)/16 * tanh(max(v(vdd,icp_ref),0)/0.05)
.ends rbias
