* div8 (behavioural stand-in, XSPICE digital, every delay set): the select counter, after the
* first cut's measured behaviour (doc/interfaces.md, "Measured (first cut: div8, obuf)").
* clk is tap1 (its rise follows the mux output's rise). A 3-bit counter of clk's rising edges;
* sel is clk's low phase in the count's 8th cycle, delayed by one gate (15 ps): it rises 15 ps
* after clk falls and falls 15 ps after clk rises, so the window is about T/2 wide around the
* ring's 8th edge at the mux input. A time-out (0.9 ns) ends a window that no clk rise ends.
* align forces sel high at once (and holds the count at 0); after align falls, the next rising clk
* edge (the one REF's rising edge produces) releases sel one flop and one gate later and is the
* count's edge 0. rst_n = 0 holds sel low at once and clears the count; inj_en is retimed by a
* flop on clk's rise, so windows are never cut. div_clk is the counter's top bit: the ring / 8.
.subckt div8 clk rst_n inj_en align sel div_clk vdd vss
.model d8_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model d8_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)
.model d8_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model d8_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model d8_inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model d8_gate d_buffer(rise_delay=13p fall_delay=13p input_load=0)
.model d8_tout d_buffer(rise_delay=900p fall_delay=1p input_load=0)
.model d8_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
Aadc [clk rst_n inj_en align] [c rn ie al] d8_adc
* align: set at once, released by the first rising clk edge after align falls
Aal al c al NULL alq alqn d8_ff
Arn rn rst d8_inv
Acr [rst alq] crst d8_or
* inj_en retimed on clk's rise
Aie ie c NULL NULL ieq ieqn d8_ff
* ripple counter of clk's rising edges
Aq0 q0n c NULL crst q0 q0n d8_ff
Aq1 q1n q0n NULL crst q1 q1n d8_ff
Aq2 q2n q1n NULL crst q2 q2n d8_ff
Ac7 [q0 q1 q2] c7 d8_and
* the window: clk's low phase in the count's 8th cycle, one gate later, with a time-out
Acn c cn d8_inv
Aw [c7 cn ieq] w d8_and
Awd w wd d8_gate
Ato wd wto d8_tout
Aton wto wton d8_inv
Aos [wd wton] os d8_and
Aso [os alq] so d8_or
Asel [so rn] seld d8_and
Adac [seld q2] [seldig div_clk] d8_dac
* sel: the digital window, or align at once (an analog OR, so that sel is defined at the operating
* point before any digital event: the ring is then an open delay line), held low by rst_n = 0
.func hl(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/0.02))}
Bsel sel vss V = v(vdd,vss)*max(hl(v(seldig,vss)), hl(v(align,vss)))*hl(v(rst_n,vss))
.ends div8
