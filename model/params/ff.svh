// ------------------------------------------------------------------
// ff.svh: varclk model parameters, fast corner
// ------------------------------------------------------------------

// Sources, each run at this corner unless a line says otherwise:
//   [tuning]    signoff sim signoff/varclk.toml tuning --corner ff (line of the second cut)
//   [cp]        signoff sim signoff/varclk.toml cp --corner ff (pump unit x1.2, C_loop 0.125 pF)
//   [pfd]       signoff sim signoff/varclk.toml pfd --corner ff (first PFD)
//   [div8]      signoff sim signoff/varclk.toml div8 --corner ff (third cut)
//   [line-new]  scratch tuning run at tt of the line with the refr, fb and fbd replicas
//   [estimate]  not measured

// supply
localparam real VDD                  = 0.735      ; // ff corner supply

// vi: I_line = VI_I0 + VI_GM*vc, A and S
localparam real VI_I0                = 1.6144e-04 ; // least-squares fit of I_line over vc 0.125..0.325 V [tuning]
localparam real VI_GM                = 4.1800e-04 ; // same fit (slope)

// rbias: I_ref = I_line/RBIAS_RATIO
localparam real RBIAS_RATIO          = 16.239     ; // I_line 255.6 / I_ref 15.74 uA at vc 0.225 V [cp]

// cp: Icp = G*I_ref*CP_UNIT_PER_IREF*(1 + CP_VC_SLOPE*(vc - CP_VC_CENTRE))
localparam real CP_UNIT_PER_IREF     = 0.04175    ; // Icp/I_ref 1.336 at G = 32, over 32 [cp]
localparam real CP_VC_SLOPE          = 0.0        ; // [estimate] slope not logged: Icp within 0.411 % over 0.10..0.35 V [cp]
localparam real CP_VC_CENTRE         = 0.225      ; // vc of the pump's figures
localparam real CP_TRIM_STEP         = 0.00771    ; // (DN(31) - DN(-32))/63/Icp = (26.04 - 15.82)/63/21.03 uA [cp]
localparam real CP_DN_OFFSET         = -0.0003    ; // DN/UP - 1 at t = 0 [cp]
localparam real CP_LEAKAGE           = 0.0051e-9  ; // out of vc in hold, pump and filter [cp] (sign not logged)

// lf
localparam real LF_C_LOOP            = 0.1000e-12 ; // 0.125 pF * cscale 0.8 (lf netlist), wires on vc left out
localparam real LF_VLO               = 0.1266     ; // preset 1 [cp]
localparam real LF_VMID              = 0.2279     ; // preset 2 [cp]
localparam real LF_VHI               = 0.3291     ; // preset 3 [cp]
localparam real LF_PRESET_TAU        = 5.0e-9     ; // [estimate] from the ladder's current (about 4 uA)

// line: delays as shares of the half period 1/(2f), from REF's rise with sel = 1, band 3, vc 0.225 V
localparam real MUX_REF_SHARE        = 0.1574     ; // REF -> n0 15.2 ps of T/2 = 96.5 ps [tuning]
localparam real MUX_RING_SHARE       = 0.1574     ; // [estimate] n5 -> n0 taken equal to REF -> n0
localparam real TAP1_SHARE           = 0.2548     ; // n0 -> tap1 rise 24.6 ps [tuning]
localparam real TAP4_SHARE           = 0.7478     ; // n0 -> tap4 fall 72.2 ps [tuning]
localparam real FBD_SHARE            = 1.045      ; // n5 rise -> fbd rise 0.50..0.545 T, middle [line-new]
localparam real REPLICA_BUFFER_DELAY = 14.36e-12  ; // refr - n0 at tt: REF -> refr 40.8 - REF -> n0 23.8 ps [line-new], [estimate] scaled by REF -> n0 15.2/18.0 ps
localparam real REPLICA_SKEW         = 0.0        ; // refr - fb at the mux null -0.36..-0.06 ps at tt [line-new], taken as 0

// pfd
localparam real PFD_DELAY            = 13.13e-12  ; // input edge -> up/dn 15.5 ps at tt [pfd], also sel fall -> clear [estimate], [estimate] scaled by the reset 27.1/32.0 ps
localparam real PFD_RESET            = 27.1e-12   ; // reset (overlap) pulse [pfd]
localparam real PFD_WINDOW           = 13.50e-12  ; // inwin half-width W [pfd] (the new PFD aims at 6..12 ps)
localparam real PFD_LATE_OFFSET      = 0.0        ; // late flips between -0.25 and 0 ps of skew [pfd]
localparam real PFD_ARBITER_DELAY    = 16.9e-12   ; // sel fall -> late, inwin 20 ps at tt [pfd], [estimate] scaled as PFD_DELAY

// div8
localparam real DIV8_OPEN_DELAY      = 6.8e-12    ; // tap1 fall -> sel rise [div8], also align -> sel [estimate]
localparam real DIV8_CLOSE_DELAY     = 6.8e-12    ; // tap1 rise -> sel fall [div8], also fbd -> sel [estimate]
localparam real DIV8_RELEASE_DELAY   = 6.9e-12    ; // tap1 rise -> ALIGN release [div8]
localparam real DIV8_CLOCK_DELAY     = 11.5e-12   ; // [estimate] tap1 rise -> div_clk, one buffered flop

// obuf
localparam real OBUF_DELAY           = 25.3e-12   ; // [estimate] tap4 fall -> clkout rise, five inverters into 150 fF

