v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inj_en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=align}
C {opin.sym} -400 160 0 0 {name=p5 lab=sel}
C {opin.sym} -400 200 0 0 {name=p6 lab=div_clk}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {input inverters: rstb, alignb, inj_enb (static, slow-changing controls)} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nri l=21n nfin=1 why="reset is static: one fin"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 260 0 0 0 {name=Pri l=21n nfin=1 why="reset is static: one fin"}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 520 0 0 0 {name=Nai l=21n nfin=2 why="align forces sel at once: two fins into the sel gate"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=alignb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=align}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 780 0 0 0 {name=Pai l=21n nfin=2 why="align forces sel at once: two fins into the sel gate"}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=alignb}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=align}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1040 0 0 0 {name=Nei l=21n nfin=1 why="inj_en is retimed by a flop: one fin"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=inj_enb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=inj_en}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1300 0 0 0 {name=Pei l=21n nfin=1 why="inj_en is retimed by a flop: one fin"}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=inj_enb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=inj_en}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {FF_AL: line-domain flop, samples align at the tap edge; alqb = NOT align sampled} 0 310 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Pal1 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=al_n1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=align}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
C {pfet.sym} 260 400 0 0 {name=Pal2 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 280 430 0 0 {name=l29 lab=al_a}
C {lab_pin.sym} 240 400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 280 370 0 0 {name=l31 lab=al_n1}
C {lab_pin.sym} 280 400 0 0 {name=l32 lab=vdd}
C {nfet.sym} 520 400 0 0 {name=Nal1 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 540 370 0 0 {name=l33 lab=al_a}
C {lab_pin.sym} 500 400 0 0 {name=l34 lab=align}
C {lab_pin.sym} 540 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l36 lab=vss}
C {pfet.sym} 780 400 0 0 {name=Pal3 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 800 430 0 0 {name=l37 lab=al_n2}
C {lab_pin.sym} 760 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l40 lab=vdd}
C {pfet.sym} 1040 400 0 0 {name=Pal4 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 1060 430 0 0 {name=l41 lab=al_b}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=al_a}
C {lab_pin.sym} 1060 370 0 0 {name=l43 lab=al_n2}
C {lab_pin.sym} 1060 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1300 400 0 0 {name=Nal2 l=21n nfin=3 why="stage 2 evaluate: must beat the keeper, fast: release path"}
C {lab_pin.sym} 1320 370 0 0 {name=l45 lab=al_b}
C {lab_pin.sym} 1280 400 0 0 {name=l46 lab=al_a}
C {lab_pin.sym} 1320 430 0 0 {name=l47 lab=al_n3}
C {lab_pin.sym} 1320 400 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 600 0 0 {name=Nal3 l=21n nfin=3 why="stage 2 evaluate clock"}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=al_n3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 260 600 0 0 {name=Palk l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 280 630 0 0 {name=l53 lab=al_b}
C {lab_pin.sym} 240 600 0 0 {name=l54 lab=alqb}
C {lab_pin.sym} 280 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=vdd}
C {pfet.sym} 520 600 0 0 {name=Pal5 l=21n nfin=4 why="stage 3 pull-up, four fins: alqb releases sel"}
C {lab_pin.sym} 540 630 0 0 {name=l57 lab=alqb}
C {lab_pin.sym} 500 600 0 0 {name=l58 lab=al_b}
C {lab_pin.sym} 540 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l60 lab=vdd}
C {nfet.sym} 780 600 0 0 {name=Nal4 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 800 570 0 0 {name=l61 lab=alqb}
C {lab_pin.sym} 760 600 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 800 630 0 0 {name=l63 lab=al_n4}
C {lab_pin.sym} 800 600 0 0 {name=l64 lab=vss}
C {nfet.sym} 1040 600 0 0 {name=Nal5 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 1060 570 0 0 {name=l65 lab=al_n4}
C {lab_pin.sym} 1020 600 0 0 {name=l66 lab=al_b}
C {lab_pin.sym} 1060 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l68 lab=vss}
T {clear: clr = alq or not rst_n; the count is loaded with S0 while clr} 0 910 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=Ncla l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 20 970 0 0 {name=l69 lab=clr}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=alqb}
C {lab_pin.sym} 20 1030 0 0 {name=l71 lab=cl_x}
C {lab_pin.sym} 20 1000 0 0 {name=l72 lab=vss}
C {nfet.sym} 260 1000 0 0 {name=Nclb l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 280 970 0 0 {name=l73 lab=cl_x}
C {lab_pin.sym} 240 1000 0 0 {name=l74 lab=rst_n}
C {lab_pin.sym} 280 1030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l76 lab=vss}
C {pfet.sym} 520 1000 0 0 {name=Pcla l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 540 1030 0 0 {name=l77 lab=clr}
C {lab_pin.sym} 500 1000 0 0 {name=l78 lab=alqb}
C {lab_pin.sym} 540 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l80 lab=vdd}
C {pfet.sym} 780 1000 0 0 {name=Pclb l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 800 1030 0 0 {name=l81 lab=clr}
C {lab_pin.sym} 760 1000 0 0 {name=l82 lab=rst_n}
C {lab_pin.sym} 800 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 800 1000 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1040 1000 0 0 {name=Ncb l=21n nfin=1 why="clear to the four D gates"}
C {lab_pin.sym} 1060 970 0 0 {name=l85 lab=clrb}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 lab=clr}
C {lab_pin.sym} 1060 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l88 lab=vss}
C {pfet.sym} 1300 1000 0 0 {name=Pcb l=21n nfin=1 why="clear to the four D gates"}
C {lab_pin.sym} 1320 1030 0 0 {name=l89 lab=clrb}
C {lab_pin.sym} 1280 1000 0 0 {name=l90 lab=clr}
C {lab_pin.sym} 1320 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1320 1000 0 0 {name=l92 lab=vdd}
T {FF_EN: inj_en retimed at the tap edge, so a window is never cut or started mid-way} 0 1310 0 0 0.3 0.3 {}
C {pfet.sym} 0 1400 0 0 {name=Pen1 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 20 1430 0 0 {name=l93 lab=en_n1}
C {lab_pin.sym} -20 1400 0 0 {name=l94 lab=inj_enb}
C {lab_pin.sym} 20 1370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l96 lab=vdd}
C {pfet.sym} 260 1400 0 0 {name=Pen2 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 280 1430 0 0 {name=l97 lab=en_a}
C {lab_pin.sym} 240 1400 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 280 1370 0 0 {name=l99 lab=en_n1}
C {lab_pin.sym} 280 1400 0 0 {name=l100 lab=vdd}
C {nfet.sym} 520 1400 0 0 {name=Nen1 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 540 1370 0 0 {name=l101 lab=en_a}
C {lab_pin.sym} 500 1400 0 0 {name=l102 lab=inj_enb}
C {lab_pin.sym} 540 1430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l104 lab=vss}
C {pfet.sym} 780 1400 0 0 {name=Pen3 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 800 1430 0 0 {name=l105 lab=en_n2}
C {lab_pin.sym} 760 1400 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 800 1370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 800 1400 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1040 1400 0 0 {name=Pen4 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 1060 1430 0 0 {name=l109 lab=en_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l110 lab=en_a}
C {lab_pin.sym} 1060 1370 0 0 {name=l111 lab=en_n2}
C {lab_pin.sym} 1060 1400 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1300 1400 0 0 {name=Nen2 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 1320 1370 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 1280 1400 0 0 {name=l114 lab=en_a}
C {lab_pin.sym} 1320 1430 0 0 {name=l115 lab=en_n3}
C {lab_pin.sym} 1320 1400 0 0 {name=l116 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=Nen3 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=en_n3}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=vss}
C {pfet.sym} 260 1600 0 0 {name=Penk l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 280 1630 0 0 {name=l121 lab=en_b}
C {lab_pin.sym} 240 1600 0 0 {name=l122 lab=ens}
C {lab_pin.sym} 280 1570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l124 lab=vdd}
C {pfet.sym} 520 1600 0 0 {name=Pen5 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 540 1630 0 0 {name=l125 lab=ens}
C {lab_pin.sym} 500 1600 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 540 1570 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l128 lab=vdd}
C {nfet.sym} 780 1600 0 0 {name=Nen4 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 800 1570 0 0 {name=l129 lab=ens}
C {lab_pin.sym} 760 1600 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 800 1630 0 0 {name=l131 lab=en_n4}
C {lab_pin.sym} 800 1600 0 0 {name=l132 lab=vss}
C {nfet.sym} 1040 1600 0 0 {name=Nen5 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 1060 1570 0 0 {name=l133 lab=en_n4}
C {lab_pin.sym} 1020 1600 0 0 {name=l134 lab=en_b}
C {lab_pin.sym} 1060 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l136 lab=vss}
T {FF0: Q0' = not Q3 and not clr (Johnson twist)} 0 1910 0 0 0.3 0.3 {}
C {nfet.sym} 0 2000 0 0 {name=Nd0a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 1970 0 0 {name=l137 lab=d0}
C {lab_pin.sym} -20 2000 0 0 {name=l138 lab=q3b}
C {lab_pin.sym} 20 2030 0 0 {name=l139 lab=d0_x}
C {lab_pin.sym} 20 2000 0 0 {name=l140 lab=vss}
C {nfet.sym} 260 2000 0 0 {name=Nd0b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 1970 0 0 {name=l141 lab=d0_x}
C {lab_pin.sym} 240 2000 0 0 {name=l142 lab=clrb}
C {lab_pin.sym} 280 2030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l144 lab=vss}
C {pfet.sym} 520 2000 0 0 {name=Pd0a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 2030 0 0 {name=l145 lab=d0}
C {lab_pin.sym} 500 2000 0 0 {name=l146 lab=q3b}
C {lab_pin.sym} 540 1970 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 540 2000 0 0 {name=l148 lab=vdd}
C {pfet.sym} 780 2000 0 0 {name=Pd0b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 2030 0 0 {name=l149 lab=d0}
C {lab_pin.sym} 760 2000 0 0 {name=l150 lab=clrb}
C {lab_pin.sym} 800 1970 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 800 2000 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1040 2000 0 0 {name=Pf01 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 2030 0 0 {name=l153 lab=f0_n1}
C {lab_pin.sym} 1020 2000 0 0 {name=l154 lab=d0}
C {lab_pin.sym} 1060 1970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 2000 0 0 {name=l156 lab=vdd}
C {pfet.sym} 1300 2000 0 0 {name=Pf02 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 1320 2030 0 0 {name=l157 lab=f0_a}
C {lab_pin.sym} 1280 2000 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1320 1970 0 0 {name=l159 lab=f0_n1}
C {lab_pin.sym} 1320 2000 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 2200 0 0 {name=Nf01 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 2170 0 0 {name=l161 lab=f0_a}
C {lab_pin.sym} -20 2200 0 0 {name=l162 lab=d0}
C {lab_pin.sym} 20 2230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l164 lab=vss}
C {pfet.sym} 260 2200 0 0 {name=Pf03 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 2230 0 0 {name=l165 lab=f0_n2}
C {lab_pin.sym} 240 2200 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 280 2170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l168 lab=vdd}
C {pfet.sym} 520 2200 0 0 {name=Pf04 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 2230 0 0 {name=l169 lab=f0_b}
C {lab_pin.sym} 500 2200 0 0 {name=l170 lab=f0_a}
C {lab_pin.sym} 540 2170 0 0 {name=l171 lab=f0_n2}
C {lab_pin.sym} 540 2200 0 0 {name=l172 lab=vdd}
C {nfet.sym} 780 2200 0 0 {name=Nf02 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 2170 0 0 {name=l173 lab=f0_b}
C {lab_pin.sym} 760 2200 0 0 {name=l174 lab=f0_a}
C {lab_pin.sym} 800 2230 0 0 {name=l175 lab=f0_n3}
C {lab_pin.sym} 800 2200 0 0 {name=l176 lab=vss}
C {nfet.sym} 1040 2200 0 0 {name=Nf03 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 2170 0 0 {name=l177 lab=f0_n3}
C {lab_pin.sym} 1020 2200 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 1060 2230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l180 lab=vss}
C {pfet.sym} 1300 2200 0 0 {name=Pf0k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 2230 0 0 {name=l181 lab=f0_b}
C {lab_pin.sym} 1280 2200 0 0 {name=l182 lab=q0}
C {lab_pin.sym} 1320 2170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1320 2200 0 0 {name=l184 lab=vdd}
C {pfet.sym} 0 2400 0 0 {name=Pf05 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 2430 0 0 {name=l185 lab=q0}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=f0_b}
C {lab_pin.sym} 20 2370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l188 lab=vdd}
C {nfet.sym} 260 2400 0 0 {name=Nf04 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 2370 0 0 {name=l189 lab=q0}
C {lab_pin.sym} 240 2400 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 280 2430 0 0 {name=l191 lab=f0_n4}
C {lab_pin.sym} 280 2400 0 0 {name=l192 lab=vss}
C {nfet.sym} 520 2400 0 0 {name=Nf05 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 2370 0 0 {name=l193 lab=f0_n4}
C {lab_pin.sym} 500 2400 0 0 {name=l194 lab=f0_b}
C {lab_pin.sym} 540 2430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l196 lab=vss}
T {FF1: Q1' = Q0 and not clr} 0 2710 0 0 0.3 0.3 {}
C {nfet.sym} 0 2800 0 0 {name=Nd1a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 2770 0 0 {name=l197 lab=d1}
C {lab_pin.sym} -20 2800 0 0 {name=l198 lab=q0}
C {lab_pin.sym} 20 2830 0 0 {name=l199 lab=d1_x}
C {lab_pin.sym} 20 2800 0 0 {name=l200 lab=vss}
C {nfet.sym} 260 2800 0 0 {name=Nd1b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 2770 0 0 {name=l201 lab=d1_x}
C {lab_pin.sym} 240 2800 0 0 {name=l202 lab=clrb}
C {lab_pin.sym} 280 2830 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l204 lab=vss}
C {pfet.sym} 520 2800 0 0 {name=Pd1a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 2830 0 0 {name=l205 lab=d1}
C {lab_pin.sym} 500 2800 0 0 {name=l206 lab=q0}
C {lab_pin.sym} 540 2770 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 540 2800 0 0 {name=l208 lab=vdd}
C {pfet.sym} 780 2800 0 0 {name=Pd1b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 2830 0 0 {name=l209 lab=d1}
C {lab_pin.sym} 760 2800 0 0 {name=l210 lab=clrb}
C {lab_pin.sym} 800 2770 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 800 2800 0 0 {name=l212 lab=vdd}
C {pfet.sym} 1040 2800 0 0 {name=Pf11 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 2830 0 0 {name=l213 lab=f1_n1}
C {lab_pin.sym} 1020 2800 0 0 {name=l214 lab=d1}
C {lab_pin.sym} 1060 2770 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l216 lab=vdd}
C {pfet.sym} 1300 2800 0 0 {name=Pf12 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 1320 2830 0 0 {name=l217 lab=f1_a}
C {lab_pin.sym} 1280 2800 0 0 {name=l218 lab=clk}
C {lab_pin.sym} 1320 2770 0 0 {name=l219 lab=f1_n1}
C {lab_pin.sym} 1320 2800 0 0 {name=l220 lab=vdd}
C {nfet.sym} 0 3000 0 0 {name=Nf11 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 2970 0 0 {name=l221 lab=f1_a}
C {lab_pin.sym} -20 3000 0 0 {name=l222 lab=d1}
C {lab_pin.sym} 20 3030 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l224 lab=vss}
C {pfet.sym} 260 3000 0 0 {name=Pf13 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 3030 0 0 {name=l225 lab=f1_n2}
C {lab_pin.sym} 240 3000 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 280 2970 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 280 3000 0 0 {name=l228 lab=vdd}
C {pfet.sym} 520 3000 0 0 {name=Pf14 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 3030 0 0 {name=l229 lab=f1_b}
C {lab_pin.sym} 500 3000 0 0 {name=l230 lab=f1_a}
C {lab_pin.sym} 540 2970 0 0 {name=l231 lab=f1_n2}
C {lab_pin.sym} 540 3000 0 0 {name=l232 lab=vdd}
C {nfet.sym} 780 3000 0 0 {name=Nf12 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 2970 0 0 {name=l233 lab=f1_b}
C {lab_pin.sym} 760 3000 0 0 {name=l234 lab=f1_a}
C {lab_pin.sym} 800 3030 0 0 {name=l235 lab=f1_n3}
C {lab_pin.sym} 800 3000 0 0 {name=l236 lab=vss}
C {nfet.sym} 1040 3000 0 0 {name=Nf13 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 2970 0 0 {name=l237 lab=f1_n3}
C {lab_pin.sym} 1020 3000 0 0 {name=l238 lab=clk}
C {lab_pin.sym} 1060 3030 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l240 lab=vss}
C {pfet.sym} 1300 3000 0 0 {name=Pf1k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 3030 0 0 {name=l241 lab=f1_b}
C {lab_pin.sym} 1280 3000 0 0 {name=l242 lab=q1}
C {lab_pin.sym} 1320 2970 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1320 3000 0 0 {name=l244 lab=vdd}
C {pfet.sym} 0 3200 0 0 {name=Pf15 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 3230 0 0 {name=l245 lab=q1}
C {lab_pin.sym} -20 3200 0 0 {name=l246 lab=f1_b}
C {lab_pin.sym} 20 3170 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 20 3200 0 0 {name=l248 lab=vdd}
C {nfet.sym} 260 3200 0 0 {name=Nf14 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 3170 0 0 {name=l249 lab=q1}
C {lab_pin.sym} 240 3200 0 0 {name=l250 lab=clk}
C {lab_pin.sym} 280 3230 0 0 {name=l251 lab=f1_n4}
C {lab_pin.sym} 280 3200 0 0 {name=l252 lab=vss}
C {nfet.sym} 520 3200 0 0 {name=Nf15 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 3170 0 0 {name=l253 lab=f1_n4}
C {lab_pin.sym} 500 3200 0 0 {name=l254 lab=f1_b}
C {lab_pin.sym} 540 3230 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 540 3200 0 0 {name=l256 lab=vss}
T {FF2: Q2' = Q1 (Q0 + Q2) and not clr; the (Q0 + Q2) term makes the count self-correcting} 0 3510 0 0 0.3 0.3 {}
C {nfet.sym} 0 3600 0 0 {name=Nd2a l=21n nfin=2 why="self-correcting D gate, series q1"}
C {lab_pin.sym} 20 3570 0 0 {name=l257 lab=d2}
C {lab_pin.sym} -20 3600 0 0 {name=l258 lab=q1}
C {lab_pin.sym} 20 3630 0 0 {name=l259 lab=d2_x}
C {lab_pin.sym} 20 3600 0 0 {name=l260 lab=vss}
C {nfet.sym} 260 3600 0 0 {name=Nd2b l=21n nfin=2 why="series clear"}
C {lab_pin.sym} 280 3570 0 0 {name=l261 lab=d2_x}
C {lab_pin.sym} 240 3600 0 0 {name=l262 lab=clrb}
C {lab_pin.sym} 280 3630 0 0 {name=l263 lab=d2_y}
C {lab_pin.sym} 280 3600 0 0 {name=l264 lab=vss}
C {nfet.sym} 520 3600 0 0 {name=Nd2c l=21n nfin=2 why="q0 or q2 in parallel"}
C {lab_pin.sym} 540 3570 0 0 {name=l265 lab=d2_y}
C {lab_pin.sym} 500 3600 0 0 {name=l266 lab=q0}
C {lab_pin.sym} 540 3630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 540 3600 0 0 {name=l268 lab=vss}
C {nfet.sym} 780 3600 0 0 {name=Nd2d l=21n nfin=2 why="q0 or q2 in parallel"}
C {lab_pin.sym} 800 3570 0 0 {name=l269 lab=d2_y}
C {lab_pin.sym} 760 3600 0 0 {name=l270 lab=q2}
C {lab_pin.sym} 800 3630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 800 3600 0 0 {name=l272 lab=vss}
C {pfet.sym} 1040 3600 0 0 {name=Pd2a l=21n nfin=1 why="pull-up q1"}
C {lab_pin.sym} 1060 3630 0 0 {name=l273 lab=d2}
C {lab_pin.sym} 1020 3600 0 0 {name=l274 lab=q1}
C {lab_pin.sym} 1060 3570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1060 3600 0 0 {name=l276 lab=vdd}
C {pfet.sym} 1300 3600 0 0 {name=Pd2b l=21n nfin=1 why="pull-up clear"}
C {lab_pin.sym} 1320 3630 0 0 {name=l277 lab=d2}
C {lab_pin.sym} 1280 3600 0 0 {name=l278 lab=clrb}
C {lab_pin.sym} 1320 3570 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1320 3600 0 0 {name=l280 lab=vdd}
C {pfet.sym} 0 3800 0 0 {name=Pd2c l=21n nfin=1 why="pull-up q0 and q2 in series"}
C {lab_pin.sym} 20 3830 0 0 {name=l281 lab=d2}
C {lab_pin.sym} -20 3800 0 0 {name=l282 lab=q0}
C {lab_pin.sym} 20 3770 0 0 {name=l283 lab=d2_z}
C {lab_pin.sym} 20 3800 0 0 {name=l284 lab=vdd}
C {pfet.sym} 260 3800 0 0 {name=Pd2d l=21n nfin=1 why="pull-up q0 and q2 in series"}
C {lab_pin.sym} 280 3830 0 0 {name=l285 lab=d2_z}
C {lab_pin.sym} 240 3800 0 0 {name=l286 lab=q2}
C {lab_pin.sym} 280 3770 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 280 3800 0 0 {name=l288 lab=vdd}
C {pfet.sym} 520 3800 0 0 {name=Pf21 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 540 3830 0 0 {name=l289 lab=f2_n1}
C {lab_pin.sym} 500 3800 0 0 {name=l290 lab=d2}
C {lab_pin.sym} 540 3770 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 540 3800 0 0 {name=l292 lab=vdd}
C {pfet.sym} 780 3800 0 0 {name=Pf22 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 800 3830 0 0 {name=l293 lab=f2_a}
C {lab_pin.sym} 760 3800 0 0 {name=l294 lab=clk}
C {lab_pin.sym} 800 3770 0 0 {name=l295 lab=f2_n1}
C {lab_pin.sym} 800 3800 0 0 {name=l296 lab=vdd}
C {nfet.sym} 1040 3800 0 0 {name=Nf21 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 1060 3770 0 0 {name=l297 lab=f2_a}
C {lab_pin.sym} 1020 3800 0 0 {name=l298 lab=d2}
C {lab_pin.sym} 1060 3830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1060 3800 0 0 {name=l300 lab=vss}
C {pfet.sym} 1300 3800 0 0 {name=Pf23 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 1320 3830 0 0 {name=l301 lab=f2_n2}
C {lab_pin.sym} 1280 3800 0 0 {name=l302 lab=clk}
C {lab_pin.sym} 1320 3770 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1320 3800 0 0 {name=l304 lab=vdd}
C {pfet.sym} 0 4000 0 0 {name=Pf24 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 20 4030 0 0 {name=l305 lab=f2_b}
C {lab_pin.sym} -20 4000 0 0 {name=l306 lab=f2_a}
C {lab_pin.sym} 20 3970 0 0 {name=l307 lab=f2_n2}
C {lab_pin.sym} 20 4000 0 0 {name=l308 lab=vdd}
C {nfet.sym} 260 4000 0 0 {name=Nf22 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 280 3970 0 0 {name=l309 lab=f2_b}
C {lab_pin.sym} 240 4000 0 0 {name=l310 lab=f2_a}
C {lab_pin.sym} 280 4030 0 0 {name=l311 lab=f2_n3}
C {lab_pin.sym} 280 4000 0 0 {name=l312 lab=vss}
C {nfet.sym} 520 4000 0 0 {name=Nf23 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 540 3970 0 0 {name=l313 lab=f2_n3}
C {lab_pin.sym} 500 4000 0 0 {name=l314 lab=clk}
C {lab_pin.sym} 540 4030 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 540 4000 0 0 {name=l316 lab=vss}
C {pfet.sym} 780 4000 0 0 {name=Pf2k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 800 4030 0 0 {name=l317 lab=f2_b}
C {lab_pin.sym} 760 4000 0 0 {name=l318 lab=q2}
C {lab_pin.sym} 800 3970 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 800 4000 0 0 {name=l320 lab=vdd}
C {pfet.sym} 1040 4000 0 0 {name=Pf25 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 1060 4030 0 0 {name=l321 lab=q2}
C {lab_pin.sym} 1020 4000 0 0 {name=l322 lab=f2_b}
C {lab_pin.sym} 1060 3970 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1060 4000 0 0 {name=l324 lab=vdd}
C {nfet.sym} 1300 4000 0 0 {name=Nf24 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 1320 3970 0 0 {name=l325 lab=q2}
C {lab_pin.sym} 1280 4000 0 0 {name=l326 lab=clk}
C {lab_pin.sym} 1320 4030 0 0 {name=l327 lab=f2_n4}
C {lab_pin.sym} 1320 4000 0 0 {name=l328 lab=vss}
C {nfet.sym} 0 4200 0 0 {name=Nf25 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 20 4170 0 0 {name=l329 lab=f2_n4}
C {lab_pin.sym} -20 4200 0 0 {name=l330 lab=f2_b}
C {lab_pin.sym} 20 4230 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l332 lab=vss}
T {FF3: Q3' = Q2 and not clr} 0 4510 0 0 0.3 0.3 {}
C {nfet.sym} 0 4600 0 0 {name=Nd3a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 4570 0 0 {name=l333 lab=d3}
C {lab_pin.sym} -20 4600 0 0 {name=l334 lab=q2}
C {lab_pin.sym} 20 4630 0 0 {name=l335 lab=d3_x}
C {lab_pin.sym} 20 4600 0 0 {name=l336 lab=vss}
C {nfet.sym} 260 4600 0 0 {name=Nd3b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 4570 0 0 {name=l337 lab=d3_x}
C {lab_pin.sym} 240 4600 0 0 {name=l338 lab=clrb}
C {lab_pin.sym} 280 4630 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 280 4600 0 0 {name=l340 lab=vss}
C {pfet.sym} 520 4600 0 0 {name=Pd3a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 4630 0 0 {name=l341 lab=d3}
C {lab_pin.sym} 500 4600 0 0 {name=l342 lab=q2}
C {lab_pin.sym} 540 4570 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 540 4600 0 0 {name=l344 lab=vdd}
C {pfet.sym} 780 4600 0 0 {name=Pd3b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 4630 0 0 {name=l345 lab=d3}
C {lab_pin.sym} 760 4600 0 0 {name=l346 lab=clrb}
C {lab_pin.sym} 800 4570 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 800 4600 0 0 {name=l348 lab=vdd}
C {pfet.sym} 1040 4600 0 0 {name=Pf31 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 4630 0 0 {name=l349 lab=f3_n1}
C {lab_pin.sym} 1020 4600 0 0 {name=l350 lab=d3}
C {lab_pin.sym} 1060 4570 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 1060 4600 0 0 {name=l352 lab=vdd}
C {pfet.sym} 1300 4600 0 0 {name=Pf32 l=21n nfin=1 why="stage 1 clock, one fin keeps the tap's load small"}
C {lab_pin.sym} 1320 4630 0 0 {name=l353 lab=f3_a}
C {lab_pin.sym} 1280 4600 0 0 {name=l354 lab=clk}
C {lab_pin.sym} 1320 4570 0 0 {name=l355 lab=f3_n1}
C {lab_pin.sym} 1320 4600 0 0 {name=l356 lab=vdd}
C {nfet.sym} 0 4800 0 0 {name=Nf31 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 4770 0 0 {name=l357 lab=f3_a}
C {lab_pin.sym} -20 4800 0 0 {name=l358 lab=d3}
C {lab_pin.sym} 20 4830 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 20 4800 0 0 {name=l360 lab=vss}
C {pfet.sym} 260 4800 0 0 {name=Pf33 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 4830 0 0 {name=l361 lab=f3_n2}
C {lab_pin.sym} 240 4800 0 0 {name=l362 lab=clk}
C {lab_pin.sym} 280 4770 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 280 4800 0 0 {name=l364 lab=vdd}
C {pfet.sym} 520 4800 0 0 {name=Pf34 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 4830 0 0 {name=l365 lab=f3_b}
C {lab_pin.sym} 500 4800 0 0 {name=l366 lab=f3_a}
C {lab_pin.sym} 540 4770 0 0 {name=l367 lab=f3_n2}
C {lab_pin.sym} 540 4800 0 0 {name=l368 lab=vdd}
C {nfet.sym} 780 4800 0 0 {name=Nf32 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 4770 0 0 {name=l369 lab=f3_b}
C {lab_pin.sym} 760 4800 0 0 {name=l370 lab=f3_a}
C {lab_pin.sym} 800 4830 0 0 {name=l371 lab=f3_n3}
C {lab_pin.sym} 800 4800 0 0 {name=l372 lab=vss}
C {nfet.sym} 1040 4800 0 0 {name=Nf33 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 4770 0 0 {name=l373 lab=f3_n3}
C {lab_pin.sym} 1020 4800 0 0 {name=l374 lab=clk}
C {lab_pin.sym} 1060 4830 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1060 4800 0 0 {name=l376 lab=vss}
C {pfet.sym} 1300 4800 0 0 {name=Pf3k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 4830 0 0 {name=l377 lab=f3_b}
C {lab_pin.sym} 1280 4800 0 0 {name=l378 lab=q3}
C {lab_pin.sym} 1320 4770 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1320 4800 0 0 {name=l380 lab=vdd}
C {pfet.sym} 0 5000 0 0 {name=Pf35 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 5030 0 0 {name=l381 lab=q3}
C {lab_pin.sym} -20 5000 0 0 {name=l382 lab=f3_b}
C {lab_pin.sym} 20 4970 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=l384 lab=vdd}
C {nfet.sym} 260 5000 0 0 {name=Nf34 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 4970 0 0 {name=l385 lab=q3}
C {lab_pin.sym} 240 5000 0 0 {name=l386 lab=clk}
C {lab_pin.sym} 280 5030 0 0 {name=l387 lab=f3_n4}
C {lab_pin.sym} 280 5000 0 0 {name=l388 lab=vss}
C {nfet.sym} 520 5000 0 0 {name=Nf35 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 4970 0 0 {name=l389 lab=f3_n4}
C {lab_pin.sym} 500 5000 0 0 {name=l390 lab=f3_b}
C {lab_pin.sym} 540 5030 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 540 5000 0 0 {name=l392 lab=vss}
T {state buffers: q2b, q3b; div_clk = Q3 (the ring divided by 8, 50 % duty)} 0 5310 0 0 0.3 0.3 {}
C {nfet.sym} 0 5400 0 0 {name=Nq2 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 20 5370 0 0 {name=l393 lab=q2b}
C {lab_pin.sym} -20 5400 0 0 {name=l394 lab=q2}
C {lab_pin.sym} 20 5430 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 20 5400 0 0 {name=l396 lab=vss}
C {pfet.sym} 260 5400 0 0 {name=Pq2 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 280 5430 0 0 {name=l397 lab=q2b}
C {lab_pin.sym} 240 5400 0 0 {name=l398 lab=q2}
C {lab_pin.sym} 280 5370 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 280 5400 0 0 {name=l400 lab=vdd}
C {nfet.sym} 520 5400 0 0 {name=Nq3 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 540 5370 0 0 {name=l401 lab=q3b}
C {lab_pin.sym} 500 5400 0 0 {name=l402 lab=q3}
C {lab_pin.sym} 540 5430 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 540 5400 0 0 {name=l404 lab=vss}
C {pfet.sym} 780 5400 0 0 {name=Pq3 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 800 5430 0 0 {name=l405 lab=q3b}
C {lab_pin.sym} 760 5400 0 0 {name=l406 lab=q3}
C {lab_pin.sym} 800 5370 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 800 5400 0 0 {name=l408 lab=vdd}
C {nfet.sym} 1040 5400 0 0 {name=Ndc l=21n nfin=2 why="drives the logic's clock input: two fins"}
C {lab_pin.sym} 1060 5370 0 0 {name=l409 lab=div_clk}
C {lab_pin.sym} 1020 5400 0 0 {name=l410 lab=q3b}
C {lab_pin.sym} 1060 5430 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1060 5400 0 0 {name=l412 lab=vss}
C {pfet.sym} 1300 5400 0 0 {name=Pdc l=21n nfin=2 why="drives the logic's clock input: two fins"}
C {lab_pin.sym} 1320 5430 0 0 {name=l413 lab=div_clk}
C {lab_pin.sym} 1280 5400 0 0 {name=l414 lab=q3b}
C {lab_pin.sym} 1320 5370 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1320 5400 0 0 {name=l416 lab=vdd}
T {window enable: wenb = NOT(S7 and ens and not TO), S7 = not Q2 and Q3 (only state 0001)} 0 5710 0 0 0.3 0.3 {}
C {nfet.sym} 0 5800 0 0 {name=Nwa l=21n nfin=2 why="NAND4, settles half a period before the window opens"}
C {lab_pin.sym} 20 5770 0 0 {name=l417 lab=wenb}
C {lab_pin.sym} -20 5800 0 0 {name=l418 lab=q2b}
C {lab_pin.sym} 20 5830 0 0 {name=l419 lab=w_x}
C {lab_pin.sym} 20 5800 0 0 {name=l420 lab=vss}
C {nfet.sym} 260 5800 0 0 {name=Nwb l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 280 5770 0 0 {name=l421 lab=w_x}
C {lab_pin.sym} 240 5800 0 0 {name=l422 lab=q3}
C {lab_pin.sym} 280 5830 0 0 {name=l423 lab=w_y}
C {lab_pin.sym} 280 5800 0 0 {name=l424 lab=vss}
C {nfet.sym} 520 5800 0 0 {name=Nwc l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 540 5770 0 0 {name=l425 lab=w_y}
C {lab_pin.sym} 500 5800 0 0 {name=l426 lab=ens}
C {lab_pin.sym} 540 5830 0 0 {name=l427 lab=w_z}
C {lab_pin.sym} 540 5800 0 0 {name=l428 lab=vss}
C {nfet.sym} 780 5800 0 0 {name=Nwd l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 800 5770 0 0 {name=l429 lab=w_z}
C {lab_pin.sym} 760 5800 0 0 {name=l430 lab=tob}
C {lab_pin.sym} 800 5830 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 800 5800 0 0 {name=l432 lab=vss}
C {pfet.sym} 1040 5800 0 0 {name=Pwa l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 1060 5830 0 0 {name=l433 lab=wenb}
C {lab_pin.sym} 1020 5800 0 0 {name=l434 lab=q2b}
C {lab_pin.sym} 1060 5770 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1060 5800 0 0 {name=l436 lab=vdd}
C {pfet.sym} 1300 5800 0 0 {name=Pwb l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 1320 5830 0 0 {name=l437 lab=wenb}
C {lab_pin.sym} 1280 5800 0 0 {name=l438 lab=q3}
C {lab_pin.sym} 1320 5770 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 1320 5800 0 0 {name=l440 lab=vdd}
C {pfet.sym} 0 6000 0 0 {name=Pwc l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 20 6030 0 0 {name=l441 lab=wenb}
C {lab_pin.sym} -20 6000 0 0 {name=l442 lab=ens}
C {lab_pin.sym} 20 5970 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 20 6000 0 0 {name=l444 lab=vdd}
C {pfet.sym} 260 6000 0 0 {name=Pwd l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 280 6030 0 0 {name=l445 lab=wenb}
C {lab_pin.sym} 240 6000 0 0 {name=l446 lab=tob}
C {lab_pin.sym} 280 5970 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 280 6000 0 0 {name=l448 lab=vdd}
T {time-out: if no tap edge ends the window (REF stopped low, DR8), sel falls about 0.9 ns after it rose} 0 6310 0 0 0.3 0.3 {}
C {nfet.sym} 0 6400 0 0 {name=Nwba l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 20 6370 0 0 {name=l449 lab=wb}
C {lab_pin.sym} -20 6400 0 0 {name=l450 lab=q2b}
C {lab_pin.sym} 20 6430 0 0 {name=l451 lab=wb_x}
C {lab_pin.sym} 20 6400 0 0 {name=l452 lab=vss}
C {nfet.sym} 260 6400 0 0 {name=Nwbb l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 280 6370 0 0 {name=l453 lab=wb_x}
C {lab_pin.sym} 240 6400 0 0 {name=l454 lab=q3}
C {lab_pin.sym} 280 6430 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 280 6400 0 0 {name=l456 lab=vss}
C {pfet.sym} 520 6400 0 0 {name=Pwba l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 540 6430 0 0 {name=l457 lab=wb}
C {lab_pin.sym} 500 6400 0 0 {name=l458 lab=q2b}
C {lab_pin.sym} 540 6370 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 540 6400 0 0 {name=l460 lab=vdd}
C {pfet.sym} 780 6400 0 0 {name=Pwbb l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 800 6430 0 0 {name=l461 lab=wb}
C {lab_pin.sym} 760 6400 0 0 {name=l462 lab=q3}
C {lab_pin.sym} 800 6370 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 800 6400 0 0 {name=l464 lab=vdd}
C {nfet.sym} 1040 6400 0 0 {name=Ntia l=21n nfin=1 why="NOR2: tin = S7 and clk low"}
C {lab_pin.sym} 1060 6370 0 0 {name=l465 lab=tin}
C {lab_pin.sym} 1020 6400 0 0 {name=l466 lab=wb}
C {lab_pin.sym} 1060 6430 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 1060 6400 0 0 {name=l468 lab=vss}
C {nfet.sym} 1300 6400 0 0 {name=Ntib l=21n nfin=1 why="NOR2, one fin on the tap"}
C {lab_pin.sym} 1320 6370 0 0 {name=l469 lab=tin}
C {lab_pin.sym} 1280 6400 0 0 {name=l470 lab=clk}
C {lab_pin.sym} 1320 6430 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 1320 6400 0 0 {name=l472 lab=vss}
C {pfet.sym} 0 6600 0 0 {name=Ptia l=21n nfin=1 why="NOR2 pull-up"}
C {lab_pin.sym} 20 6630 0 0 {name=l473 lab=tin_x}
C {lab_pin.sym} -20 6600 0 0 {name=l474 lab=wb}
C {lab_pin.sym} 20 6570 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 20 6600 0 0 {name=l476 lab=vdd}
C {pfet.sym} 260 6600 0 0 {name=Ptib l=21n nfin=1 why="NOR2 pull-up, one fin on the tap"}
C {lab_pin.sym} 280 6630 0 0 {name=l477 lab=tin}
C {lab_pin.sym} 240 6600 0 0 {name=l478 lab=clk}
C {lab_pin.sym} 280 6570 0 0 {name=l479 lab=tin_x}
C {lab_pin.sym} 280 6600 0 0 {name=l480 lab=vdd}
C {res.sym} 520 6600 0 0 {name=Rto value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 520 6570 0 0 {name=l481 lab=tin}
C {lab_pin.sym} 520 6630 0 0 {name=l482 lab=trc}
C {capa.sym} 780 6600 0 0 {name=Cto value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 780 6570 0 0 {name=l483 lab=trc}
C {lab_pin.sym} 780 6630 0 0 {name=l484 lab=vss}
C {nfet.sym} 1040 6600 0 0 {name=Nto l=21n nfin=1 why="time-out threshold, RC 1.25 ns at tt: far beyond any window"}
C {lab_pin.sym} 1060 6570 0 0 {name=l485 lab=tob}
C {lab_pin.sym} 1020 6600 0 0 {name=l486 lab=trc}
C {lab_pin.sym} 1060 6630 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 1060 6600 0 0 {name=l488 lab=vss}
C {pfet.sym} 1300 6600 0 0 {name=Pto l=21n nfin=1 why="time-out threshold, RC 1.25 ns at tt: far beyond any window"}
C {lab_pin.sym} 1320 6630 0 0 {name=l489 lab=tob}
C {lab_pin.sym} 1280 6600 0 0 {name=l490 lab=trc}
C {lab_pin.sym} 1320 6570 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 1320 6600 0 0 {name=l492 lab=vdd}
T {sel = NOT(rstb + alignb . alqb . (wenb + clk)): one gate from the tap, so sel tracks tap1 closely} 0 6910 0 0 0.3 0.3 {}
C {pfet.sym} 0 7000 0 0 {name=Psa l=21n nfin=8 why="series reset, wide: three PMOS in series on the window path"}
C {lab_pin.sym} 20 7030 0 0 {name=l493 lab=s_x}
C {lab_pin.sym} -20 7000 0 0 {name=l494 lab=rstb}
C {lab_pin.sym} 20 6970 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 20 7000 0 0 {name=l496 lab=vdd}
C {pfet.sym} 260 7000 0 0 {name=Psb l=21n nfin=6 why="window enable"}
C {lab_pin.sym} 280 7030 0 0 {name=l497 lab=s_y}
C {lab_pin.sym} 240 7000 0 0 {name=l498 lab=wenb}
C {lab_pin.sym} 280 6970 0 0 {name=l499 lab=s_x}
C {lab_pin.sym} 280 7000 0 0 {name=l500 lab=vdd}
C {pfet.sym} 520 7000 0 0 {name=Psc l=21n nfin=6 why="tap1 low opens the window: last in the stack, nearest the output"}
C {lab_pin.sym} 540 7030 0 0 {name=l501 lab=sel}
C {lab_pin.sym} 500 7000 0 0 {name=l502 lab=clk}
C {lab_pin.sym} 540 6970 0 0 {name=l503 lab=s_y}
C {lab_pin.sym} 540 7000 0 0 {name=l504 lab=vdd}
C {pfet.sym} 780 7000 0 0 {name=Psd l=21n nfin=4 why="align forces sel high within a gate delay"}
C {lab_pin.sym} 800 7030 0 0 {name=l505 lab=sel}
C {lab_pin.sym} 760 7000 0 0 {name=l506 lab=alignb}
C {lab_pin.sym} 800 6970 0 0 {name=l507 lab=s_x}
C {lab_pin.sym} 800 7000 0 0 {name=l508 lab=vdd}
C {pfet.sym} 1040 7000 0 0 {name=Pse l=21n nfin=1 why="holds sel while alq; align has already raised it"}
C {lab_pin.sym} 1060 7030 0 0 {name=l509 lab=sel}
C {lab_pin.sym} 1020 7000 0 0 {name=l510 lab=alqb}
C {lab_pin.sym} 1060 6970 0 0 {name=l511 lab=s_x}
C {lab_pin.sym} 1060 7000 0 0 {name=l512 lab=vdd}
C {nfet.sym} 1300 7000 0 0 {name=Nsa l=21n nfin=2 why="reset pulls sel low"}
C {lab_pin.sym} 1320 6970 0 0 {name=l513 lab=sel}
C {lab_pin.sym} 1280 7000 0 0 {name=l514 lab=rstb}
C {lab_pin.sym} 1320 7030 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 1320 7000 0 0 {name=l516 lab=vss}
C {nfet.sym} 0 7200 0 0 {name=Nsb l=21n nfin=6 why="tap1 rise closes the window, nearest the output"}
C {lab_pin.sym} 20 7170 0 0 {name=l517 lab=sel}
C {lab_pin.sym} -20 7200 0 0 {name=l518 lab=clk}
C {lab_pin.sym} 20 7230 0 0 {name=l519 lab=s_m}
C {lab_pin.sym} 20 7200 0 0 {name=l520 lab=vss}
C {nfet.sym} 260 7200 0 0 {name=Nsc l=21n nfin=2 why="no window outside S7"}
C {lab_pin.sym} 280 7170 0 0 {name=l521 lab=sel}
C {lab_pin.sym} 240 7200 0 0 {name=l522 lab=wenb}
C {lab_pin.sym} 280 7230 0 0 {name=l523 lab=s_m}
C {lab_pin.sym} 280 7200 0 0 {name=l524 lab=vss}
C {nfet.sym} 520 7200 0 0 {name=Nsd l=21n nfin=6 why="release: alqb rises at the tap edge REF produced"}
C {lab_pin.sym} 540 7170 0 0 {name=l525 lab=s_m}
C {lab_pin.sym} 500 7200 0 0 {name=l526 lab=alqb}
C {lab_pin.sym} 540 7230 0 0 {name=l527 lab=s_n}
C {lab_pin.sym} 540 7200 0 0 {name=l528 lab=vss}
C {nfet.sym} 780 7200 0 0 {name=Nse l=21n nfin=6 why="align low; three in series, so six fins"}
C {lab_pin.sym} 800 7170 0 0 {name=l529 lab=s_n}
C {lab_pin.sym} 760 7200 0 0 {name=l530 lab=alignb}
C {lab_pin.sym} 800 7230 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 800 7200 0 0 {name=l532 lab=vss}
