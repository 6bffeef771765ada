v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vi: linear V-to-I converter (flipped follower after the Type2 converter)} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vc}
C {opin.sym} 0 40 0 0 {name=p2 lab=iline}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 300 0 0 0 {name=M6 l=42n nfin=16 why="input follower: wide at Ib = 4 uA, weak inversion, so x = vc + VSG6 stays low (DR4 headroom)"}
C {lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=x}
C {pfet.sym} 560 0 0 0 {name=MSF l=42n nfin=4 why="level shift: gf = y + VSG ~ y + 0.2 V, so y stays low enough for M6 at low vc"}
C {lab_pin.sym} 580 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 -30 0 0 {name=l7 sig_type=std_logic lab=gf}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=gf}
C {pfet.sym} 820 0 0 0 {name=PSF l=42n nfin=2 why="2 uA for the level shift"}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=gf}
C {lab_pin.sym} 800 0 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {pfet.sym} 1080 0 0 0 {name=MF l=42n nfin=16 why="feedback source of the flipped follower: supplies x/R1 + Ib; may enter triode at the top"}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=gf}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {nfet.sym} 1340 0 0 0 {name=M5 l=42n nfin=2 why="sinks Ib = 4 uA from M6: holds VSG6 fixed"}
C {lab_pin.sym} 1360 -30 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 1320 0 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1360 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {res.sym} 1600 0 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 30 0 0 {name=l22 sig_type=std_logic lab=d}
T {I_R = (vc + VSG6 - V_d)/R1: the converter's slope} 1630 5 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=NIN l=42n nfin=24 why="sinks I_R + I_b with its drain held at V_d ~ 0.1 V: weak inversion, saturated"}
C {lab_pin.sym} 320 370 0 0 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 400 0 1 {name=l24 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {nfet.sym} 560 400 0 0 {name=NB l=42n nfin=20 why="common gate: holds d at VGS4 - VGSb ~ 0.1 V (20x lower density than M4)"}
C {lab_pin.sym} 580 370 0 0 {name=l27 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 400 0 1 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 430 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {pfet.sym} 820 400 0 0 {name=PCS l=42n nfin=2 why="I_b = 2 uA into NB"}
C {lab_pin.sym} 840 430 0 0 {name=l31 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 400 0 1 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 400 0 0 {name=NK l=42n nfin=36 why="copy of NIN, m = 1.5: both in weak inversion at constant VDS, so the ratio is constant"}
C {lab_pin.sym} 1100 370 0 0 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} 1060 400 0 1 {name=l36 sig_type=std_logic lab=g}
C {lab_pin.sym} 1100 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {nfet.sym} 1340 400 0 0 {name=M7 l=42n nfin=6 why="offset I_0' = 12 uA (6 x 2 uA): sets each band's span, 1.43:1"}
C {lab_pin.sym} 1360 370 0 0 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 1320 400 0 1 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1360 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {pfet.sym} 300 600 0 0 {name=PD l=42n nfin=24 why="PMOS diode of the output mirror"}
C {lab_pin.sym} 320 630 0 0 {name=l43 sig_type=std_logic lab=p}
C {lab_pin.sym} 280 600 0 1 {name=l44 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 600 0 0 {name=PO l=42n nfin=96 why="output, k = 4: I_line = k (m (I_R + I_b) + I_0'); VSD near PD's (iline sits near VSG)"}
C {lab_pin.sym} 580 630 0 0 {name=l47 sig_type=std_logic lab=iline}
C {lab_pin.sym} 540 600 0 1 {name=l48 sig_type=std_logic lab=p}
C {lab_pin.sym} 580 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {capa.sym} 820 600 0 0 {name=CY value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 820 570 0 0 {name=l51 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {dominant pole of the follower loop (it rings without)} 850 605 0 0 0.15 0.15 {}
C {capa.sym} 1080 600 0 0 {name=CG value="\{1f*cscale\}" m=1}
C {lab_pin.sym} 1080 570 0 0 {name=l53 sig_type=std_logic lab=g}
C {lab_pin.sym} 1080 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {dominant pole of the held-drain loop} 1110 605 0 0 0.15 0.15 {}
C {res.sym} 1340 600 0 0 {name=R2 value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 1340 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 630 0 0 {name=l56 sig_type=std_logic lab=nb}
T {bias reference Ib_ref = (vdd - VGS4)/R2 = 8 uA} 1370 605 0 0 0.15 0.15 {}
C {nfet.sym} 1600 600 0 0 {name=M4 l=42n nfin=4 why="diode of the bias reference"}
C {lab_pin.sym} 1620 570 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 600 0 1 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nfet.sym} 300 800 0 0 {name=M8 l=42n nfin=1 why="2 uA into PMOS diode PPB"}
C {lab_pin.sym} 320 770 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 800 0 1 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l64 sig_type=std_logic lab=vss}
C {pfet.sym} 560 800 0 0 {name=PPB l=42n nfin=2 why="diode for PCS"}
C {lab_pin.sym} 580 830 0 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 800 0 1 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