// line: f(vc, band) in Hz, vi + rbias + line free-running [tuning]
localparam real F_BAND0_VC100        = 6.954e9;
localparam real F_BAND0_VC125        = 7.209e9;
localparam real F_BAND0_VC150        = 7.455e9;
localparam real F_BAND0_VC175        = 7.693e9;
localparam real F_BAND0_VC200        = 7.924e9;
localparam real F_BAND0_VC225        = 8.146e9;
localparam real F_BAND0_VC250        = 8.361e9;
localparam real F_BAND0_VC275        = 8.571e9;
localparam real F_BAND0_VC300        = 8.773e9;
localparam real F_BAND0_VC325        = 8.968e9;
localparam real F_BAND0_VC350        = 9.156e9;
localparam real F_BAND1_VC100        = 5.790e9;
localparam real F_BAND1_VC125        = 6.021e9;
localparam real F_BAND1_VC150        = 6.247e9;
localparam real F_BAND1_VC175        = 6.465e9;
localparam real F_BAND1_VC200        = 6.677e9;
localparam real F_BAND1_VC225        = 6.883e9;
localparam real F_BAND1_VC250        = 7.084e9;
localparam real F_BAND1_VC275        = 7.278e9;
localparam real F_BAND1_VC300        = 7.468e9;
localparam real F_BAND1_VC325        = 7.652e9;
localparam real F_BAND1_VC350        = 7.830e9;
localparam real F_BAND2_VC100        = 5.017e9;
localparam real F_BAND2_VC125        = 5.225e9;
localparam real F_BAND2_VC150        = 5.428e9;
localparam real F_BAND2_VC175        = 5.627e9;
localparam real F_BAND2_VC200        = 5.819e9;
localparam real F_BAND2_VC225        = 6.007e9;
localparam real F_BAND2_VC250        = 6.190e9;
localparam real F_BAND2_VC275        = 6.368e9;
localparam real F_BAND2_VC300        = 6.542e9;
localparam real F_BAND2_VC325        = 6.709e9;
localparam real F_BAND2_VC350        = 6.873e9;
localparam real F_BAND3_VC100        = 4.300e9;
localparam real F_BAND3_VC125        = 4.484e9;
localparam real F_BAND3_VC150        = 4.664e9;
localparam real F_BAND3_VC175        = 4.840e9;
localparam real F_BAND3_VC200        = 5.012e9;
localparam real F_BAND3_VC225        = 5.179e9;
localparam real F_BAND3_VC250        = 5.343e9;
localparam real F_BAND3_VC275        = 5.502e9;
localparam real F_BAND3_VC300        = 5.658e9;
localparam real F_BAND3_VC325        = 5.809e9;
localparam real F_BAND3_VC350        = 5.957e9;
localparam real F_BAND4_VC100        = 3.921e9;
localparam real F_BAND4_VC125        = 4.090e9;
localparam real F_BAND4_VC150        = 4.256e9;
localparam real F_BAND4_VC175        = 4.418e9;
localparam real F_BAND4_VC200        = 4.576e9;
localparam real F_BAND4_VC225        = 4.731e9;
localparam real F_BAND4_VC250        = 4.882e9;
localparam real F_BAND4_VC275        = 5.029e9;
localparam real F_BAND4_VC300        = 5.173e9;
localparam real F_BAND4_VC325        = 5.314e9;
localparam real F_BAND4_VC350        = 5.450e9;
localparam real F_BAND5_VC100        = 3.452e9;
localparam real F_BAND5_VC125        = 3.604e9;
localparam real F_BAND5_VC150        = 3.752e9;
localparam real F_BAND5_VC175        = 3.896e9;
localparam real F_BAND5_VC200        = 4.038e9;
localparam real F_BAND5_VC225        = 4.177e9;
localparam real F_BAND5_VC250        = 4.312e9;
localparam real F_BAND5_VC275        = 4.445e9;
localparam real F_BAND5_VC300        = 4.575e9;
localparam real F_BAND5_VC325        = 4.701e9;
localparam real F_BAND5_VC350        = 4.824e9;
localparam real F_BAND6_VC100        = 3.137e9;
localparam real F_BAND6_VC125        = 3.275e9;
localparam real F_BAND6_VC150        = 3.410e9;
localparam real F_BAND6_VC175        = 3.543e9;
localparam real F_BAND6_VC200        = 3.673e9;
localparam real F_BAND6_VC225        = 3.799e9;
localparam real F_BAND6_VC250        = 3.924e9;
localparam real F_BAND6_VC275        = 4.045e9;
localparam real F_BAND6_VC300        = 4.164e9;
localparam real F_BAND6_VC325        = 4.281e9;
localparam real F_BAND6_VC350        = 4.394e9;
localparam real F_BAND7_VC100        = 2.822e9;
localparam real F_BAND7_VC125        = 2.948e9;
localparam real F_BAND7_VC150        = 3.070e9;
localparam real F_BAND7_VC175        = 3.190e9;
localparam real F_BAND7_VC200        = 3.308e9;
localparam real F_BAND7_VC225        = 3.423e9;
localparam real F_BAND7_VC250        = 3.536e9;
localparam real F_BAND7_VC275        = 3.647e9;
localparam real F_BAND7_VC300        = 3.756e9;
localparam real F_BAND7_VC325        = 3.861e9;
localparam real F_BAND7_VC350        = 3.965e9;
