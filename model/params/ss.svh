// ------------------------------------------------------------------
// ss.svh: varclk model parameters, slow corner
// ------------------------------------------------------------------

// Sources, each run at this corner unless a line says otherwise:
//   [tuning]    signoff sim signoff/varclk.toml tuning --corner ss (line of the second cut)
//   [cp]        signoff sim signoff/varclk.toml cp --corner ss (pump unit x1.2, C_loop 0.125 pF)
//   [pfd]       signoff sim signoff/varclk.toml pfd --corner ss (first PFD)
//   [div8]      signoff sim signoff/varclk.toml div8 --corner ss (third cut)
//   [line-new]  scratch tuning run at tt of the line with the refr, fb and fbd replicas
//   [estimate]  not measured

// supply
localparam real VDD                  = 0.665      ; // ss corner supply

// vi: I_line = VI_I0 + VI_GM*vc, A and S
localparam real VI_I0                = 7.2329e-05 ; // least-squares fit of I_line over vc 0.125..0.325 V [tuning]
localparam real VI_GM                = 2.5093e-04 ; // same fit (slope)

// rbias: I_ref = I_line/RBIAS_RATIO
localparam real RBIAS_RATIO          = 15.843     ; // I_line 128.8 / I_ref 8.13 uA at vc 0.225 V [cp]

// cp: Icp = G*I_ref*CP_UNIT_PER_IREF*(1 + CP_VC_SLOPE*(vc - CP_VC_CENTRE))
localparam real CP_UNIT_PER_IREF     = 0.04372    ; // Icp/I_ref 1.399 at G = 32, over 32 [cp]
localparam real CP_VC_SLOPE          = 0.0        ; // [estimate] slope not logged: Icp within 1.422 % over 0.10..0.35 V [cp]
localparam real CP_VC_CENTRE         = 0.225      ; // vc of the pump's figures
localparam real CP_TRIM_STEP         = 0.00769    ; // (DN(31) - DN(-32))/63/Icp = (14.07 - 8.56)/63/11.37 uA [cp]
localparam real CP_DN_OFFSET         = 0.0001     ; // DN/UP - 1 at t = 0 [cp]
localparam real CP_LEAKAGE           = 0.1070e-9  ; // out of vc in hold, pump and filter [cp] (sign not logged)

// lf
localparam real LF_C_LOOP            = 0.1500e-12 ; // 0.125 pF * cscale 1.2 (lf netlist), wires on vc left out
localparam real LF_VLO               = 0.1258     ; // preset 1 [cp]
localparam real LF_VMID              = 0.2265     ; // preset 2 [cp]
localparam real LF_VHI               = 0.3272     ; // preset 3 [cp]
localparam real LF_PRESET_TAU        = 5.0e-9     ; // [estimate] from the ladder's current (about 4 uA)

// line: delays as shares of the half period 1/(2f), from REF's rise with sel = 1, band 3, vc 0.225 V
localparam real MUX_REF_SHARE        = 0.1509     ; // REF -> n0 22.8 ps of T/2 = 151.1 ps [tuning]
localparam real MUX_RING_SHARE       = 0.1509     ; // [estimate] n5 -> n0 taken equal to REF -> n0
localparam real TAP1_SHARE           = 0.2569     ; // n0 -> tap1 rise 38.8 ps [tuning]
localparam real TAP4_SHARE           = 0.7461     ; // n0 -> tap4 fall 112.7 ps [tuning]
localparam real FBD_SHARE            = 1.045      ; // n5 rise -> fbd rise 0.50..0.545 T, middle [line-new]
localparam real REPLICA_BUFFER_DELAY = 21.53e-12  ; // refr - n0 at tt: REF -> refr 40.8 - REF -> n0 23.8 ps [line-new], [estimate] scaled by REF -> n0 22.8/18.0 ps
localparam real REPLICA_SKEW         = 0.0        ; // refr - fb at the mux null -0.36..-0.06 ps at tt [line-new], taken as 0

// pfd
localparam real PFD_DELAY            = 18.31e-12  ; // input edge -> up/dn 15.5 ps at tt [pfd], also sel fall -> clear [estimate], [estimate] scaled by the reset 37.8/32.0 ps
localparam real PFD_RESET            = 37.8e-12   ; // reset (overlap) pulse [pfd]
localparam real PFD_WINDOW           = 26.00e-12  ; // inwin half-width W [pfd] (the new PFD aims at 6..12 ps)
localparam real PFD_LATE_OFFSET      = 0.0        ; // late flips between -0.25 and 0 ps of skew [pfd]
localparam real PFD_ARBITER_DELAY    = 23.6e-12   ; // sel fall -> late, inwin 20 ps at tt [pfd], [estimate] scaled as PFD_DELAY

// div8
localparam real DIV8_OPEN_DELAY      = 12.4e-12   ; // tap1 fall -> sel rise [div8], also align -> sel [estimate]
localparam real DIV8_CLOSE_DELAY     = 11.4e-12   ; // tap1 rise -> sel fall [div8], also fbd -> sel [estimate]
localparam real DIV8_RELEASE_DELAY   = 11.4e-12   ; // tap1 rise -> ALIGN release [div8]
localparam real DIV8_CLOCK_DELAY     = 20.9e-12   ; // [estimate] tap1 rise -> div_clk, one buffered flop

// obuf
localparam real OBUF_DELAY           = 38.0e-12   ; // [estimate] tap4 fall -> clkout rise, five inverters into 150 fF

