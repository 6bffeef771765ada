// ------------------------------------------------------------------
// tt.svh: varclk model parameters, typical corner
// ------------------------------------------------------------------

// Sources, each run at this corner unless a line says otherwise:
//   [tuning]    signoff sim signoff/varclk.toml tuning --corner tt (line of the second cut)
//   [cp]        signoff sim signoff/varclk.toml cp --corner tt (pump unit x1.2, C_loop 0.125 pF)
//   [pfd]       signoff sim signoff/varclk.toml pfd --corner tt (first PFD)
//   [div8]      signoff sim signoff/varclk.toml div8 --corner tt (third cut)
//   [line-new]  scratch tuning run at tt of the line with the refr, fb and fbd replicas
//   [estimate]  not measured

// supply
localparam real VDD                  = 0.700      ; // tt corner supply

// vi: I_line = VI_I0 + VI_GM*vc, A and S
localparam real VI_I0                = 1.1089e-04 ; // least-squares fit of I_line over vc 0.125..0.325 V [tuning]
localparam real VI_GM                = 3.2087e-04 ; // same fit (slope)

// rbias: I_ref = I_line/RBIAS_RATIO
localparam real RBIAS_RATIO          = 16.227     ; // I_line 183.2 / I_ref 11.29 uA at vc 0.225 V [cp]

// cp: Icp = G*I_ref*CP_UNIT_PER_IREF*(1 + CP_VC_SLOPE*(vc - CP_VC_CENTRE))
localparam real CP_UNIT_PER_IREF     = 0.04203    ; // Icp/I_ref 1.345 at G = 32, over 32 [cp]
localparam real CP_VC_SLOPE          = 0.0        ; // [estimate] slope not logged: Icp within 0.67 % over 0.10..0.35 V [cp]
localparam real CP_VC_CENTRE         = 0.225      ; // vc of the pump's figures
localparam real CP_TRIM_STEP         = 0.00772    ; // (DN(31) - DN(-32))/63/Icp = (18.8 - 11.42)/63/15.18 uA [cp]
localparam real CP_DN_OFFSET         = -0.0001    ; // DN/UP - 1 at t = 0 [cp]
localparam real CP_LEAKAGE           = 0.0068e-9  ; // out of vc in hold, pump and filter [cp] (sign not logged)

// lf
localparam real LF_C_LOOP            = 0.1250e-12 ; // 0.125 pF * cscale 1.0 (lf netlist), wires on vc left out
localparam real LF_VLO               = 0.1234     ; // preset 1 [cp]
localparam real LF_VMID              = 0.2222     ; // preset 2 [cp]
localparam real LF_VHI               = 0.3210     ; // preset 3 [cp]
localparam real LF_PRESET_TAU        = 5.0e-9     ; // [estimate] from the ladder's current (about 4 uA)

// line: delays as shares of the half period 1/(2f), from REF's rise with sel = 1, band 3, vc 0.225 V
localparam real MUX_REF_SHARE        = 0.1534     ; // REF -> n0 18.0 ps of T/2 = 117.4 ps [tuning]
localparam real MUX_RING_SHARE       = 0.1534     ; // [estimate] n5 -> n0 taken equal to REF -> n0
localparam real TAP1_SHARE           = 0.2573     ; // n0 -> tap1 rise 30.2 ps [tuning]
localparam real TAP4_SHARE           = 0.7489     ; // n0 -> tap4 fall 87.9 ps [tuning]
localparam real FBD_SHARE            = 1.045      ; // n5 rise -> fbd rise 0.50..0.545 T, middle [line-new]
localparam real REPLICA_BUFFER_DELAY = 17.00e-12  ; // refr - n0 at tt: REF -> refr 40.8 - REF -> n0 23.8 ps [line-new]
localparam real REPLICA_SKEW         = 0.0        ; // refr - fb at the mux null -0.36..-0.06 ps at tt [line-new], taken as 0

// pfd
localparam real PFD_DELAY            = 15.50e-12  ; // input edge -> up/dn 15.5 ps at tt [pfd], also sel fall -> clear [estimate]
localparam real PFD_RESET            = 32.0e-12   ; // reset (overlap) pulse [pfd]
localparam real PFD_WINDOW           = 18.25e-12  ; // inwin half-width W [pfd] (the new PFD aims at 6..12 ps)
localparam real PFD_LATE_OFFSET      = 0.0        ; // late flips between -0.25 and 0 ps of skew [pfd]
localparam real PFD_ARBITER_DELAY    = 20.0e-12   ; // sel fall -> late, inwin 20 ps at tt [pfd]

// div8
localparam real DIV8_OPEN_DELAY      = 8.9e-12    ; // tap1 fall -> sel rise [div8], also align -> sel [estimate]
localparam real DIV8_CLOSE_DELAY     = 8.6e-12    ; // tap1 rise -> sel fall [div8], also fbd -> sel [estimate]
localparam real DIV8_RELEASE_DELAY   = 8.7e-12    ; // tap1 rise -> ALIGN release [div8]
localparam real DIV8_CLOCK_DELAY     = 15.0e-12   ; // [estimate] tap1 rise -> div_clk, one buffered flop

// obuf
localparam real OBUF_DELAY           = 30.0e-12   ; // [estimate] tap4 fall -> clkout rise, five inverters into 150 fF

