v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {line: NAND-NAND mux and five starved inverters} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=sel}
C {ipin.sym} 0 80 0 0 {name=p3 lab=band2}
C {ipin.sym} 0 120 0 0 {name=p4 lab=band1}
C {ipin.sym} 0 160 0 0 {name=p5 lab=band0}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} 0 240 0 0 {name=p7 lab=vbn}
C {opin.sym} 0 280 0 0 {name=p8 lab=fb}
C {opin.sym} 0 320 0 0 {name=p9 lab=tap1}
C {opin.sym} 0 360 0 0 {name=p10 lab=tap2}
C {opin.sym} 0 400 0 0 {name=p11 lab=tap3}
C {opin.sym} 0 440 0 0 {name=p12 lab=tap4}
C {iopin.sym} 0 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p14 lab=vss}
C {pfet.sym} 300 0 0 0 {name=PSELB l=21n nfin=1 why="static: selb for the ring gate"}
C {lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=selb}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 560 0 0 0 {name=NSELB l=21n nfin=1 why="static: selb for the ring gate"}
C {lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 820 0 0 0 {name=PBB0 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 800 0 0 1 {name=l10 sig_type=std_logic lab=band0}
C {lab_pin.sym} 840 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 0 0 0 {name=NBB0 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 0 0 0 {name=PBB1 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 1360 30 0 0 {name=l17 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1320 0 0 1 {name=l18 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1360 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=NBB1 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1580 0 0 1 {name=l22 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 0 0 0 {name=PBB2 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 1880 30 0 0 {name=l25 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1840 0 0 1 {name=l26 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1880 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {nfet.sym} 2120 0 0 0 {name=NBB2 l=21n nfin=1 why="static: complement for the band switches"}
C {lab_pin.sym} 2140 -30 0 0 {name=l29 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 2100 0 0 1 {name=l30 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2140 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {pfet.sym} 300 400 0 0 {name=PMAA l=21n nfin=2 why="mux: NAND(ref, sel), unstarved: the injected edge stays sharp"}
C {lab_pin.sym} 320 430 0 0 {name=l33 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 400 0 1 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 400 0 0 {name=PMAB l=21n nfin=2 why="mux: NAND(ref, sel), unstarved: the injected edge stays sharp"}
C {lab_pin.sym} 580 430 0 0 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 540 400 0 1 {name=l38 sig_type=std_logic lab=sel}
C {lab_pin.sym} 580 370 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 400 0 0 {name=NMAA l=21n nfin=2 why="mux: NAND(ref, sel), unstarved: the injected edge stays sharp"}
C {lab_pin.sym} 840 370 0 0 {name=l41 sig_type=std_logic lab=na}
C {lab_pin.sym} 800 400 0 1 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 840 430 0 0 {name=l43 sig_type=std_logic lab=xMA}
C {lab_pin.sym} 840 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 400 0 0 {name=NMAB l=21n nfin=2 why="mux: NAND(ref, sel), unstarved: the injected edge stays sharp"}
C {lab_pin.sym} 1100 370 0 0 {name=l45 sig_type=std_logic lab=xMA}
C {lab_pin.sym} 1060 400 0 1 {name=l46 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1100 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 400 0 0 {name=PMBA l=21n nfin=2 why="mux: NAND(n5, selb), unstarved: the only unstarved gate in the loop"}
C {lab_pin.sym} 1360 430 0 0 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 400 0 1 {name=l50 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1360 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {pfet.sym} 1600 400 0 0 {name=PMBB l=21n nfin=2 why="mux: NAND(n5, selb), unstarved: the only unstarved gate in the loop"}
C {lab_pin.sym} 1620 430 0 0 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 400 0 1 {name=l54 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1620 370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {nfet.sym} 1860 400 0 0 {name=NMBA l=21n nfin=2 why="mux: NAND(n5, selb), unstarved: the only unstarved gate in the loop"}
C {lab_pin.sym} 1880 370 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1840 400 0 1 {name=l58 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1880 430 0 0 {name=l59 sig_type=std_logic lab=xMB}
C {lab_pin.sym} 1880 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nfet.sym} 2120 400 0 0 {name=NMBB l=21n nfin=2 why="mux: NAND(n5, selb), unstarved: the only unstarved gate in the loop"}
C {lab_pin.sym} 2140 370 0 0 {name=l61 sig_type=std_logic lab=xMB}
C {lab_pin.sym} 2100 400 0 1 {name=l62 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2140 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {pfet.sym} 300 800 0 0 {name=PS0 l=42n nfin=48 why="mux output NAND starved like the inverters (DR5)"}
C {lab_pin.sym} 320 830 0 0 {name=l65 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 280 800 0 1 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 800 0 0 {name=PW0A l=21n nfin=6 why="mux output NAND pull-up, as an inverter's"}
C {lab_pin.sym} 580 830 0 0 {name=l69 sig_type=std_logic lab=n0}
C {lab_pin.sym} 540 800 0 1 {name=l70 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 770 0 0 {name=l71 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 580 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {pfet.sym} 820 800 0 0 {name=PW0B l=21n nfin=6 why="mux output NAND pull-up, as an inverter's"}
C {lab_pin.sym} 840 830 0 0 {name=l73 sig_type=std_logic lab=n0}
C {lab_pin.sym} 800 800 0 1 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 770 0 0 {name=l75 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 840 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 800 0 0 {name=NW0A l=21n nfin=8 why="series pair at twice an inverter's fins"}
C {lab_pin.sym} 1100 770 0 0 {name=l77 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1060 800 0 1 {name=l78 sig_type=std_logic lab=na}
C {lab_pin.sym} 1100 830 0 0 {name=l79 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1100 800 0 0 {name=l80 sig_type=std_logic lab=vss}
C {nfet.sym} 1340 800 0 0 {name=NW0B l=21n nfin=8 why="series pair at twice an inverter's fins"}
C {lab_pin.sym} 1360 770 0 0 {name=l81 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1320 800 0 1 {name=l82 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1360 830 0 0 {name=l83 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1360 800 0 0 {name=l84 sig_type=std_logic lab=vss}
C {nfet.sym} 1600 800 0 0 {name=NS0 l=42n nfin=32 why="mux output NAND pull-down starve, as an inverter's"}
C {lab_pin.sym} 1620 770 0 0 {name=l85 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1580 800 0 1 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l88 sig_type=std_logic lab=vss}
C {pfet.sym} 300 1000 0 0 {name=PS1 l=42n nfin=48 why="pull-up starve, 42n; wide for a low VSD_sat: the stage stays current-limited"}
C {lab_pin.sym} 320 1030 0 0 {name=l89 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 280 1000 0 1 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 970 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 1000 0 0 {name=PW1 l=21n nfin=6 why="pull-up switch, minimum length for speed; 6 fins against the 48-fin starve"}
C {lab_pin.sym} 580 1030 0 0 {name=l93 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 1000 0 1 {name=l94 sig_type=std_logic lab=n0}
C {lab_pin.sym} 580 970 0 0 {name=l95 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 580 1000 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 1000 0 0 {name=NW1 l=21n nfin=4 why="pull-down switch, minimum length for speed; 4 fins against the 32-fin starve"}
C {lab_pin.sym} 840 970 0 0 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 1000 0 1 {name=l98 sig_type=std_logic lab=n0}
C {lab_pin.sym} 840 1030 0 0 {name=l99 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 840 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 1000 0 0 {name=NS1 l=42n nfin=32 why="pull-down starve, 42n; I = I_line/5 at rbias's replica point"}
C {lab_pin.sym} 1100 970 0 0 {name=l101 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1060 1000 0 1 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
C {pfet.sym} 300 1200 0 0 {name=PS2 l=42n nfin=48 why="pull-up starve, 42n; wide for a low VSD_sat: the stage stays current-limited"}
C {lab_pin.sym} 320 1230 0 0 {name=l105 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 280 1200 0 1 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1170 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 1200 0 0 {name=PW2 l=21n nfin=6 why="pull-up switch, minimum length for speed; 6 fins against the 48-fin starve"}
C {lab_pin.sym} 580 1230 0 0 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 1200 0 1 {name=l110 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 1170 0 0 {name=l111 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 580 1200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 1200 0 0 {name=NW2 l=21n nfin=4 why="pull-down switch, minimum length for speed; 4 fins against the 32-fin starve"}
C {lab_pin.sym} 840 1170 0 0 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 1200 0 1 {name=l114 sig_type=std_logic lab=n1}
C {lab_pin.sym} 840 1230 0 0 {name=l115 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 840 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 1200 0 0 {name=NS2 l=42n nfin=32 why="pull-down starve, 42n; I = I_line/5 at rbias's replica point"}
C {lab_pin.sym} 1100 1170 0 0 {name=l117 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1060 1200 0 1 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 1230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pfet.sym} 300 1400 0 0 {name=PS3 l=42n nfin=48 why="pull-up starve, 42n; wide for a low VSD_sat: the stage stays current-limited"}
C {lab_pin.sym} 320 1430 0 0 {name=l121 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 280 1400 0 1 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1370 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1400 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 1400 0 0 {name=PW3 l=21n nfin=6 why="pull-up switch, minimum length for speed; 6 fins against the 48-fin starve"}
C {lab_pin.sym} 580 1430 0 0 {name=l125 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 1400 0 1 {name=l126 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 1370 0 0 {name=l127 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 580 1400 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 1400 0 0 {name=NW3 l=21n nfin=4 why="pull-down switch, minimum length for speed; 4 fins against the 32-fin starve"}
C {lab_pin.sym} 840 1370 0 0 {name=l129 sig_type=std_logic lab=n3}
C {lab_pin.sym} 800 1400 0 1 {name=l130 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 1430 0 0 {name=l131 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 840 1400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 1400 0 0 {name=NS3 l=42n nfin=32 why="pull-down starve, 42n; I = I_line/5 at rbias's replica point"}
C {lab_pin.sym} 1100 1370 0 0 {name=l133 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1060 1400 0 1 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 1430 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {pfet.sym} 300 1600 0 0 {name=PS4 l=42n nfin=48 why="pull-up starve, 42n; wide for a low VSD_sat: the stage stays current-limited"}
C {lab_pin.sym} 320 1630 0 0 {name=l137 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 280 1600 0 1 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1570 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 1600 0 0 {name=PW4 l=21n nfin=6 why="pull-up switch, minimum length for speed; 6 fins against the 48-fin starve"}
C {lab_pin.sym} 580 1630 0 0 {name=l141 sig_type=std_logic lab=n4}
C {lab_pin.sym} 540 1600 0 1 {name=l142 sig_type=std_logic lab=n3}
C {lab_pin.sym} 580 1570 0 0 {name=l143 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 580 1600 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 1600 0 0 {name=NW4 l=21n nfin=4 why="pull-down switch, minimum length for speed; 4 fins against the 32-fin starve"}
C {lab_pin.sym} 840 1570 0 0 {name=l145 sig_type=std_logic lab=n4}
C {lab_pin.sym} 800 1600 0 1 {name=l146 sig_type=std_logic lab=n3}
C {lab_pin.sym} 840 1630 0 0 {name=l147 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 840 1600 0 0 {name=l148 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 1600 0 0 {name=NS4 l=42n nfin=32 why="pull-down starve, 42n; I = I_line/5 at rbias's replica point"}
C {lab_pin.sym} 1100 1570 0 0 {name=l149 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 1060 1600 0 1 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 1630 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1600 0 0 {name=l152 sig_type=std_logic lab=vss}
C {pfet.sym} 300 1800 0 0 {name=PS5 l=42n nfin=48 why="pull-up starve, 42n; wide for a low VSD_sat: the stage stays current-limited"}
C {lab_pin.sym} 320 1830 0 0 {name=l153 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 280 1800 0 1 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1770 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1800 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 1800 0 0 {name=PW5 l=21n nfin=6 why="pull-up switch, minimum length for speed; 6 fins against the 48-fin starve"}
C {lab_pin.sym} 580 1830 0 0 {name=l157 sig_type=std_logic lab=n5}
C {lab_pin.sym} 540 1800 0 1 {name=l158 sig_type=std_logic lab=n4}
C {lab_pin.sym} 580 1770 0 0 {name=l159 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 580 1800 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 1800 0 0 {name=NW5 l=21n nfin=4 why="pull-down switch, minimum length for speed; 4 fins against the 32-fin starve"}
C {lab_pin.sym} 840 1770 0 0 {name=l161 sig_type=std_logic lab=n5}
C {lab_pin.sym} 800 1800 0 1 {name=l162 sig_type=std_logic lab=n4}
C {lab_pin.sym} 840 1830 0 0 {name=l163 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 840 1800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 1800 0 0 {name=NS5 l=42n nfin=32 why="pull-down starve, 42n; I = I_line/5 at rbias's replica point"}
C {lab_pin.sym} 1100 1770 0 0 {name=l165 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 1060 1800 0 1 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 1830 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1800 0 0 {name=l168 sig_type=std_logic lab=vss}
C {pfet.sym} 300 2000 0 0 {name=PT1 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 320 2030 0 0 {name=l169 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 280 2000 0 1 {name=l170 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 1970 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2000 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {nfet.sym} 560 2000 0 0 {name=NT1 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 580 1970 0 0 {name=l173 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 540 2000 0 1 {name=l174 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 2030 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {pfet.sym} 820 2000 0 0 {name=PT2 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 840 2030 0 0 {name=l177 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 800 2000 0 1 {name=l178 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 1970 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2000 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 2000 0 0 {name=NT2 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 1100 1970 0 0 {name=l181 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1060 2000 0 1 {name=l182 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 2030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2000 0 0 {name=l184 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 2000 0 0 {name=PT3 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 1360 2030 0 0 {name=l185 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1320 2000 0 1 {name=l186 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1360 1970 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 2000 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 2000 0 0 {name=NT3 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 1620 1970 0 0 {name=l189 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1580 2000 0 1 {name=l190 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1620 2030 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l192 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 2000 0 0 {name=PT4 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 1880 2030 0 0 {name=l193 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1840 2000 0 1 {name=l194 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1880 1970 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 2000 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {nfet.sym} 2120 2000 0 0 {name=NT4 l=21n nfin=2 why="tap buffer: unstarved, 2 fins drive a 2-fin gate and wiring"}
C {lab_pin.sym} 2140 1970 0 0 {name=l197 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 2100 2000 0 1 {name=l198 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2140 2030 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 2000 0 0 {name=l200 sig_type=std_logic lab=vss}
C {pfet.sym} 300 2200 0 0 {name=PT0 l=21n nfin=2 why="dummy: loads n0 like n1..n4"}
C {lab_pin.sym} 320 2230 0 0 {name=l201 sig_type=std_logic lab=dum0}
C {lab_pin.sym} 280 2200 0 1 {name=l202 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 2170 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2200 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {nfet.sym} 560 2200 0 0 {name=NT0 l=21n nfin=2 why="dummy: loads n0 like n1..n4"}
C {lab_pin.sym} 580 2170 0 0 {name=l205 sig_type=std_logic lab=dum0}
C {lab_pin.sym} 540 2200 0 1 {name=l206 sig_type=std_logic lab=n0}
C {lab_pin.sym} 580 2230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2200 0 0 {name=l208 sig_type=std_logic lab=vss}
C {pfet.sym} 300 2400 0 0 {name=PFBA l=21n nfin=2 why="fb: copy of the mux ring gate, so fb marks when the mux would pass n5"}
C {lab_pin.sym} 320 2430 0 0 {name=l209 sig_type=std_logic lab=nf}
C {lab_pin.sym} 280 2400 0 1 {name=l210 sig_type=std_logic lab=n5}
C {lab_pin.sym} 320 2370 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {pfet.sym} 560 2400 0 0 {name=PFBB l=21n nfin=2 why="fb: copy of the mux ring gate, so fb marks when the mux would pass n5"}
C {lab_pin.sym} 580 2430 0 0 {name=l213 sig_type=std_logic lab=nf}
C {lab_pin.sym} 540 2400 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2370 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 2400 0 0 {name=NFBA l=21n nfin=2 why="fb: copy of the mux ring gate, so fb marks when the mux would pass n5"}
C {lab_pin.sym} 840 2370 0 0 {name=l217 sig_type=std_logic lab=nf}
C {lab_pin.sym} 800 2400 0 1 {name=l218 sig_type=std_logic lab=n5}
C {lab_pin.sym} 840 2430 0 0 {name=l219 sig_type=std_logic lab=xFB}
C {lab_pin.sym} 840 2400 0 0 {name=l220 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 2400 0 0 {name=NFBB l=21n nfin=2 why="fb: copy of the mux ring gate, so fb marks when the mux would pass n5"}
C {lab_pin.sym} 1100 2370 0 0 {name=l221 sig_type=std_logic lab=xFB}
C {lab_pin.sym} 1060 2400 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2430 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2400 0 0 {name=l224 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 2400 0 0 {name=PFB l=21n nfin=2 why="fb driver for the PFD gate"}
C {lab_pin.sym} 1360 2430 0 0 {name=l225 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 2400 0 1 {name=l226 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1360 2370 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 2400 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 2400 0 0 {name=NFB l=21n nfin=2 why="fb driver for the PFD gate"}
C {lab_pin.sym} 1620 2370 0 0 {name=l229 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1580 2400 0 1 {name=l230 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1620 2430 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l232 sig_type=std_logic lab=vss}
C {nfet.sym} 300 2600 0 0 {name=TN10 l=21n nfin=1 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 320 2570 0 0 {name=l233 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 2600 0 1 {name=l234 sig_type=std_logic lab=band0}
C {lab_pin.sym} 320 2630 0 0 {name=l235 sig_type=std_logic lab=c10}
C {lab_pin.sym} 320 2600 0 0 {name=l236 sig_type=std_logic lab=vss}
C {pfet.sym} 560 2600 0 0 {name=TP10 l=21n nfin=1 why="band switch (transmission gate)"}
C {lab_pin.sym} 580 2630 0 0 {name=l237 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 2600 0 1 {name=l238 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 580 2570 0 0 {name=l239 sig_type=std_logic lab=c10}
C {lab_pin.sym} 580 2600 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 2600 0 0 {name=TZ10 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 840 2570 0 0 {name=l241 sig_type=std_logic lab=c10}
C {lab_pin.sym} 800 2600 0 1 {name=l242 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 840 2630 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2600 0 0 {name=l244 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 2600 0 0 {name=CN10 l=21n nfin=3 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1100 2570 0 0 {name=l245 sig_type=std_logic lab=o10}
C {lab_pin.sym} 1060 2600 0 1 {name=l246 sig_type=std_logic lab=c10}
C {lab_pin.sym} 1100 2630 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2600 0 0 {name=l248 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 2600 0 0 {name=CP10 l=21n nfin=3 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1360 2630 0 0 {name=l249 sig_type=std_logic lab=o10}
C {lab_pin.sym} 1320 2600 0 1 {name=l250 sig_type=std_logic lab=c10}
C {lab_pin.sym} 1360 2570 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 2600 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 2600 0 0 {name=TN11 l=21n nfin=2 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 1620 2570 0 0 {name=l253 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 2600 0 1 {name=l254 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1620 2630 0 0 {name=l255 sig_type=std_logic lab=c11}
C {lab_pin.sym} 1620 2600 0 0 {name=l256 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 2600 0 0 {name=TP11 l=21n nfin=2 why="band switch (transmission gate)"}
C {lab_pin.sym} 1880 2630 0 0 {name=l257 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1840 2600 0 1 {name=l258 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1880 2570 0 0 {name=l259 sig_type=std_logic lab=c11}
C {lab_pin.sym} 1880 2600 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {nfet.sym} 2120 2600 0 0 {name=TZ11 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 2140 2570 0 0 {name=l261 sig_type=std_logic lab=c11}
C {lab_pin.sym} 2100 2600 0 1 {name=l262 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 2140 2630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 2600 0 0 {name=l264 sig_type=std_logic lab=vss}
C {nfet.sym} 300 2800 0 0 {name=CN11 l=21n nfin=6 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 320 2770 0 0 {name=l265 sig_type=std_logic lab=o11}
C {lab_pin.sym} 280 2800 0 1 {name=l266 sig_type=std_logic lab=c11}
C {lab_pin.sym} 320 2830 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2800 0 0 {name=l268 sig_type=std_logic lab=vss}
C {pfet.sym} 560 2800 0 0 {name=CP11 l=21n nfin=6 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 580 2830 0 0 {name=l269 sig_type=std_logic lab=o11}
C {lab_pin.sym} 540 2800 0 1 {name=l270 sig_type=std_logic lab=c11}
C {lab_pin.sym} 580 2770 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 2800 0 0 {name=TN12 l=21n nfin=4 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 840 2770 0 0 {name=l273 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 2800 0 1 {name=l274 sig_type=std_logic lab=band2}
C {lab_pin.sym} 840 2830 0 0 {name=l275 sig_type=std_logic lab=c12}
C {lab_pin.sym} 840 2800 0 0 {name=l276 sig_type=std_logic lab=vss}
C {pfet.sym} 1080 2800 0 0 {name=TP12 l=21n nfin=4 why="band switch (transmission gate)"}
C {lab_pin.sym} 1100 2830 0 0 {name=l277 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 2800 0 1 {name=l278 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1100 2770 0 0 {name=l279 sig_type=std_logic lab=c12}
C {lab_pin.sym} 1100 2800 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {nfet.sym} 1340 2800 0 0 {name=TZ12 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 1360 2770 0 0 {name=l281 sig_type=std_logic lab=c12}
C {lab_pin.sym} 1320 2800 0 1 {name=l282 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1360 2830 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2800 0 0 {name=l284 sig_type=std_logic lab=vss}
C {nfet.sym} 1600 2800 0 0 {name=CN12 l=21n nfin=12 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1620 2770 0 0 {name=l285 sig_type=std_logic lab=o12}
C {lab_pin.sym} 1580 2800 0 1 {name=l286 sig_type=std_logic lab=c12}
C {lab_pin.sym} 1620 2830 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l288 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 2800 0 0 {name=CP12 l=21n nfin=12 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1880 2830 0 0 {name=l289 sig_type=std_logic lab=o12}
C {lab_pin.sym} 1840 2800 0 1 {name=l290 sig_type=std_logic lab=c12}
C {lab_pin.sym} 1880 2770 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 2800 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {nfet.sym} 300 3000 0 0 {name=TN20 l=21n nfin=1 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 320 2970 0 0 {name=l293 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 3000 0 1 {name=l294 sig_type=std_logic lab=band0}
C {lab_pin.sym} 320 3030 0 0 {name=l295 sig_type=std_logic lab=c20}
C {lab_pin.sym} 320 3000 0 0 {name=l296 sig_type=std_logic lab=vss}
C {pfet.sym} 560 3000 0 0 {name=TP20 l=21n nfin=1 why="band switch (transmission gate)"}
C {lab_pin.sym} 580 3030 0 0 {name=l297 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 3000 0 1 {name=l298 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 580 2970 0 0 {name=l299 sig_type=std_logic lab=c20}
C {lab_pin.sym} 580 3000 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 3000 0 0 {name=TZ20 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 840 2970 0 0 {name=l301 sig_type=std_logic lab=c20}
C {lab_pin.sym} 800 3000 0 1 {name=l302 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 840 3030 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 3000 0 0 {name=l304 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 3000 0 0 {name=CN20 l=21n nfin=3 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1100 2970 0 0 {name=l305 sig_type=std_logic lab=o20}
C {lab_pin.sym} 1060 3000 0 1 {name=l306 sig_type=std_logic lab=c20}
C {lab_pin.sym} 1100 3030 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3000 0 0 {name=l308 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 3000 0 0 {name=CP20 l=21n nfin=3 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1360 3030 0 0 {name=l309 sig_type=std_logic lab=o20}
C {lab_pin.sym} 1320 3000 0 1 {name=l310 sig_type=std_logic lab=c20}
C {lab_pin.sym} 1360 2970 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 3000 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 3000 0 0 {name=TN21 l=21n nfin=2 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 1620 2970 0 0 {name=l313 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 3000 0 1 {name=l314 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1620 3030 0 0 {name=l315 sig_type=std_logic lab=c21}
C {lab_pin.sym} 1620 3000 0 0 {name=l316 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 3000 0 0 {name=TP21 l=21n nfin=2 why="band switch (transmission gate)"}
C {lab_pin.sym} 1880 3030 0 0 {name=l317 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1840 3000 0 1 {name=l318 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1880 2970 0 0 {name=l319 sig_type=std_logic lab=c21}
C {lab_pin.sym} 1880 3000 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {nfet.sym} 2120 3000 0 0 {name=TZ21 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 2140 2970 0 0 {name=l321 sig_type=std_logic lab=c21}
C {lab_pin.sym} 2100 3000 0 1 {name=l322 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 2140 3030 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 3000 0 0 {name=l324 sig_type=std_logic lab=vss}
C {nfet.sym} 300 3200 0 0 {name=CN21 l=21n nfin=6 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 320 3170 0 0 {name=l325 sig_type=std_logic lab=o21}
C {lab_pin.sym} 280 3200 0 1 {name=l326 sig_type=std_logic lab=c21}
C {lab_pin.sym} 320 3230 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l328 sig_type=std_logic lab=vss}
C {pfet.sym} 560 3200 0 0 {name=CP21 l=21n nfin=6 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 580 3230 0 0 {name=l329 sig_type=std_logic lab=o21}
C {lab_pin.sym} 540 3200 0 1 {name=l330 sig_type=std_logic lab=c21}
C {lab_pin.sym} 580 3170 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3200 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 3200 0 0 {name=TN22 l=21n nfin=4 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 840 3170 0 0 {name=l333 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 3200 0 1 {name=l334 sig_type=std_logic lab=band2}
C {lab_pin.sym} 840 3230 0 0 {name=l335 sig_type=std_logic lab=c22}
C {lab_pin.sym} 840 3200 0 0 {name=l336 sig_type=std_logic lab=vss}
C {pfet.sym} 1080 3200 0 0 {name=TP22 l=21n nfin=4 why="band switch (transmission gate)"}
C {lab_pin.sym} 1100 3230 0 0 {name=l337 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 3200 0 1 {name=l338 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1100 3170 0 0 {name=l339 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1100 3200 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {nfet.sym} 1340 3200 0 0 {name=TZ22 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 1360 3170 0 0 {name=l341 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1320 3200 0 1 {name=l342 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1360 3230 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 3200 0 0 {name=l344 sig_type=std_logic lab=vss}
C {nfet.sym} 1600 3200 0 0 {name=CN22 l=21n nfin=12 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1620 3170 0 0 {name=l345 sig_type=std_logic lab=o22}
C {lab_pin.sym} 1580 3200 0 1 {name=l346 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1620 3230 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3200 0 0 {name=l348 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 3200 0 0 {name=CP22 l=21n nfin=12 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1880 3230 0 0 {name=l349 sig_type=std_logic lab=o22}
C {lab_pin.sym} 1840 3200 0 1 {name=l350 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1880 3170 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 3200 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {nfet.sym} 300 3400 0 0 {name=TN30 l=21n nfin=1 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 320 3370 0 0 {name=l353 sig_type=std_logic lab=n3}
C {lab_pin.sym} 280 3400 0 1 {name=l354 sig_type=std_logic lab=band0}
C {lab_pin.sym} 320 3430 0 0 {name=l355 sig_type=std_logic lab=c30}
C {lab_pin.sym} 320 3400 0 0 {name=l356 sig_type=std_logic lab=vss}
C {pfet.sym} 560 3400 0 0 {name=TP30 l=21n nfin=1 why="band switch (transmission gate)"}
C {lab_pin.sym} 580 3430 0 0 {name=l357 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 3400 0 1 {name=l358 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 580 3370 0 0 {name=l359 sig_type=std_logic lab=c30}
C {lab_pin.sym} 580 3400 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 3400 0 0 {name=TZ30 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 840 3370 0 0 {name=l361 sig_type=std_logic lab=c30}
C {lab_pin.sym} 800 3400 0 1 {name=l362 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 840 3430 0 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 3400 0 0 {name=l364 sig_type=std_logic lab=vss}
C {nfet.sym} 1080 3400 0 0 {name=CN30 l=21n nfin=3 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1100 3370 0 0 {name=l365 sig_type=std_logic lab=o30}
C {lab_pin.sym} 1060 3400 0 1 {name=l366 sig_type=std_logic lab=c30}
C {lab_pin.sym} 1100 3430 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3400 0 0 {name=l368 sig_type=std_logic lab=vss}
C {pfet.sym} 1340 3400 0 0 {name=CP30 l=21n nfin=3 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1360 3430 0 0 {name=l369 sig_type=std_logic lab=o30}
C {lab_pin.sym} 1320 3400 0 1 {name=l370 sig_type=std_logic lab=c30}
C {lab_pin.sym} 1360 3370 0 0 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 3400 0 0 {name=l372 sig_type=std_logic lab=vdd}
C {nfet.sym} 1600 3400 0 0 {name=TN31 l=21n nfin=2 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 1620 3370 0 0 {name=l373 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1580 3400 0 1 {name=l374 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1620 3430 0 0 {name=l375 sig_type=std_logic lab=c31}
C {lab_pin.sym} 1620 3400 0 0 {name=l376 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 3400 0 0 {name=TP31 l=21n nfin=2 why="band switch (transmission gate)"}
C {lab_pin.sym} 1880 3430 0 0 {name=l377 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1840 3400 0 1 {name=l378 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1880 3370 0 0 {name=l379 sig_type=std_logic lab=c31}
C {lab_pin.sym} 1880 3400 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {nfet.sym} 2120 3400 0 0 {name=TZ31 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 2140 3370 0 0 {name=l381 sig_type=std_logic lab=c31}
C {lab_pin.sym} 2100 3400 0 1 {name=l382 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 2140 3430 0 0 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 3400 0 0 {name=l384 sig_type=std_logic lab=vss}
C {nfet.sym} 300 3600 0 0 {name=CN31 l=21n nfin=6 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 320 3570 0 0 {name=l385 sig_type=std_logic lab=o31}
C {lab_pin.sym} 280 3600 0 1 {name=l386 sig_type=std_logic lab=c31}
C {lab_pin.sym} 320 3630 0 0 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3600 0 0 {name=l388 sig_type=std_logic lab=vss}
C {pfet.sym} 560 3600 0 0 {name=CP31 l=21n nfin=6 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 580 3630 0 0 {name=l389 sig_type=std_logic lab=o31}
C {lab_pin.sym} 540 3600 0 1 {name=l390 sig_type=std_logic lab=c31}
C {lab_pin.sym} 580 3570 0 0 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {nfet.sym} 820 3600 0 0 {name=TN32 l=21n nfin=4 why="band switch (transmission gate, fins scale with the load)"}
C {lab_pin.sym} 840 3570 0 0 {name=l393 sig_type=std_logic lab=n3}
C {lab_pin.sym} 800 3600 0 1 {name=l394 sig_type=std_logic lab=band2}
C {lab_pin.sym} 840 3630 0 0 {name=l395 sig_type=std_logic lab=c32}
C {lab_pin.sym} 840 3600 0 0 {name=l396 sig_type=std_logic lab=vss}
C {pfet.sym} 1080 3600 0 0 {name=TP32 l=21n nfin=4 why="band switch (transmission gate)"}
C {lab_pin.sym} 1100 3630 0 0 {name=l397 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1060 3600 0 1 {name=l398 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1100 3570 0 0 {name=l399 sig_type=std_logic lab=c32}
C {lab_pin.sym} 1100 3600 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {nfet.sym} 1340 3600 0 0 {name=TZ32 l=21n nfin=1 why="holds the load at vss when its bit is off: no floating node"}
C {lab_pin.sym} 1360 3570 0 0 {name=l401 sig_type=std_logic lab=c32}
C {lab_pin.sym} 1320 3600 0 1 {name=l402 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1360 3630 0 0 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 3600 0 0 {name=l404 sig_type=std_logic lab=vss}
C {nfet.sym} 1600 3600 0 0 {name=CN32 l=21n nfin=12 why="band load: MOS gate, 3 fins a unit, binary weights"}
C {lab_pin.sym} 1620 3570 0 0 {name=l405 sig_type=std_logic lab=o32}
C {lab_pin.sym} 1580 3600 0 1 {name=l406 sig_type=std_logic lab=c32}
C {lab_pin.sym} 1620 3630 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l408 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 3600 0 0 {name=CP32 l=21n nfin=12 why="band load: MOS gate (with CN: a dummy inverter, flat C over the swing)"}
C {lab_pin.sym} 1880 3630 0 0 {name=l409 sig_type=std_logic lab=o32}
C {lab_pin.sym} 1840 3600 0 1 {name=l410 sig_type=std_logic lab=c32}
C {lab_pin.sym} 1880 3570 0 0 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 3600 0 0 {name=l412 sig_type=std_logic lab=vdd}
