v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rbias: replica bias of a line stage} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=iline}
C {opin.sym} 0 40 0 0 {name=p2 lab=vbp}
C {opin.sym} 0 80 0 0 {name=p3 lab=vbn}
C {opin.sym} 0 120 0 0 {name=p4 lab=icp_ref}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 300 0 0 0 {name=NA l=42n nfin=30 why="diode taking I_line: iline sits near 0.37-0.40 V"}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=iline}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=iline}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {nfet.sym} 560 0 0 0 {name=NB l=42n nfin=6 why="copy, b/a = 6/30: I_line/5 into the PMOS diode"}
C {lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=iline}
C {lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 820 0 0 0 {name=PB l=42n nfin=46 why="PMOS diode: vbp, as wide as the replica's pull-up"}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 0 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {pfet.sym} 300 200 0 0 {name=PC l=42n nfin=46 why="replica pull-up, 46 fins: balances the line (48) at vdd/2, not at vbn"}
C {lab_pin.sym} 320 230 0 0 {name=l13 sig_type=std_logic lab=pc}
C {lab_pin.sym} 280 200 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 200 0 0 {name=PCW l=21n nfin=6 why="replica stage: pull-up switch held on"}
C {lab_pin.sym} 580 230 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 170 0 0 {name=l19 sig_type=std_logic lab=pc}
C {lab_pin.sym} 580 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 200 0 0 {name=NCW l=21n nfin=4 why="replica stage: pull-down switch held on"}
C {lab_pin.sym} 840 170 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 230 0 0 {name=l23 sig_type=std_logic lab=nc}
C {lab_pin.sym} 840 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 200 0 0 {name=NC l=42n nfin=32 why="replica stage: pull-down starve, gate on the output: vbn where pull-down = pull-up"}
C {lab_pin.sym} 1100 170 0 0 {name=l25 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1060 200 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {pfet.sym} 300 400 0 0 {name=PR l=42n nfin=14 why="5/16 of the replica's pull-up (I_line/5): I_ref = I_line/16 for the pump"}
C {lab_pin.sym} 320 430 0 0 {name=l29 sig_type=std_logic lab=pr}
C {lab_pin.sym} 280 400 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 400 0 0 {name=PRW l=21n nfin=2 why="switch replica: PR sees about the line's VDS"}
C {lab_pin.sym} 580 430 0 0 {name=l33 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 540 400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 370 0 0 {name=l35 sig_type=std_logic lab=pr}
C {lab_pin.sym} 580 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