// line: f(vc, band) in Hz, vi + rbias + line free-running [tuning]
localparam real F_BAND0_VC100        = 5.619e9;
localparam real F_BAND0_VC125        = 5.838e9;
localparam real F_BAND0_VC150        = 6.048e9;
localparam real F_BAND0_VC175        = 6.251e9;
localparam real F_BAND0_VC200        = 6.445e9;
localparam real F_BAND0_VC225        = 6.631e9;
localparam real F_BAND0_VC250        = 6.810e9;
localparam real F_BAND0_VC275        = 6.982e9;
localparam real F_BAND0_VC300        = 7.147e9;
localparam real F_BAND0_VC325        = 7.305e9;
localparam real F_BAND0_VC350        = 7.456e9;
localparam real F_BAND1_VC100        = 4.681e9;
localparam real F_BAND1_VC125        = 4.881e9;
localparam real F_BAND1_VC150        = 5.074e9;
localparam real F_BAND1_VC175        = 5.260e9;
localparam real F_BAND1_VC200        = 5.441e9;
localparam real F_BAND1_VC225        = 5.615e9;
localparam real F_BAND1_VC250        = 5.782e9;
localparam real F_BAND1_VC275        = 5.944e9;
localparam real F_BAND1_VC300        = 6.099e9;
localparam real F_BAND1_VC325        = 6.249e9;
localparam real F_BAND1_VC350        = 6.392e9;
localparam real F_BAND2_VC100        = 4.091e9;
localparam real F_BAND2_VC125        = 4.273e9;
localparam real F_BAND2_VC150        = 4.449e9;
localparam real F_BAND2_VC175        = 4.619e9;
localparam real F_BAND2_VC200        = 4.784e9;
localparam real F_BAND2_VC225        = 4.943e9;
localparam real F_BAND2_VC250        = 5.097e9;
localparam real F_BAND2_VC275        = 5.246e9;
localparam real F_BAND2_VC300        = 5.390e9;
localparam real F_BAND2_VC325        = 5.528e9;
localparam real F_BAND2_VC350        = 5.660e9;
localparam real F_BAND3_VC100        = 3.501e9;
localparam real F_BAND3_VC125        = 3.662e9;
localparam real F_BAND3_VC150        = 3.819e9;
localparam real F_BAND3_VC175        = 3.970e9;
localparam real F_BAND3_VC200        = 4.118e9;
localparam real F_BAND3_VC225        = 4.260e9;
localparam real F_BAND3_VC250        = 4.399e9;
localparam real F_BAND3_VC275        = 4.532e9;
localparam real F_BAND3_VC300        = 4.662e9;
localparam real F_BAND3_VC325        = 4.787e9;
localparam real F_BAND3_VC350        = 4.907e9;
localparam real F_BAND4_VC100        = 3.238e9;
localparam real F_BAND4_VC125        = 3.388e9;
localparam real F_BAND4_VC150        = 3.534e9;
localparam real F_BAND4_VC175        = 3.675e9;
localparam real F_BAND4_VC200        = 3.813e9;
localparam real F_BAND4_VC225        = 3.946e9;
localparam real F_BAND4_VC250        = 4.075e9;
localparam real F_BAND4_VC275        = 4.200e9;
localparam real F_BAND4_VC300        = 4.322e9;
localparam real F_BAND4_VC325        = 4.439e9;
localparam real F_BAND4_VC350        = 4.551e9;
localparam real F_BAND5_VC100        = 2.843e9;
localparam real F_BAND5_VC125        = 2.977e9;
localparam real F_BAND5_VC150        = 3.107e9;
localparam real F_BAND5_VC175        = 3.234e9;
localparam real F_BAND5_VC200        = 3.357e9;
localparam real F_BAND5_VC225        = 3.477e9;
localparam real F_BAND5_VC250        = 3.593e9;
localparam real F_BAND5_VC275        = 3.706e9;
localparam real F_BAND5_VC300        = 3.815e9;
localparam real F_BAND5_VC325        = 3.921e9;
localparam real F_BAND5_VC350        = 4.023e9;
localparam real F_BAND6_VC100        = 2.594e9;
localparam real F_BAND6_VC125        = 2.717e9;
localparam real F_BAND6_VC150        = 2.837e9;
localparam real F_BAND6_VC175        = 2.953e9;
localparam real F_BAND6_VC200        = 3.066e9;
localparam real F_BAND6_VC225        = 3.176e9;
localparam real F_BAND6_VC250        = 3.284e9;
localparam real F_BAND6_VC275        = 3.388e9;
localparam real F_BAND6_VC300        = 3.489e9;
localparam real F_BAND6_VC325        = 3.587e9;
localparam real F_BAND6_VC350        = 3.681e9;
localparam real F_BAND7_VC100        = 2.328e9;
localparam real F_BAND7_VC125        = 2.438e9;
localparam real F_BAND7_VC150        = 2.547e9;
localparam real F_BAND7_VC175        = 2.652e9;
localparam real F_BAND7_VC200        = 2.755e9;
localparam real F_BAND7_VC225        = 2.855e9;
localparam real F_BAND7_VC250        = 2.953e9;
localparam real F_BAND7_VC275        = 3.048e9;
localparam real F_BAND7_VC300        = 3.140e9;
localparam real F_BAND7_VC325        = 3.229e9;
localparam real F_BAND7_VC350        = 3.315e9;
