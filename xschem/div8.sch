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
T {inputs: rstb, align_r = align and rst_n, inj_enb (static, slow-changing controls)} 0 -90 0 0 0.3 0.3 {}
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
C {nfet.sym} 520 0 0 0 {name=Naia l=21n nfin=2 why="alignb = NOT(align and rst_n): align's fast path"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=alignb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=align}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=ai_x}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 780 0 0 0 {name=Naib l=21n nfin=2 why="alignb = NOT(align and rst_n): align's fast path"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ai_x}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1040 0 0 0 {name=Paia l=21n nfin=2 why="alignb = NOT(align and rst_n): align's fast path"}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=alignb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=align}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1300 0 0 0 {name=Paib l=21n nfin=2 why="alignb = NOT(align and rst_n): align's fast path"}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=alignb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=rst_n}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nar l=21n nfin=2 why="align and rst_n: to FF_ALF and the hold NOR"}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=align_r}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=alignb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {pfet.sym} 260 200 0 0 {name=Par l=21n nfin=2 why="align and rst_n: to FF_ALF and the hold NOR"}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=align_r}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=alignb}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 520 200 0 0 {name=Nei l=21n nfin=1 why="inj_en is retimed by a flop: one fin"}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=inj_enb}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=inj_en}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 780 200 0 0 {name=Pei l=21n nfin=1 why="inj_en is retimed by a flop: one fin"}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=inj_enb}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=inj_en}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vdd}
T {clock: sel's gate takes tap1 itself; clkb (tap1 inverted) clocks FF_ALF, clkd the others} 0 510 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Nck1 l=21n nfin=2 why="the only load besides sel's gate on tap1"}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {pfet.sym} 260 600 0 0 {name=Pck1 l=21n nfin=2 why="the only load besides sel's gate on tap1"}
C {lab_pin.sym} 280 630 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 240 600 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 280 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l48 lab=vdd}
C {nfet.sym} 520 600 0 0 {name=Nck2 l=21n nfin=4 why="drives the clocks of six flops"}
C {lab_pin.sym} 540 570 0 0 {name=l49 lab=clkd}
C {lab_pin.sym} 500 600 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 540 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 780 600 0 0 {name=Pck2 l=21n nfin=4 why="drives the clocks of six flops"}
C {lab_pin.sym} 800 630 0 0 {name=l53 lab=clkd}
C {lab_pin.sym} 760 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l56 lab=vdd}
T {FF_ALF: align_r sampled at tap1's fall (clkb's rise); alfb = NOT align_r sampled} 0 910 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Paf1 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 20 1030 0 0 {name=l57 lab=af_n1}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=align_r}
C {lab_pin.sym} 20 970 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=vdd}
C {pfet.sym} 260 1000 0 0 {name=Paf2 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 280 1030 0 0 {name=l61 lab=af_a}
C {lab_pin.sym} 240 1000 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 280 970 0 0 {name=l63 lab=af_n1}
C {lab_pin.sym} 280 1000 0 0 {name=l64 lab=vdd}
C {nfet.sym} 520 1000 0 0 {name=Naf1 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 540 970 0 0 {name=l65 lab=af_a}
C {lab_pin.sym} 500 1000 0 0 {name=l66 lab=align_r}
C {lab_pin.sym} 540 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l68 lab=vss}
C {pfet.sym} 780 1000 0 0 {name=Paf3 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 800 1030 0 0 {name=l69 lab=af_n2}
C {lab_pin.sym} 760 1000 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 800 970 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 800 1000 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1040 1000 0 0 {name=Paf4 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 1060 1030 0 0 {name=l73 lab=af_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l74 lab=af_a}
C {lab_pin.sym} 1060 970 0 0 {name=l75 lab=af_n2}
C {lab_pin.sym} 1060 1000 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1300 1000 0 0 {name=Naf2 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 1320 970 0 0 {name=l77 lab=af_b}
C {lab_pin.sym} 1280 1000 0 0 {name=l78 lab=af_a}
C {lab_pin.sym} 1320 1030 0 0 {name=l79 lab=af_n3}
C {lab_pin.sym} 1320 1000 0 0 {name=l80 lab=vss}
C {nfet.sym} 0 1200 0 0 {name=Naf3 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=af_n3}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
C {pfet.sym} 260 1200 0 0 {name=Pafk l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 280 1230 0 0 {name=l85 lab=af_b}
C {lab_pin.sym} 240 1200 0 0 {name=l86 lab=alfb}
C {lab_pin.sym} 280 1170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l88 lab=vdd}
C {pfet.sym} 520 1200 0 0 {name=Paf5 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 540 1230 0 0 {name=l89 lab=alfb}
C {lab_pin.sym} 500 1200 0 0 {name=l90 lab=af_b}
C {lab_pin.sym} 540 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l92 lab=vdd}
C {nfet.sym} 780 1200 0 0 {name=Naf4 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 800 1170 0 0 {name=l93 lab=alfb}
C {lab_pin.sym} 760 1200 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 800 1230 0 0 {name=l95 lab=af_n4}
C {lab_pin.sym} 800 1200 0 0 {name=l96 lab=vss}
C {nfet.sym} 1040 1200 0 0 {name=Naf5 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 1060 1170 0 0 {name=l97 lab=af_n4}
C {lab_pin.sym} 1020 1200 0 0 {name=l98 lab=af_b}
C {lab_pin.sym} 1060 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l100 lab=vss}
C {nfet.sym} 1300 1200 0 0 {name=Naf l=21n nfin=2 why="static copy: to FF_AL2 and the hold NOR"}
C {lab_pin.sym} 1320 1170 0 0 {name=l101 lab=alf}
C {lab_pin.sym} 1280 1200 0 0 {name=l102 lab=alfb}
C {lab_pin.sym} 1320 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l104 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=Paf l=21n nfin=2 why="static copy: to FF_AL2 and the hold NOR"}
C {lab_pin.sym} 20 1430 0 0 {name=l105 lab=alf}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=alfb}
C {lab_pin.sym} 20 1370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l108 lab=vdd}
T {FF_AL2: alf sampled at tap1's rise; with clkb, alq2 holds sel up to the first rise after a fall that saw align low} 0 1710 0 0 0.3 0.3 {}
C {pfet.sym} 0 1800 0 0 {name=Pa21 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 20 1830 0 0 {name=l109 lab=a2_n1}
C {lab_pin.sym} -20 1800 0 0 {name=l110 lab=alf}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l112 lab=vdd}
C {pfet.sym} 260 1800 0 0 {name=Pa22 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 280 1830 0 0 {name=l113 lab=a2_a}
C {lab_pin.sym} 240 1800 0 0 {name=l114 lab=clkd}
C {lab_pin.sym} 280 1770 0 0 {name=l115 lab=a2_n1}
C {lab_pin.sym} 280 1800 0 0 {name=l116 lab=vdd}
C {nfet.sym} 520 1800 0 0 {name=Na21 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 540 1770 0 0 {name=l117 lab=a2_a}
C {lab_pin.sym} 500 1800 0 0 {name=l118 lab=alf}
C {lab_pin.sym} 540 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l120 lab=vss}
C {pfet.sym} 780 1800 0 0 {name=Pa23 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 800 1830 0 0 {name=l121 lab=a2_n2}
C {lab_pin.sym} 760 1800 0 0 {name=l122 lab=clkd}
C {lab_pin.sym} 800 1770 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 800 1800 0 0 {name=l124 lab=vdd}
C {pfet.sym} 1040 1800 0 0 {name=Pa24 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 1060 1830 0 0 {name=l125 lab=a2_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l126 lab=a2_a}
C {lab_pin.sym} 1060 1770 0 0 {name=l127 lab=a2_n2}
C {lab_pin.sym} 1060 1800 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1300 1800 0 0 {name=Na22 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 1320 1770 0 0 {name=l129 lab=a2_b}
C {lab_pin.sym} 1280 1800 0 0 {name=l130 lab=a2_a}
C {lab_pin.sym} 1320 1830 0 0 {name=l131 lab=a2_n3}
C {lab_pin.sym} 1320 1800 0 0 {name=l132 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=Na23 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 20 1970 0 0 {name=l133 lab=a2_n3}
C {lab_pin.sym} -20 2000 0 0 {name=l134 lab=clkd}
C {lab_pin.sym} 20 2030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l136 lab=vss}
C {pfet.sym} 260 2000 0 0 {name=Pa2k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 280 2030 0 0 {name=l137 lab=a2_b}
C {lab_pin.sym} 240 2000 0 0 {name=l138 lab=alq2b}
C {lab_pin.sym} 280 1970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l140 lab=vdd}
C {pfet.sym} 520 2000 0 0 {name=Pa25 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 540 2030 0 0 {name=l141 lab=alq2b}
C {lab_pin.sym} 500 2000 0 0 {name=l142 lab=a2_b}
C {lab_pin.sym} 540 1970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 540 2000 0 0 {name=l144 lab=vdd}
C {nfet.sym} 780 2000 0 0 {name=Na24 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 800 1970 0 0 {name=l145 lab=alq2b}
C {lab_pin.sym} 760 2000 0 0 {name=l146 lab=clkd}
C {lab_pin.sym} 800 2030 0 0 {name=l147 lab=a2_n4}
C {lab_pin.sym} 800 2000 0 0 {name=l148 lab=vss}
C {nfet.sym} 1040 2000 0 0 {name=Na25 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 1060 1970 0 0 {name=l149 lab=a2_n4}
C {lab_pin.sym} 1020 2000 0 0 {name=l150 lab=a2_b}
C {lab_pin.sym} 1060 2030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1060 2000 0 0 {name=l152 lab=vss}
T {clear: clr = alq2 or not rst_n; the count is loaded with S0 while clr} 0 2310 0 0 0.3 0.3 {}
C {nfet.sym} 0 2400 0 0 {name=Ncla l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 20 2370 0 0 {name=l153 lab=clr}
C {lab_pin.sym} -20 2400 0 0 {name=l154 lab=alq2b}
C {lab_pin.sym} 20 2430 0 0 {name=l155 lab=cl_x}
C {lab_pin.sym} 20 2400 0 0 {name=l156 lab=vss}
C {nfet.sym} 260 2400 0 0 {name=Nclb l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 280 2370 0 0 {name=l157 lab=cl_x}
C {lab_pin.sym} 240 2400 0 0 {name=l158 lab=rst_n}
C {lab_pin.sym} 280 2430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l160 lab=vss}
C {pfet.sym} 520 2400 0 0 {name=Pcla l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 540 2430 0 0 {name=l161 lab=clr}
C {lab_pin.sym} 500 2400 0 0 {name=l162 lab=alq2b}
C {lab_pin.sym} 540 2370 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l164 lab=vdd}
C {pfet.sym} 780 2400 0 0 {name=Pclb l=21n nfin=1 why="clear logic, not timing critical"}
C {lab_pin.sym} 800 2430 0 0 {name=l165 lab=clr}
C {lab_pin.sym} 760 2400 0 0 {name=l166 lab=rst_n}
C {lab_pin.sym} 800 2370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 800 2400 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1040 2400 0 0 {name=Ncb l=21n nfin=1 why="clear to the four D gates"}
C {lab_pin.sym} 1060 2370 0 0 {name=l169 lab=clrb}
C {lab_pin.sym} 1020 2400 0 0 {name=l170 lab=clr}
C {lab_pin.sym} 1060 2430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 2400 0 0 {name=l172 lab=vss}
C {pfet.sym} 1300 2400 0 0 {name=Pcb l=21n nfin=1 why="clear to the four D gates"}
C {lab_pin.sym} 1320 2430 0 0 {name=l173 lab=clrb}
C {lab_pin.sym} 1280 2400 0 0 {name=l174 lab=clr}
C {lab_pin.sym} 1320 2370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l176 lab=vdd}
T {FF_EN: inj_en retimed at the tap edge, so a window is never cut or started mid-way} 0 2710 0 0 0.3 0.3 {}
C {pfet.sym} 0 2800 0 0 {name=Pen1 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 20 2830 0 0 {name=l177 lab=en_n1}
C {lab_pin.sym} -20 2800 0 0 {name=l178 lab=inj_enb}
C {lab_pin.sym} 20 2770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l180 lab=vdd}
C {pfet.sym} 260 2800 0 0 {name=Pen2 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 280 2830 0 0 {name=l181 lab=en_a}
C {lab_pin.sym} 240 2800 0 0 {name=l182 lab=clkd}
C {lab_pin.sym} 280 2770 0 0 {name=l183 lab=en_n1}
C {lab_pin.sym} 280 2800 0 0 {name=l184 lab=vdd}
C {nfet.sym} 520 2800 0 0 {name=Nen1 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 540 2770 0 0 {name=l185 lab=en_a}
C {lab_pin.sym} 500 2800 0 0 {name=l186 lab=inj_enb}
C {lab_pin.sym} 540 2830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 540 2800 0 0 {name=l188 lab=vss}
C {pfet.sym} 780 2800 0 0 {name=Pen3 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 800 2830 0 0 {name=l189 lab=en_n2}
C {lab_pin.sym} 760 2800 0 0 {name=l190 lab=clkd}
C {lab_pin.sym} 800 2770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 800 2800 0 0 {name=l192 lab=vdd}
C {pfet.sym} 1040 2800 0 0 {name=Pen4 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 1060 2830 0 0 {name=l193 lab=en_b}
C {lab_pin.sym} 1020 2800 0 0 {name=l194 lab=en_a}
C {lab_pin.sym} 1060 2770 0 0 {name=l195 lab=en_n2}
C {lab_pin.sym} 1060 2800 0 0 {name=l196 lab=vdd}
C {nfet.sym} 1300 2800 0 0 {name=Nen2 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 1320 2770 0 0 {name=l197 lab=en_b}
C {lab_pin.sym} 1280 2800 0 0 {name=l198 lab=en_a}
C {lab_pin.sym} 1320 2830 0 0 {name=l199 lab=en_n3}
C {lab_pin.sym} 1320 2800 0 0 {name=l200 lab=vss}
C {nfet.sym} 0 3000 0 0 {name=Nen3 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 20 2970 0 0 {name=l201 lab=en_n3}
C {lab_pin.sym} -20 3000 0 0 {name=l202 lab=clkd}
C {lab_pin.sym} 20 3030 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l204 lab=vss}
C {pfet.sym} 260 3000 0 0 {name=Penk l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 280 3030 0 0 {name=l205 lab=en_b}
C {lab_pin.sym} 240 3000 0 0 {name=l206 lab=ens}
C {lab_pin.sym} 280 2970 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 280 3000 0 0 {name=l208 lab=vdd}
C {pfet.sym} 520 3000 0 0 {name=Pen5 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 540 3030 0 0 {name=l209 lab=ens}
C {lab_pin.sym} 500 3000 0 0 {name=l210 lab=en_b}
C {lab_pin.sym} 540 2970 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 540 3000 0 0 {name=l212 lab=vdd}
C {nfet.sym} 780 3000 0 0 {name=Nen4 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 800 2970 0 0 {name=l213 lab=ens}
C {lab_pin.sym} 760 3000 0 0 {name=l214 lab=clkd}
C {lab_pin.sym} 800 3030 0 0 {name=l215 lab=en_n4}
C {lab_pin.sym} 800 3000 0 0 {name=l216 lab=vss}
C {nfet.sym} 1040 3000 0 0 {name=Nen5 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 1060 2970 0 0 {name=l217 lab=en_n4}
C {lab_pin.sym} 1020 3000 0 0 {name=l218 lab=en_b}
C {lab_pin.sym} 1060 3030 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l220 lab=vss}
T {FF0: Q0' = not Q3 and not clr (Johnson twist)} 0 3310 0 0 0.3 0.3 {}
C {nfet.sym} 0 3400 0 0 {name=Nd0a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 3370 0 0 {name=l221 lab=d0}
C {lab_pin.sym} -20 3400 0 0 {name=l222 lab=q3b}
C {lab_pin.sym} 20 3430 0 0 {name=l223 lab=d0_x}
C {lab_pin.sym} 20 3400 0 0 {name=l224 lab=vss}
C {nfet.sym} 260 3400 0 0 {name=Nd0b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 3370 0 0 {name=l225 lab=d0_x}
C {lab_pin.sym} 240 3400 0 0 {name=l226 lab=clrb}
C {lab_pin.sym} 280 3430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 280 3400 0 0 {name=l228 lab=vss}
C {pfet.sym} 520 3400 0 0 {name=Pd0a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 3430 0 0 {name=l229 lab=d0}
C {lab_pin.sym} 500 3400 0 0 {name=l230 lab=q3b}
C {lab_pin.sym} 540 3370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 540 3400 0 0 {name=l232 lab=vdd}
C {pfet.sym} 780 3400 0 0 {name=Pd0b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 3430 0 0 {name=l233 lab=d0}
C {lab_pin.sym} 760 3400 0 0 {name=l234 lab=clrb}
C {lab_pin.sym} 800 3370 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 800 3400 0 0 {name=l236 lab=vdd}
C {pfet.sym} 1040 3400 0 0 {name=Pf01 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 3430 0 0 {name=l237 lab=f0_n1}
C {lab_pin.sym} 1020 3400 0 0 {name=l238 lab=d0}
C {lab_pin.sym} 1060 3370 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1060 3400 0 0 {name=l240 lab=vdd}
C {pfet.sym} 1300 3400 0 0 {name=Pf02 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 1320 3430 0 0 {name=l241 lab=f0_a}
C {lab_pin.sym} 1280 3400 0 0 {name=l242 lab=clkd}
C {lab_pin.sym} 1320 3370 0 0 {name=l243 lab=f0_n1}
C {lab_pin.sym} 1320 3400 0 0 {name=l244 lab=vdd}
C {nfet.sym} 0 3600 0 0 {name=Nf01 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 3570 0 0 {name=l245 lab=f0_a}
C {lab_pin.sym} -20 3600 0 0 {name=l246 lab=d0}
C {lab_pin.sym} 20 3630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l248 lab=vss}
C {pfet.sym} 260 3600 0 0 {name=Pf03 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 3630 0 0 {name=l249 lab=f0_n2}
C {lab_pin.sym} 240 3600 0 0 {name=l250 lab=clkd}
C {lab_pin.sym} 280 3570 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 280 3600 0 0 {name=l252 lab=vdd}
C {pfet.sym} 520 3600 0 0 {name=Pf04 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 3630 0 0 {name=l253 lab=f0_b}
C {lab_pin.sym} 500 3600 0 0 {name=l254 lab=f0_a}
C {lab_pin.sym} 540 3570 0 0 {name=l255 lab=f0_n2}
C {lab_pin.sym} 540 3600 0 0 {name=l256 lab=vdd}
C {nfet.sym} 780 3600 0 0 {name=Nf02 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 3570 0 0 {name=l257 lab=f0_b}
C {lab_pin.sym} 760 3600 0 0 {name=l258 lab=f0_a}
C {lab_pin.sym} 800 3630 0 0 {name=l259 lab=f0_n3}
C {lab_pin.sym} 800 3600 0 0 {name=l260 lab=vss}
C {nfet.sym} 1040 3600 0 0 {name=Nf03 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 3570 0 0 {name=l261 lab=f0_n3}
C {lab_pin.sym} 1020 3600 0 0 {name=l262 lab=clkd}
C {lab_pin.sym} 1060 3630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1060 3600 0 0 {name=l264 lab=vss}
C {pfet.sym} 1300 3600 0 0 {name=Pf0k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 3630 0 0 {name=l265 lab=f0_b}
C {lab_pin.sym} 1280 3600 0 0 {name=l266 lab=q0}
C {lab_pin.sym} 1320 3570 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1320 3600 0 0 {name=l268 lab=vdd}
C {pfet.sym} 0 3800 0 0 {name=Pf05 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 3830 0 0 {name=l269 lab=q0}
C {lab_pin.sym} -20 3800 0 0 {name=l270 lab=f0_b}
C {lab_pin.sym} 20 3770 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 20 3800 0 0 {name=l272 lab=vdd}
C {nfet.sym} 260 3800 0 0 {name=Nf04 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 3770 0 0 {name=l273 lab=q0}
C {lab_pin.sym} 240 3800 0 0 {name=l274 lab=clkd}
C {lab_pin.sym} 280 3830 0 0 {name=l275 lab=f0_n4}
C {lab_pin.sym} 280 3800 0 0 {name=l276 lab=vss}
C {nfet.sym} 520 3800 0 0 {name=Nf05 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 3770 0 0 {name=l277 lab=f0_n4}
C {lab_pin.sym} 500 3800 0 0 {name=l278 lab=f0_b}
C {lab_pin.sym} 540 3830 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 540 3800 0 0 {name=l280 lab=vss}
T {FF1: Q1' = Q0 and not clr} 0 4110 0 0 0.3 0.3 {}
C {nfet.sym} 0 4200 0 0 {name=Nd1a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 4170 0 0 {name=l281 lab=d1}
C {lab_pin.sym} -20 4200 0 0 {name=l282 lab=q0}
C {lab_pin.sym} 20 4230 0 0 {name=l283 lab=d1_x}
C {lab_pin.sym} 20 4200 0 0 {name=l284 lab=vss}
C {nfet.sym} 260 4200 0 0 {name=Nd1b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 4170 0 0 {name=l285 lab=d1_x}
C {lab_pin.sym} 240 4200 0 0 {name=l286 lab=clrb}
C {lab_pin.sym} 280 4230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 280 4200 0 0 {name=l288 lab=vss}
C {pfet.sym} 520 4200 0 0 {name=Pd1a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 4230 0 0 {name=l289 lab=d1}
C {lab_pin.sym} 500 4200 0 0 {name=l290 lab=q0}
C {lab_pin.sym} 540 4170 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 540 4200 0 0 {name=l292 lab=vdd}
C {pfet.sym} 780 4200 0 0 {name=Pd1b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 4230 0 0 {name=l293 lab=d1}
C {lab_pin.sym} 760 4200 0 0 {name=l294 lab=clrb}
C {lab_pin.sym} 800 4170 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 800 4200 0 0 {name=l296 lab=vdd}
C {pfet.sym} 1040 4200 0 0 {name=Pf11 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 4230 0 0 {name=l297 lab=f1_n1}
C {lab_pin.sym} 1020 4200 0 0 {name=l298 lab=d1}
C {lab_pin.sym} 1060 4170 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1060 4200 0 0 {name=l300 lab=vdd}
C {pfet.sym} 1300 4200 0 0 {name=Pf12 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 1320 4230 0 0 {name=l301 lab=f1_a}
C {lab_pin.sym} 1280 4200 0 0 {name=l302 lab=clkd}
C {lab_pin.sym} 1320 4170 0 0 {name=l303 lab=f1_n1}
C {lab_pin.sym} 1320 4200 0 0 {name=l304 lab=vdd}
C {nfet.sym} 0 4400 0 0 {name=Nf11 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 4370 0 0 {name=l305 lab=f1_a}
C {lab_pin.sym} -20 4400 0 0 {name=l306 lab=d1}
C {lab_pin.sym} 20 4430 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 20 4400 0 0 {name=l308 lab=vss}
C {pfet.sym} 260 4400 0 0 {name=Pf13 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 4430 0 0 {name=l309 lab=f1_n2}
C {lab_pin.sym} 240 4400 0 0 {name=l310 lab=clkd}
C {lab_pin.sym} 280 4370 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 280 4400 0 0 {name=l312 lab=vdd}
C {pfet.sym} 520 4400 0 0 {name=Pf14 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 4430 0 0 {name=l313 lab=f1_b}
C {lab_pin.sym} 500 4400 0 0 {name=l314 lab=f1_a}
C {lab_pin.sym} 540 4370 0 0 {name=l315 lab=f1_n2}
C {lab_pin.sym} 540 4400 0 0 {name=l316 lab=vdd}
C {nfet.sym} 780 4400 0 0 {name=Nf12 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 4370 0 0 {name=l317 lab=f1_b}
C {lab_pin.sym} 760 4400 0 0 {name=l318 lab=f1_a}
C {lab_pin.sym} 800 4430 0 0 {name=l319 lab=f1_n3}
C {lab_pin.sym} 800 4400 0 0 {name=l320 lab=vss}
C {nfet.sym} 1040 4400 0 0 {name=Nf13 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 4370 0 0 {name=l321 lab=f1_n3}
C {lab_pin.sym} 1020 4400 0 0 {name=l322 lab=clkd}
C {lab_pin.sym} 1060 4430 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1060 4400 0 0 {name=l324 lab=vss}
C {pfet.sym} 1300 4400 0 0 {name=Pf1k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 4430 0 0 {name=l325 lab=f1_b}
C {lab_pin.sym} 1280 4400 0 0 {name=l326 lab=q1}
C {lab_pin.sym} 1320 4370 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1320 4400 0 0 {name=l328 lab=vdd}
C {pfet.sym} 0 4600 0 0 {name=Pf15 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 4630 0 0 {name=l329 lab=q1}
C {lab_pin.sym} -20 4600 0 0 {name=l330 lab=f1_b}
C {lab_pin.sym} 20 4570 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 20 4600 0 0 {name=l332 lab=vdd}
C {nfet.sym} 260 4600 0 0 {name=Nf14 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 4570 0 0 {name=l333 lab=q1}
C {lab_pin.sym} 240 4600 0 0 {name=l334 lab=clkd}
C {lab_pin.sym} 280 4630 0 0 {name=l335 lab=f1_n4}
C {lab_pin.sym} 280 4600 0 0 {name=l336 lab=vss}
C {nfet.sym} 520 4600 0 0 {name=Nf15 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 4570 0 0 {name=l337 lab=f1_n4}
C {lab_pin.sym} 500 4600 0 0 {name=l338 lab=f1_b}
C {lab_pin.sym} 540 4630 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 540 4600 0 0 {name=l340 lab=vss}
T {FF2: Q2' = Q1 (Q0 + Q2) and not clr; the (Q0 + Q2) term makes the count self-correcting} 0 4910 0 0 0.3 0.3 {}
C {nfet.sym} 0 5000 0 0 {name=Nd2a l=21n nfin=2 why="self-correcting D gate, series q1"}
C {lab_pin.sym} 20 4970 0 0 {name=l341 lab=d2}
C {lab_pin.sym} -20 5000 0 0 {name=l342 lab=q1}
C {lab_pin.sym} 20 5030 0 0 {name=l343 lab=d2_x}
C {lab_pin.sym} 20 5000 0 0 {name=l344 lab=vss}
C {nfet.sym} 260 5000 0 0 {name=Nd2b l=21n nfin=2 why="series clear"}
C {lab_pin.sym} 280 4970 0 0 {name=l345 lab=d2_x}
C {lab_pin.sym} 240 5000 0 0 {name=l346 lab=clrb}
C {lab_pin.sym} 280 5030 0 0 {name=l347 lab=d2_y}
C {lab_pin.sym} 280 5000 0 0 {name=l348 lab=vss}
C {nfet.sym} 520 5000 0 0 {name=Nd2c l=21n nfin=2 why="q0 or q2 in parallel"}
C {lab_pin.sym} 540 4970 0 0 {name=l349 lab=d2_y}
C {lab_pin.sym} 500 5000 0 0 {name=l350 lab=q0}
C {lab_pin.sym} 540 5030 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 540 5000 0 0 {name=l352 lab=vss}
C {nfet.sym} 780 5000 0 0 {name=Nd2d l=21n nfin=2 why="q0 or q2 in parallel"}
C {lab_pin.sym} 800 4970 0 0 {name=l353 lab=d2_y}
C {lab_pin.sym} 760 5000 0 0 {name=l354 lab=q2}
C {lab_pin.sym} 800 5030 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 800 5000 0 0 {name=l356 lab=vss}
C {pfet.sym} 1040 5000 0 0 {name=Pd2a l=21n nfin=1 why="pull-up q1"}
C {lab_pin.sym} 1060 5030 0 0 {name=l357 lab=d2}
C {lab_pin.sym} 1020 5000 0 0 {name=l358 lab=q1}
C {lab_pin.sym} 1060 4970 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1060 5000 0 0 {name=l360 lab=vdd}
C {pfet.sym} 1300 5000 0 0 {name=Pd2b l=21n nfin=1 why="pull-up clear"}
C {lab_pin.sym} 1320 5030 0 0 {name=l361 lab=d2}
C {lab_pin.sym} 1280 5000 0 0 {name=l362 lab=clrb}
C {lab_pin.sym} 1320 4970 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1320 5000 0 0 {name=l364 lab=vdd}
C {pfet.sym} 0 5200 0 0 {name=Pd2c l=21n nfin=1 why="pull-up q0 and q2 in series"}
C {lab_pin.sym} 20 5230 0 0 {name=l365 lab=d2}
C {lab_pin.sym} -20 5200 0 0 {name=l366 lab=q0}
C {lab_pin.sym} 20 5170 0 0 {name=l367 lab=d2_z}
C {lab_pin.sym} 20 5200 0 0 {name=l368 lab=vdd}
C {pfet.sym} 260 5200 0 0 {name=Pd2d l=21n nfin=1 why="pull-up q0 and q2 in series"}
C {lab_pin.sym} 280 5230 0 0 {name=l369 lab=d2_z}
C {lab_pin.sym} 240 5200 0 0 {name=l370 lab=q2}
C {lab_pin.sym} 280 5170 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 280 5200 0 0 {name=l372 lab=vdd}
C {pfet.sym} 520 5200 0 0 {name=Pf21 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 540 5230 0 0 {name=l373 lab=f2_n1}
C {lab_pin.sym} 500 5200 0 0 {name=l374 lab=d2}
C {lab_pin.sym} 540 5170 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 540 5200 0 0 {name=l376 lab=vdd}
C {pfet.sym} 780 5200 0 0 {name=Pf22 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 800 5230 0 0 {name=l377 lab=f2_a}
C {lab_pin.sym} 760 5200 0 0 {name=l378 lab=clkd}
C {lab_pin.sym} 800 5170 0 0 {name=l379 lab=f2_n1}
C {lab_pin.sym} 800 5200 0 0 {name=l380 lab=vdd}
C {nfet.sym} 1040 5200 0 0 {name=Nf21 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 1060 5170 0 0 {name=l381 lab=f2_a}
C {lab_pin.sym} 1020 5200 0 0 {name=l382 lab=d2}
C {lab_pin.sym} 1060 5230 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1060 5200 0 0 {name=l384 lab=vss}
C {pfet.sym} 1300 5200 0 0 {name=Pf23 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 1320 5230 0 0 {name=l385 lab=f2_n2}
C {lab_pin.sym} 1280 5200 0 0 {name=l386 lab=clkd}
C {lab_pin.sym} 1320 5170 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1320 5200 0 0 {name=l388 lab=vdd}
C {pfet.sym} 0 5400 0 0 {name=Pf24 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 20 5430 0 0 {name=l389 lab=f2_b}
C {lab_pin.sym} -20 5400 0 0 {name=l390 lab=f2_a}
C {lab_pin.sym} 20 5370 0 0 {name=l391 lab=f2_n2}
C {lab_pin.sym} 20 5400 0 0 {name=l392 lab=vdd}
C {nfet.sym} 260 5400 0 0 {name=Nf22 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 280 5370 0 0 {name=l393 lab=f2_b}
C {lab_pin.sym} 240 5400 0 0 {name=l394 lab=f2_a}
C {lab_pin.sym} 280 5430 0 0 {name=l395 lab=f2_n3}
C {lab_pin.sym} 280 5400 0 0 {name=l396 lab=vss}
C {nfet.sym} 520 5400 0 0 {name=Nf23 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 540 5370 0 0 {name=l397 lab=f2_n3}
C {lab_pin.sym} 500 5400 0 0 {name=l398 lab=clkd}
C {lab_pin.sym} 540 5430 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 540 5400 0 0 {name=l400 lab=vss}
C {pfet.sym} 780 5400 0 0 {name=Pf2k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 800 5430 0 0 {name=l401 lab=f2_b}
C {lab_pin.sym} 760 5400 0 0 {name=l402 lab=q2}
C {lab_pin.sym} 800 5370 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 800 5400 0 0 {name=l404 lab=vdd}
C {pfet.sym} 1040 5400 0 0 {name=Pf25 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 1060 5430 0 0 {name=l405 lab=q2}
C {lab_pin.sym} 1020 5400 0 0 {name=l406 lab=f2_b}
C {lab_pin.sym} 1060 5370 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1060 5400 0 0 {name=l408 lab=vdd}
C {nfet.sym} 1300 5400 0 0 {name=Nf24 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 1320 5370 0 0 {name=l409 lab=q2}
C {lab_pin.sym} 1280 5400 0 0 {name=l410 lab=clkd}
C {lab_pin.sym} 1320 5430 0 0 {name=l411 lab=f2_n4}
C {lab_pin.sym} 1320 5400 0 0 {name=l412 lab=vss}
C {nfet.sym} 0 5600 0 0 {name=Nf25 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 20 5570 0 0 {name=l413 lab=f2_n4}
C {lab_pin.sym} -20 5600 0 0 {name=l414 lab=f2_b}
C {lab_pin.sym} 20 5630 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 20 5600 0 0 {name=l416 lab=vss}
T {FF3: Q3' = Q2 and not clr} 0 5910 0 0 0.3 0.3 {}
C {nfet.sym} 0 6000 0 0 {name=Nd3a l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 20 5970 0 0 {name=l417 lab=d3}
C {lab_pin.sym} -20 6000 0 0 {name=l418 lab=q2}
C {lab_pin.sym} 20 6030 0 0 {name=l419 lab=d3_x}
C {lab_pin.sym} 20 6000 0 0 {name=l420 lab=vss}
C {nfet.sym} 260 6000 0 0 {name=Nd3b l=21n nfin=2 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 280 5970 0 0 {name=l421 lab=d3_x}
C {lab_pin.sym} 240 6000 0 0 {name=l422 lab=clrb}
C {lab_pin.sym} 280 6030 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 280 6000 0 0 {name=l424 lab=vss}
C {pfet.sym} 520 6000 0 0 {name=Pd3a l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 540 6030 0 0 {name=l425 lab=d3}
C {lab_pin.sym} 500 6000 0 0 {name=l426 lab=q2}
C {lab_pin.sym} 540 5970 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 540 6000 0 0 {name=l428 lab=vdd}
C {pfet.sym} 780 6000 0 0 {name=Pd3b l=21n nfin=1 why="counter logic, one gate in the flop's D path"}
C {lab_pin.sym} 800 6030 0 0 {name=l429 lab=d3}
C {lab_pin.sym} 760 6000 0 0 {name=l430 lab=clrb}
C {lab_pin.sym} 800 5970 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 800 6000 0 0 {name=l432 lab=vdd}
C {pfet.sym} 1040 6000 0 0 {name=Pf31 l=21n nfin=1 why="stage 1 p-latch, data; one fin: 8 GHz needs no more"}
C {lab_pin.sym} 1060 6030 0 0 {name=l433 lab=f3_n1}
C {lab_pin.sym} 1020 6000 0 0 {name=l434 lab=d3}
C {lab_pin.sym} 1060 5970 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1060 6000 0 0 {name=l436 lab=vdd}
C {pfet.sym} 1300 6000 0 0 {name=Pf32 l=21n nfin=1 why="stage 1 clock, one fin: light on the clock buffer"}
C {lab_pin.sym} 1320 6030 0 0 {name=l437 lab=f3_a}
C {lab_pin.sym} 1280 6000 0 0 {name=l438 lab=clkd}
C {lab_pin.sym} 1320 5970 0 0 {name=l439 lab=f3_n1}
C {lab_pin.sym} 1320 6000 0 0 {name=l440 lab=vdd}
C {nfet.sym} 0 6200 0 0 {name=Nf31 l=21n nfin=1 why="stage 1 data pull-down"}
C {lab_pin.sym} 20 6170 0 0 {name=l441 lab=f3_a}
C {lab_pin.sym} -20 6200 0 0 {name=l442 lab=d3}
C {lab_pin.sym} 20 6230 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 20 6200 0 0 {name=l444 lab=vss}
C {pfet.sym} 260 6200 0 0 {name=Pf33 l=21n nfin=1 why="stage 2 precharge clock"}
C {lab_pin.sym} 280 6230 0 0 {name=l445 lab=f3_n2}
C {lab_pin.sym} 240 6200 0 0 {name=l446 lab=clkd}
C {lab_pin.sym} 280 6170 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 280 6200 0 0 {name=l448 lab=vdd}
C {pfet.sym} 520 6200 0 0 {name=Pf34 l=21n nfin=1 why="conditional precharge: no precharge when a is high, so q has no glitch"}
C {lab_pin.sym} 540 6230 0 0 {name=l449 lab=f3_b}
C {lab_pin.sym} 500 6200 0 0 {name=l450 lab=f3_a}
C {lab_pin.sym} 540 6170 0 0 {name=l451 lab=f3_n2}
C {lab_pin.sym} 540 6200 0 0 {name=l452 lab=vdd}
C {nfet.sym} 780 6200 0 0 {name=Nf32 l=21n nfin=2 why="stage 2 evaluate: must beat the keeper"}
C {lab_pin.sym} 800 6170 0 0 {name=l453 lab=f3_b}
C {lab_pin.sym} 760 6200 0 0 {name=l454 lab=f3_a}
C {lab_pin.sym} 800 6230 0 0 {name=l455 lab=f3_n3}
C {lab_pin.sym} 800 6200 0 0 {name=l456 lab=vss}
C {nfet.sym} 1040 6200 0 0 {name=Nf33 l=21n nfin=2 why="stage 2 evaluate clock"}
C {lab_pin.sym} 1060 6170 0 0 {name=l457 lab=f3_n3}
C {lab_pin.sym} 1020 6200 0 0 {name=l458 lab=clkd}
C {lab_pin.sym} 1060 6230 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 1060 6200 0 0 {name=l460 lab=vss}
C {pfet.sym} 1300 6200 0 0 {name=Pf3k l=42n nfin=1 why="weak keeper: holds b high against charge sharing while q is low"}
C {lab_pin.sym} 1320 6230 0 0 {name=l461 lab=f3_b}
C {lab_pin.sym} 1280 6200 0 0 {name=l462 lab=q3}
C {lab_pin.sym} 1320 6170 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 1320 6200 0 0 {name=l464 lab=vdd}
C {pfet.sym} 0 6400 0 0 {name=Pf35 l=21n nfin=2 why="stage 3 pull-up, two fins drive q's gates"}
C {lab_pin.sym} 20 6430 0 0 {name=l465 lab=q3}
C {lab_pin.sym} -20 6400 0 0 {name=l466 lab=f3_b}
C {lab_pin.sym} 20 6370 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 20 6400 0 0 {name=l468 lab=vdd}
C {nfet.sym} 260 6400 0 0 {name=Nf34 l=21n nfin=2 why="stage 3 clock"}
C {lab_pin.sym} 280 6370 0 0 {name=l469 lab=q3}
C {lab_pin.sym} 240 6400 0 0 {name=l470 lab=clkd}
C {lab_pin.sym} 280 6430 0 0 {name=l471 lab=f3_n4}
C {lab_pin.sym} 280 6400 0 0 {name=l472 lab=vss}
C {nfet.sym} 520 6400 0 0 {name=Nf35 l=21n nfin=2 why="stage 3 pull-down"}
C {lab_pin.sym} 540 6370 0 0 {name=l473 lab=f3_n4}
C {lab_pin.sym} 500 6400 0 0 {name=l474 lab=f3_b}
C {lab_pin.sym} 540 6430 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 540 6400 0 0 {name=l476 lab=vss}
T {state buffers: q2b, q3b; div_clk = Q3 (the ring divided by 8, 50 % duty)} 0 6710 0 0 0.3 0.3 {}
C {nfet.sym} 0 6800 0 0 {name=Nq2 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 20 6770 0 0 {name=l477 lab=q2b}
C {lab_pin.sym} -20 6800 0 0 {name=l478 lab=q2}
C {lab_pin.sym} 20 6830 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 20 6800 0 0 {name=l480 lab=vss}
C {pfet.sym} 260 6800 0 0 {name=Pq2 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 280 6830 0 0 {name=l481 lab=q2b}
C {lab_pin.sym} 240 6800 0 0 {name=l482 lab=q2}
C {lab_pin.sym} 280 6770 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 280 6800 0 0 {name=l484 lab=vdd}
C {nfet.sym} 520 6800 0 0 {name=Nq3 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 540 6770 0 0 {name=l485 lab=q3b}
C {lab_pin.sym} 500 6800 0 0 {name=l486 lab=q3}
C {lab_pin.sym} 540 6830 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 540 6800 0 0 {name=l488 lab=vss}
C {pfet.sym} 780 6800 0 0 {name=Pq3 l=21n nfin=1 why="static copy of a dynamic node"}
C {lab_pin.sym} 800 6830 0 0 {name=l489 lab=q3b}
C {lab_pin.sym} 760 6800 0 0 {name=l490 lab=q3}
C {lab_pin.sym} 800 6770 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 800 6800 0 0 {name=l492 lab=vdd}
C {nfet.sym} 1040 6800 0 0 {name=Ndc l=21n nfin=2 why="drives the logic's clock input: two fins"}
C {lab_pin.sym} 1060 6770 0 0 {name=l493 lab=div_clk}
C {lab_pin.sym} 1020 6800 0 0 {name=l494 lab=q3b}
C {lab_pin.sym} 1060 6830 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 1060 6800 0 0 {name=l496 lab=vss}
C {pfet.sym} 1300 6800 0 0 {name=Pdc l=21n nfin=2 why="drives the logic's clock input: two fins"}
C {lab_pin.sym} 1320 6830 0 0 {name=l497 lab=div_clk}
C {lab_pin.sym} 1280 6800 0 0 {name=l498 lab=q3b}
C {lab_pin.sym} 1320 6770 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 1320 6800 0 0 {name=l500 lab=vdd}
T {window enable: wenb = NOT(S7 and ens and not TO), S7 = not Q2 and Q3 (only state 0001)} 0 7110 0 0 0.3 0.3 {}
C {nfet.sym} 0 7200 0 0 {name=Nwa l=21n nfin=2 why="NAND4, settles half a period before the window opens"}
C {lab_pin.sym} 20 7170 0 0 {name=l501 lab=wenb}
C {lab_pin.sym} -20 7200 0 0 {name=l502 lab=q2b}
C {lab_pin.sym} 20 7230 0 0 {name=l503 lab=w_x}
C {lab_pin.sym} 20 7200 0 0 {name=l504 lab=vss}
C {nfet.sym} 260 7200 0 0 {name=Nwb l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 280 7170 0 0 {name=l505 lab=w_x}
C {lab_pin.sym} 240 7200 0 0 {name=l506 lab=q3}
C {lab_pin.sym} 280 7230 0 0 {name=l507 lab=w_y}
C {lab_pin.sym} 280 7200 0 0 {name=l508 lab=vss}
C {nfet.sym} 520 7200 0 0 {name=Nwc l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 540 7170 0 0 {name=l509 lab=w_y}
C {lab_pin.sym} 500 7200 0 0 {name=l510 lab=ens}
C {lab_pin.sym} 540 7230 0 0 {name=l511 lab=w_z}
C {lab_pin.sym} 540 7200 0 0 {name=l512 lab=vss}
C {nfet.sym} 780 7200 0 0 {name=Nwd l=21n nfin=2 why="NAND4 series"}
C {lab_pin.sym} 800 7170 0 0 {name=l513 lab=w_z}
C {lab_pin.sym} 760 7200 0 0 {name=l514 lab=tob}
C {lab_pin.sym} 800 7230 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 800 7200 0 0 {name=l516 lab=vss}
C {pfet.sym} 1040 7200 0 0 {name=Pwa l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 1060 7230 0 0 {name=l517 lab=wenb}
C {lab_pin.sym} 1020 7200 0 0 {name=l518 lab=q2b}
C {lab_pin.sym} 1060 7170 0 0 {name=l519 lab=vdd}
C {lab_pin.sym} 1060 7200 0 0 {name=l520 lab=vdd}
C {pfet.sym} 1300 7200 0 0 {name=Pwb l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 1320 7230 0 0 {name=l521 lab=wenb}
C {lab_pin.sym} 1280 7200 0 0 {name=l522 lab=q3}
C {lab_pin.sym} 1320 7170 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 1320 7200 0 0 {name=l524 lab=vdd}
C {pfet.sym} 0 7400 0 0 {name=Pwc l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 20 7430 0 0 {name=l525 lab=wenb}
C {lab_pin.sym} -20 7400 0 0 {name=l526 lab=ens}
C {lab_pin.sym} 20 7370 0 0 {name=l527 lab=vdd}
C {lab_pin.sym} 20 7400 0 0 {name=l528 lab=vdd}
C {pfet.sym} 260 7400 0 0 {name=Pwd l=21n nfin=1 why="NAND4 pull-up"}
C {lab_pin.sym} 280 7430 0 0 {name=l529 lab=wenb}
C {lab_pin.sym} 240 7400 0 0 {name=l530 lab=tob}
C {lab_pin.sym} 280 7370 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 280 7400 0 0 {name=l532 lab=vdd}
T {time-out: if no tap edge ends the window (REF stopped low, DR8), sel falls about 1 ns after it rose} 0 7710 0 0 0.3 0.3 {}
C {nfet.sym} 0 7800 0 0 {name=Nwba l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 20 7770 0 0 {name=l533 lab=wb}
C {lab_pin.sym} -20 7800 0 0 {name=l534 lab=q2b}
C {lab_pin.sym} 20 7830 0 0 {name=l535 lab=wb_x}
C {lab_pin.sym} 20 7800 0 0 {name=l536 lab=vss}
C {nfet.sym} 260 7800 0 0 {name=Nwbb l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 280 7770 0 0 {name=l537 lab=wb_x}
C {lab_pin.sym} 240 7800 0 0 {name=l538 lab=q3}
C {lab_pin.sym} 280 7830 0 0 {name=l539 lab=vss}
C {lab_pin.sym} 280 7800 0 0 {name=l540 lab=vss}
C {pfet.sym} 520 7800 0 0 {name=Pwba l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 540 7830 0 0 {name=l541 lab=wb}
C {lab_pin.sym} 500 7800 0 0 {name=l542 lab=q2b}
C {lab_pin.sym} 540 7770 0 0 {name=l543 lab=vdd}
C {lab_pin.sym} 540 7800 0 0 {name=l544 lab=vdd}
C {pfet.sym} 780 7800 0 0 {name=Pwbb l=21n nfin=1 why="S7 decode for the timer"}
C {lab_pin.sym} 800 7830 0 0 {name=l545 lab=wb}
C {lab_pin.sym} 760 7800 0 0 {name=l546 lab=q3}
C {lab_pin.sym} 800 7770 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 800 7800 0 0 {name=l548 lab=vdd}
C {nfet.sym} 1040 7800 0 0 {name=Ntia l=21n nfin=1 why="NOR2: tin = S7 and clk low"}
C {lab_pin.sym} 1060 7770 0 0 {name=l549 lab=tin}
C {lab_pin.sym} 1020 7800 0 0 {name=l550 lab=wb}
C {lab_pin.sym} 1060 7830 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 1060 7800 0 0 {name=l552 lab=vss}
C {nfet.sym} 1300 7800 0 0 {name=Ntib l=21n nfin=1 why="NOR2 with the buffered clock"}
C {lab_pin.sym} 1320 7770 0 0 {name=l553 lab=tin}
C {lab_pin.sym} 1280 7800 0 0 {name=l554 lab=clkd}
C {lab_pin.sym} 1320 7830 0 0 {name=l555 lab=vss}
C {lab_pin.sym} 1320 7800 0 0 {name=l556 lab=vss}
C {pfet.sym} 0 8000 0 0 {name=Ptia l=21n nfin=1 why="NOR2 pull-up"}
C {lab_pin.sym} 20 8030 0 0 {name=l557 lab=tin_x}
C {lab_pin.sym} -20 8000 0 0 {name=l558 lab=wb}
C {lab_pin.sym} 20 7970 0 0 {name=l559 lab=vdd}
C {lab_pin.sym} 20 8000 0 0 {name=l560 lab=vdd}
C {pfet.sym} 260 8000 0 0 {name=Ptib l=21n nfin=1 why="NOR2 pull-up"}
C {lab_pin.sym} 280 8030 0 0 {name=l561 lab=tin}
C {lab_pin.sym} 240 8000 0 0 {name=l562 lab=clkd}
C {lab_pin.sym} 280 7970 0 0 {name=l563 lab=tin_x}
C {lab_pin.sym} 280 8000 0 0 {name=l564 lab=vdd}
C {res.sym} 520 8000 0 0 {name=Rto value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 520 7970 0 0 {name=l565 lab=tin}
C {lab_pin.sym} 520 8030 0 0 {name=l566 lab=trc}
C {capa.sym} 780 8000 0 0 {name=Cto value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 780 7970 0 0 {name=l567 lab=trc}
C {lab_pin.sym} 780 8030 0 0 {name=l568 lab=vss}
C {nfet.sym} 1040 8000 0 0 {name=Ntoa l=21n nfin=1 why="NOR2: tob = no time-out and rst_n"}
C {lab_pin.sym} 1060 7970 0 0 {name=l569 lab=tob}
C {lab_pin.sym} 1020 8000 0 0 {name=l570 lab=trc}
C {lab_pin.sym} 1060 8030 0 0 {name=l571 lab=vss}
C {lab_pin.sym} 1060 8000 0 0 {name=l572 lab=vss}
C {nfet.sym} 1300 8000 0 0 {name=Ntob l=21n nfin=1 why="reset closes any window at once"}
C {lab_pin.sym} 1320 7970 0 0 {name=l573 lab=tob}
C {lab_pin.sym} 1280 8000 0 0 {name=l574 lab=rstb}
C {lab_pin.sym} 1320 8030 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 1320 8000 0 0 {name=l576 lab=vss}
C {pfet.sym} 0 8200 0 0 {name=Ptoa l=21n nfin=1 why="NOR2 pull-up"}
C {lab_pin.sym} 20 8230 0 0 {name=l577 lab=to_x}
C {lab_pin.sym} -20 8200 0 0 {name=l578 lab=rstb}
C {lab_pin.sym} 20 8170 0 0 {name=l579 lab=vdd}
C {lab_pin.sym} 20 8200 0 0 {name=l580 lab=vdd}
C {pfet.sym} 260 8200 0 0 {name=Ptob l=21n nfin=1 why="time-out threshold: RC 1.25 ns at tt, far beyond any window"}
C {lab_pin.sym} 280 8230 0 0 {name=l581 lab=tob}
C {lab_pin.sym} 240 8200 0 0 {name=l582 lab=trc}
C {lab_pin.sym} 280 8170 0 0 {name=l583 lab=to_x}
C {lab_pin.sym} 280 8200 0 0 {name=l584 lab=vdd}
T {hold: nh = NOR(align_r, alf): low while align is high or was high at tap1's last fall} 0 8510 0 0 0.3 0.3 {}
C {nfet.sym} 0 8600 0 0 {name=Nnha l=21n nfin=3 why="NOR2: align forces sel through here, fast"}
C {lab_pin.sym} 20 8570 0 0 {name=l585 lab=nh}
C {lab_pin.sym} -20 8600 0 0 {name=l586 lab=align_r}
C {lab_pin.sym} 20 8630 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 20 8600 0 0 {name=l588 lab=vss}
C {nfet.sym} 260 8600 0 0 {name=Nnhb l=21n nfin=3 why="NOR2: alf holds sel until the release edge"}
C {lab_pin.sym} 280 8570 0 0 {name=l589 lab=nh}
C {lab_pin.sym} 240 8600 0 0 {name=l590 lab=alf}
C {lab_pin.sym} 280 8630 0 0 {name=l591 lab=vss}
C {lab_pin.sym} 280 8600 0 0 {name=l592 lab=vss}
C {pfet.sym} 520 8600 0 0 {name=Pnha l=21n nfin=2 why="NOR2 pull-up: nh rises at tap1's fall after align fell"}
C {lab_pin.sym} 540 8630 0 0 {name=l593 lab=nh_x}
C {lab_pin.sym} 500 8600 0 0 {name=l594 lab=align_r}
C {lab_pin.sym} 540 8570 0 0 {name=l595 lab=vdd}
C {lab_pin.sym} 540 8600 0 0 {name=l596 lab=vdd}
C {pfet.sym} 780 8600 0 0 {name=Pnhb l=21n nfin=2 why="NOR2 pull-up, half a period before the release edge"}
C {lab_pin.sym} 800 8630 0 0 {name=l597 lab=nh}
C {lab_pin.sym} 760 8600 0 0 {name=l598 lab=alf}
C {lab_pin.sym} 800 8570 0 0 {name=l599 lab=nh_x}
C {lab_pin.sym} 800 8600 0 0 {name=l600 lab=vdd}
T {sel = NOT nh + clkb (alq2 + wen): one gate from tap1, which opens and closes the window and releases ALIGN} 0 8910 0 0 0.3 0.3 {}
C {pfet.sym} 0 9000 0 0 {name=Psb l=21n nfin=8 why="window enable: S7, inj_en, rst_n, no time-out"}
C {lab_pin.sym} 20 9030 0 0 {name=l601 lab=s_y}
C {lab_pin.sym} -20 9000 0 0 {name=l602 lab=wenb}
C {lab_pin.sym} 20 8970 0 0 {name=l603 lab=vdd}
C {lab_pin.sym} 20 9000 0 0 {name=l604 lab=vdd}
C {pfet.sym} 260 9000 0 0 {name=Psc l=21n nfin=2 why="holds sel after align fell, until the release edge"}
C {lab_pin.sym} 280 9030 0 0 {name=l605 lab=s_y}
C {lab_pin.sym} 240 9000 0 0 {name=l606 lab=alq2b}
C {lab_pin.sym} 280 8970 0 0 {name=l607 lab=vdd}
C {lab_pin.sym} 280 9000 0 0 {name=l608 lab=vdd}
C {pfet.sym} 520 9000 0 0 {name=Psd l=21n nfin=8 why="tap1 low opens the window: two PMOS in series"}
C {lab_pin.sym} 540 9030 0 0 {name=l609 lab=sel}
C {lab_pin.sym} 500 9000 0 0 {name=l610 lab=clk}
C {lab_pin.sym} 540 8970 0 0 {name=l611 lab=s_y}
C {lab_pin.sym} 540 9000 0 0 {name=l612 lab=vdd}
C {pfet.sym} 780 9000 0 0 {name=Pse l=21n nfin=4 why="align (or alf) raises sel; four fins into 2 fF"}
C {lab_pin.sym} 800 9030 0 0 {name=l613 lab=sel}
C {lab_pin.sym} 760 9000 0 0 {name=l614 lab=nh}
C {lab_pin.sym} 800 8970 0 0 {name=l615 lab=vdd}
C {lab_pin.sym} 800 9000 0 0 {name=l616 lab=vdd}
C {nfet.sym} 1040 9000 0 0 {name=Nsb l=21n nfin=6 why="tap1's rise closes the window and releases ALIGN"}
C {lab_pin.sym} 1060 8970 0 0 {name=l617 lab=sel}
C {lab_pin.sym} 1020 9000 0 0 {name=l618 lab=clk}
C {lab_pin.sym} 1060 9030 0 0 {name=l619 lab=s_m}
C {lab_pin.sym} 1060 9000 0 0 {name=l620 lab=vss}
C {nfet.sym} 1300 9000 0 0 {name=Nsc l=21n nfin=2 why="no window and no hold: alq2b and wenb in series"}
C {lab_pin.sym} 1320 8970 0 0 {name=l621 lab=sel}
C {lab_pin.sym} 1280 9000 0 0 {name=l622 lab=alq2b}
C {lab_pin.sym} 1320 9030 0 0 {name=l623 lab=s_p}
C {lab_pin.sym} 1320 9000 0 0 {name=l624 lab=vss}
C {nfet.sym} 0 9200 0 0 {name=Nsd l=21n nfin=2 why="outside S7, tap1 low keeps sel low"}
C {lab_pin.sym} 20 9170 0 0 {name=l625 lab=s_p}
C {lab_pin.sym} -20 9200 0 0 {name=l626 lab=wenb}
C {lab_pin.sym} 20 9230 0 0 {name=l627 lab=s_m}
C {lab_pin.sym} 20 9200 0 0 {name=l628 lab=vss}
C {nfet.sym} 260 9200 0 0 {name=Nse l=21n nfin=6 why="two NMOS in series on the closing path"}
C {lab_pin.sym} 280 9170 0 0 {name=l629 lab=s_m}
C {lab_pin.sym} 240 9200 0 0 {name=l630 lab=nh}
C {lab_pin.sym} 280 9230 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 280 9200 0 0 {name=l632 lab=vss}
