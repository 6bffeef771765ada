* pfd (behavioural stand-in, XSPICE digital, every delay set): the gated tri-state PFD.
* ref and fb are gated by sel through identical AND gates; UP is set by the gated ref edge, DN by
* the gated fb edge, both cleared 30 ps after both are high (the reset pulse) and held clear while
* sel is low (cleared at sel's fall). late: fb not yet high at ref's edge. inwin: ref high when
* fb + W arrives and fb high when ref + W arrives, W = 20 ps. miss: no ref edge in the window.
* late, inwin, miss are latched at sel's fall. A kick request's rise becomes one pump pulse
* kick_up/kick_dn exactly one REF period long (REF rising edge to REF rising edge).
* The analog-to-digital bridges act at the simulator's time points: an edge is late by up to one
* time step (1 ps in the loop bench's last cycles).
.subckt pfd ref fb sel up dn late inwin miss kick_req1 kick_req0 kick_up kick_dn vdd vss
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=10p t_fall=10p)
.model pfd_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_clr d_buffer(rise_delay=5p fall_delay=5p input_load=0)
.model pfd_rst d_buffer(rise_delay=30p fall_delay=30p input_load=0)
.model pfd_win d_buffer(rise_delay=20p fall_delay=20p input_load=0)
.model pfd_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pfd_one d_pullup(load=0)
Aadc [ref fb sel kick_req1 kick_req0] [r f s kr1 kr0] pfd_adc
Aone one pfd_one
* identical gates for ref and fb
Agr [r s] rg pfd_and
Agf [f s] fg pfd_and
Asb s sb pfd_inv
Asbd sb sbd pfd_clr
* tri-state PFD with a 30 ps reset delay
Aup one rg NULL rst upq upn pfd_ff
Adn one fg NULL rst dnq dnn pfd_ff
Aboth [upq dnq] both pfd_and
Abd both bothd pfd_rst
Arst [bothd sbd] rst pfd_or
* late: fb not yet high at ref's edge; latched at sel's fall
Afgn fg fgn pfd_inv
Alt fgn rg NULL sbd lq lqn pfd_ff
Alo lq sb NULL NULL lateq laten pfd_ff
* inwin: |ref - fb| < W
Afw fg fgw pfd_win
Arw rg rgw pfd_win
Aia rg fgw NULL sbd aq aqn pfd_ff
Aib fg rgw NULL sbd bq bqn pfd_ff
Aab [aq bq] ab pfd_and
Aio ab sb NULL NULL inwq inwn pfd_ff
* miss: no gated ref edge in the window
Asn one rg NULL sbd seen seenn pfd_ff
Amo seenn sb NULL NULL missq missn pfd_ff
* kicks: one REF period from the first REF rising edge after a request rises
Ak1a kr1 r NULL NULL k1a k1an pfd_ff
Ak1b k1a r NULL NULL k1b k1bn pfd_ff
Ak1 [k1a k1bn] ku pfd_and
Ak0a kr0 r NULL NULL k0a k0an pfd_ff
Ak0b k0a r NULL NULL k0b k0bn pfd_ff
Ak0 [k0a k0bn] kd pfd_and
Adac [upq dnq lateq inwq missq ku kd] [up dn late inwin miss kick_up kick_dn] pfd_dac
.ends pfd