// line: f(vc, band) in Hz, vi + rbias + line free-running [tuning]
localparam real F_BAND0_VC100        = 4.280e9;
localparam real F_BAND0_VC125        = 4.448e9;
localparam real F_BAND0_VC150        = 4.621e9;
localparam real F_BAND0_VC175        = 4.790e9;
localparam real F_BAND0_VC200        = 4.953e9;
localparam real F_BAND0_VC225        = 5.109e9;
localparam real F_BAND0_VC250        = 5.257e9;
localparam real F_BAND0_VC275        = 5.397e9;
localparam real F_BAND0_VC300        = 5.530e9;
localparam real F_BAND0_VC325        = 5.656e9;
localparam real F_BAND0_VC350        = 5.775e9;
localparam real F_BAND1_VC100        = 3.564e9;
localparam real F_BAND1_VC125        = 3.717e9;
localparam real F_BAND1_VC150        = 3.876e9;
localparam real F_BAND1_VC175        = 4.033e9;
localparam real F_BAND1_VC200        = 4.184e9;
localparam real F_BAND1_VC225        = 4.329e9;
localparam real F_BAND1_VC250        = 4.468e9;
localparam real F_BAND1_VC275        = 4.601e9;
localparam real F_BAND1_VC300        = 4.727e9;
localparam real F_BAND1_VC325        = 4.846e9;
localparam real F_BAND1_VC350        = 4.959e9;
localparam real F_BAND2_VC100        = 3.139e9;
localparam real F_BAND2_VC125        = 3.279e9;
localparam real F_BAND2_VC150        = 3.424e9;
localparam real F_BAND2_VC175        = 3.567e9;
localparam real F_BAND2_VC200        = 3.707e9;
localparam real F_BAND2_VC225        = 3.841e9;
localparam real F_BAND2_VC250        = 3.969e9;
localparam real F_BAND2_VC275        = 4.091e9;
localparam real F_BAND2_VC300        = 4.208e9;
localparam real F_BAND2_VC325        = 4.319e9;
localparam real F_BAND2_VC350        = 4.424e9;
localparam real F_BAND3_VC100        = 2.685e9;
localparam real F_BAND3_VC125        = 2.809e9;
localparam real F_BAND3_VC150        = 2.938e9;
localparam real F_BAND3_VC175        = 3.065e9;
localparam real F_BAND3_VC200        = 3.190e9;
localparam real F_BAND3_VC225        = 3.310e9;
localparam real F_BAND3_VC250        = 3.425e9;
localparam real F_BAND3_VC275        = 3.536e9;
localparam real F_BAND3_VC300        = 3.642e9;
localparam real F_BAND3_VC325        = 3.742e9;
localparam real F_BAND3_VC350        = 3.838e9;
localparam real F_BAND4_VC100        = 2.520e9;
localparam real F_BAND4_VC125        = 2.637e9;
localparam real F_BAND4_VC150        = 2.758e9;
localparam real F_BAND4_VC175        = 2.878e9;
localparam real F_BAND4_VC200        = 2.995e9;
localparam real F_BAND4_VC225        = 3.109e9;
localparam real F_BAND4_VC250        = 3.217e9;
localparam real F_BAND4_VC275        = 3.322e9;
localparam real F_BAND4_VC300        = 3.422e9;
localparam real F_BAND4_VC325        = 3.517e9;
localparam real F_BAND4_VC350        = 3.607e9;
localparam real F_BAND5_VC100        = 2.211e9;
localparam real F_BAND5_VC125        = 2.314e9;
localparam real F_BAND5_VC150        = 2.422e9;
localparam real F_BAND5_VC175        = 2.530e9;
localparam real F_BAND5_VC200        = 2.635e9;
localparam real F_BAND5_VC225        = 2.737e9;
localparam real F_BAND5_VC250        = 2.835e9;
localparam real F_BAND5_VC275        = 2.930e9;
localparam real F_BAND5_VC300        = 3.020e9;
localparam real F_BAND5_VC325        = 3.106e9;
localparam real F_BAND5_VC350        = 3.189e9;
localparam real F_BAND6_VC100        = 2.028e9;
localparam real F_BAND6_VC125        = 2.124e9;
localparam real F_BAND6_VC150        = 2.224e9;
localparam real F_BAND6_VC175        = 2.324e9;
localparam real F_BAND6_VC200        = 2.421e9;
localparam real F_BAND6_VC225        = 2.515e9;
localparam real F_BAND6_VC250        = 2.606e9;
localparam real F_BAND6_VC275        = 2.694e9;
localparam real F_BAND6_VC300        = 2.777e9;
localparam real F_BAND6_VC325        = 2.858e9;
localparam real F_BAND6_VC350        = 2.934e9;
localparam real F_BAND7_VC100        = 1.818e9;
localparam real F_BAND7_VC125        = 1.904e9;
localparam real F_BAND7_VC150        = 1.995e9;
localparam real F_BAND7_VC175        = 2.085e9;
localparam real F_BAND7_VC200        = 2.173e9;
localparam real F_BAND7_VC225        = 2.259e9;
localparam real F_BAND7_VC250        = 2.342e9;
localparam real F_BAND7_VC275        = 2.422e9;
localparam real F_BAND7_VC300        = 2.498e9;
localparam real F_BAND7_VC325        = 2.572e9;
localparam real F_BAND7_VC350        = 2.642e9;
