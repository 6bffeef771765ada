v {xschem version=3.4.7 file_version=1.2
* cp: current-steering charge pump; Icp = G*Iu from icp_ref; DN = Icp*(1+0.008t) held to UP by a replica loop; dump node held at vc
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=kick_up}
C {ipin.sym} -400 120 0 0 {name=p4 lab=kick_dn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 200 0 0 {name=p6 lab=g5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=g4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=g3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=g2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=g1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=g0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=t5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=t4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=t3}
C {ipin.sym} -400 560 0 0 {name=p15 lab=t2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=t1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=t0}
C {iopin.sym} -400 680 0 0 {name=p18 lab=icp_ref}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vc}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vss}
T {Reference: icp_ref sinks I_ref in an NMOS diode of 122 fins; one G DAC fin carries about Iu/4 (Iu = I_ref/29; the legs sit at a higher Vds than the diode, hence 122 fins rather than 116)} 0 -10 0 0 0.4 0.4 {}
C {nfet.sym} 100 100 0 0 {name=M1 l=42n nfin=122 why="I_ref diode; 122 fins: 1 DAC fin = Iu/4"}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=icp_ref}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=icp_ref}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {G DAC: binary NMOS legs (1..32 fins) whose gates switch between icp_ref and vss; sum G*Iu/4 into the PMOS diode pg} 0 210 0 0 0.4 0.4 {}
C {pfet.sym} 100 320 0 0 {name=M2 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 350 0 0 {name=l5 lab=gb0}
C {lab_pin.sym} 80 320 0 0 {name=l6 lab=g0}
C {lab_pin.sym} 120 290 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 320 0 0 {name=l8 lab=vdd}
C {nfet.sym} 340 320 0 0 {name=M3 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 290 0 0 {name=l9 lab=gb0}
C {lab_pin.sym} 320 320 0 0 {name=l10 lab=g0}
C {lab_pin.sym} 360 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l12 lab=vss}
C {nfet.sym} 580 320 0 0 {name=M4 l=21n nfin=1 why="connects leg 0 gate to the diode"}
C {lab_pin.sym} 600 290 0 0 {name=l13 lab=gg0}
C {lab_pin.sym} 560 320 0 0 {name=l14 lab=g0}
C {lab_pin.sym} 600 350 0 0 {name=l15 lab=icp_ref}
C {lab_pin.sym} 600 320 0 0 {name=l16 lab=vss}
C {nfet.sym} 820 320 0 0 {name=M5 l=21n nfin=1 why="grounds leg 0 gate when off"}
C {lab_pin.sym} 840 290 0 0 {name=l17 lab=gg0}
C {lab_pin.sym} 800 320 0 0 {name=l18 lab=gb0}
C {lab_pin.sym} 840 350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 840 320 0 0 {name=l20 lab=vss}
C {nfet.sym} 1060 320 0 0 {name=M6 l=42n nfin=1 why="G DAC leg of weight 1; 42n for matching"}
C {lab_pin.sym} 1080 290 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1040 320 0 0 {name=l22 lab=gg0}
C {lab_pin.sym} 1080 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1080 320 0 0 {name=l24 lab=vss}
C {pfet.sym} 1300 320 0 0 {name=M7 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 350 0 0 {name=l25 lab=gb1}
C {lab_pin.sym} 1280 320 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 1320 290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 320 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1540 320 0 0 {name=M8 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 290 0 0 {name=l29 lab=gb1}
C {lab_pin.sym} 1520 320 0 0 {name=l30 lab=g1}
C {lab_pin.sym} 1560 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1560 320 0 0 {name=l32 lab=vss}
C {nfet.sym} 1780 320 0 0 {name=M9 l=21n nfin=1 why="connects leg 1 gate to the diode"}
C {lab_pin.sym} 1800 290 0 0 {name=l33 lab=gg1}
C {lab_pin.sym} 1760 320 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 1800 350 0 0 {name=l35 lab=icp_ref}
C {lab_pin.sym} 1800 320 0 0 {name=l36 lab=vss}
C {nfet.sym} 2020 320 0 0 {name=M10 l=21n nfin=1 why="grounds leg 1 gate when off"}
C {lab_pin.sym} 2040 290 0 0 {name=l37 lab=gg1}
C {lab_pin.sym} 2000 320 0 0 {name=l38 lab=gb1}
C {lab_pin.sym} 2040 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2040 320 0 0 {name=l40 lab=vss}
C {nfet.sym} 2260 320 0 0 {name=M11 l=42n nfin=2 why="G DAC leg of weight 2; 42n for matching"}
C {lab_pin.sym} 2280 290 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 2240 320 0 0 {name=l42 lab=gg1}
C {lab_pin.sym} 2280 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2280 320 0 0 {name=l44 lab=vss}
C {pfet.sym} 100 540 0 0 {name=M12 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 570 0 0 {name=l45 lab=gb2}
C {lab_pin.sym} 80 540 0 0 {name=l46 lab=g2}
C {lab_pin.sym} 120 510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 120 540 0 0 {name=l48 lab=vdd}
C {nfet.sym} 340 540 0 0 {name=M13 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 510 0 0 {name=l49 lab=gb2}
C {lab_pin.sym} 320 540 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 360 570 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 360 540 0 0 {name=l52 lab=vss}
C {nfet.sym} 580 540 0 0 {name=M14 l=21n nfin=1 why="connects leg 2 gate to the diode"}
C {lab_pin.sym} 600 510 0 0 {name=l53 lab=gg2}
C {lab_pin.sym} 560 540 0 0 {name=l54 lab=g2}
C {lab_pin.sym} 600 570 0 0 {name=l55 lab=icp_ref}
C {lab_pin.sym} 600 540 0 0 {name=l56 lab=vss}
C {nfet.sym} 820 540 0 0 {name=M15 l=21n nfin=1 why="grounds leg 2 gate when off"}
C {lab_pin.sym} 840 510 0 0 {name=l57 lab=gg2}
C {lab_pin.sym} 800 540 0 0 {name=l58 lab=gb2}
C {lab_pin.sym} 840 570 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 840 540 0 0 {name=l60 lab=vss}
C {nfet.sym} 1060 540 0 0 {name=M16 l=42n nfin=4 why="G DAC leg of weight 4; 42n for matching"}
C {lab_pin.sym} 1080 510 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 1040 540 0 0 {name=l62 lab=gg2}
C {lab_pin.sym} 1080 570 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1080 540 0 0 {name=l64 lab=vss}
C {pfet.sym} 1300 540 0 0 {name=M17 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 570 0 0 {name=l65 lab=gb3}
C {lab_pin.sym} 1280 540 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 1320 510 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 540 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1540 540 0 0 {name=M18 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 510 0 0 {name=l69 lab=gb3}
C {lab_pin.sym} 1520 540 0 0 {name=l70 lab=g3}
C {lab_pin.sym} 1560 570 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1560 540 0 0 {name=l72 lab=vss}
C {nfet.sym} 1780 540 0 0 {name=M19 l=21n nfin=1 why="connects leg 3 gate to the diode"}
C {lab_pin.sym} 1800 510 0 0 {name=l73 lab=gg3}
C {lab_pin.sym} 1760 540 0 0 {name=l74 lab=g3}
C {lab_pin.sym} 1800 570 0 0 {name=l75 lab=icp_ref}
C {lab_pin.sym} 1800 540 0 0 {name=l76 lab=vss}
C {nfet.sym} 2020 540 0 0 {name=M20 l=21n nfin=1 why="grounds leg 3 gate when off"}
C {lab_pin.sym} 2040 510 0 0 {name=l77 lab=gg3}
C {lab_pin.sym} 2000 540 0 0 {name=l78 lab=gb3}
C {lab_pin.sym} 2040 570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2040 540 0 0 {name=l80 lab=vss}
C {nfet.sym} 2260 540 0 0 {name=M21 l=42n nfin=8 why="G DAC leg of weight 8; 42n for matching"}
C {lab_pin.sym} 2280 510 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 2240 540 0 0 {name=l82 lab=gg3}
C {lab_pin.sym} 2280 570 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2280 540 0 0 {name=l84 lab=vss}
C {pfet.sym} 100 760 0 0 {name=M22 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 790 0 0 {name=l85 lab=gb4}
C {lab_pin.sym} 80 760 0 0 {name=l86 lab=g4}
C {lab_pin.sym} 120 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 760 0 0 {name=l88 lab=vdd}
C {nfet.sym} 340 760 0 0 {name=M23 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 730 0 0 {name=l89 lab=gb4}
C {lab_pin.sym} 320 760 0 0 {name=l90 lab=g4}
C {lab_pin.sym} 360 790 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 360 760 0 0 {name=l92 lab=vss}
C {nfet.sym} 580 760 0 0 {name=M24 l=21n nfin=1 why="connects leg 4 gate to the diode"}
C {lab_pin.sym} 600 730 0 0 {name=l93 lab=gg4}
C {lab_pin.sym} 560 760 0 0 {name=l94 lab=g4}
C {lab_pin.sym} 600 790 0 0 {name=l95 lab=icp_ref}
C {lab_pin.sym} 600 760 0 0 {name=l96 lab=vss}
C {nfet.sym} 820 760 0 0 {name=M25 l=21n nfin=1 why="grounds leg 4 gate when off"}
C {lab_pin.sym} 840 730 0 0 {name=l97 lab=gg4}
C {lab_pin.sym} 800 760 0 0 {name=l98 lab=gb4}
C {lab_pin.sym} 840 790 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 840 760 0 0 {name=l100 lab=vss}
C {nfet.sym} 1060 760 0 0 {name=M26 l=42n nfin=16 why="G DAC leg of weight 16; 42n for matching"}
C {lab_pin.sym} 1080 730 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 1040 760 0 0 {name=l102 lab=gg4}
C {lab_pin.sym} 1080 790 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1080 760 0 0 {name=l104 lab=vss}
C {pfet.sym} 1300 760 0 0 {name=M27 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 790 0 0 {name=l105 lab=gb5}
C {lab_pin.sym} 1280 760 0 0 {name=l106 lab=g5}
C {lab_pin.sym} 1320 730 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 760 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1540 760 0 0 {name=M28 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 730 0 0 {name=l109 lab=gb5}
C {lab_pin.sym} 1520 760 0 0 {name=l110 lab=g5}
C {lab_pin.sym} 1560 790 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1560 760 0 0 {name=l112 lab=vss}
C {nfet.sym} 1780 760 0 0 {name=M29 l=21n nfin=1 why="connects leg 5 gate to the diode"}
C {lab_pin.sym} 1800 730 0 0 {name=l113 lab=gg5}
C {lab_pin.sym} 1760 760 0 0 {name=l114 lab=g5}
C {lab_pin.sym} 1800 790 0 0 {name=l115 lab=icp_ref}
C {lab_pin.sym} 1800 760 0 0 {name=l116 lab=vss}
C {nfet.sym} 2020 760 0 0 {name=M30 l=21n nfin=1 why="grounds leg 5 gate when off"}
C {lab_pin.sym} 2040 730 0 0 {name=l117 lab=gg5}
C {lab_pin.sym} 2000 760 0 0 {name=l118 lab=gb5}
C {lab_pin.sym} 2040 790 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2040 760 0 0 {name=l120 lab=vss}
C {nfet.sym} 2260 760 0 0 {name=M31 l=42n nfin=32 why="G DAC leg of weight 32; 42n for matching"}
C {lab_pin.sym} 2280 730 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 2240 760 0 0 {name=l122 lab=gg5}
C {lab_pin.sym} 2280 790 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2280 760 0 0 {name=l124 lab=vss}
T {UP source: PMOS diode pg (16 fins) carries G*Iu/4; UP legs 64 fins give Icp = G*Iu; ideal source resistors (no mismatch) cut the PMOS mismatch} 0 870 0 0 0.4 0.4 {}
C {pfet.sym} 100 980 0 0 {name=M32 l=84n nfin=16 why="PMOS diode: G*Iu/4; 84n for matching"}
C {lab_pin.sym} 120 1010 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 80 980 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 120 950 0 0 {name=l127 lab=spd}
C {lab_pin.sym} 120 980 0 0 {name=l128 lab=vdd}
C {res.sym} 340 980 0 0 {name=R1 value="\{8.8k*rscale\}" m=1}
T {degeneration: mismatch / (1 + gm R)} 360 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 950 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 340 1010 0 0 {name=l130 lab=spd}
C {pfet.sym} 580 980 0 0 {name=M33 l=84n nfin=64 why="UP source: 4x the diode = Icp"}
C {lab_pin.sym} 600 1010 0 0 {name=l131 lab=xp}
C {lab_pin.sym} 560 980 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 600 950 0 0 {name=l133 lab=sup}
C {lab_pin.sym} 600 980 0 0 {name=l134 lab=vdd}
C {res.sym} 820 980 0 0 {name=R2 value="\{2.2k*rscale\}" m=1}
T {degeneration (1/4 of the diode's R)} 840 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 950 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 820 1010 0 0 {name=l136 lab=sup}
T {Replica: PMOS (as UP; 1/4) -> dummy switches -> NMOS (as DN; 1/4); an OTA holds its middle q at vc by the DN gate vgn, so DN = UP at every vc} 0 1090 0 0 0.4 0.4 {}
C {pfet.sym} 100 1200 0 0 {name=M34 l=84n nfin=16 why="replica of the UP source; 1/4"}
C {lab_pin.sym} 120 1230 0 0 {name=l137 lab=rp}
C {lab_pin.sym} 80 1200 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 120 1170 0 0 {name=l139 lab=srp}
C {lab_pin.sym} 120 1200 0 0 {name=l140 lab=vdd}
C {res.sym} 340 1200 0 0 {name=R3 value="\{8.8k*rscale\}" m=1}
T {degeneration as the diode's} 360 1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 340 1230 0 0 {name=l142 lab=srp}
C {pfet.sym} 580 1200 0 0 {name=M35 l=21n nfin=1 why="dummy of the UP switch (on); 1/4"}
C {lab_pin.sym} 600 1230 0 0 {name=l143 lab=q}
C {lab_pin.sym} 560 1200 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 600 1170 0 0 {name=l145 lab=rp}
C {lab_pin.sym} 600 1200 0 0 {name=l146 lab=vdd}
C {nfet.sym} 820 1200 0 0 {name=M36 l=21n nfin=2 why="dummy of the DN T-switch (on); 1/4"}
C {lab_pin.sym} 840 1170 0 0 {name=l147 lab=q}
C {lab_pin.sym} 800 1200 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 840 1230 0 0 {name=l149 lab=rm}
C {lab_pin.sym} 840 1200 0 0 {name=l150 lab=vss}
C {nfet.sym} 1060 1200 0 0 {name=M37 l=21n nfin=2 why="dummy of the DN T-switch (on); 1/4"}
C {lab_pin.sym} 1080 1170 0 0 {name=l151 lab=rm}
C {lab_pin.sym} 1040 1200 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1080 1230 0 0 {name=l153 lab=rn}
C {lab_pin.sym} 1080 1200 0 0 {name=l154 lab=vss}
C {nfet.sym} 1300 1200 0 0 {name=M38 l=84n nfin=128 why="replica of the DN sink; 1/4 of 512 fins"}
C {lab_pin.sym} 1320 1170 0 0 {name=l155 lab=rn}
C {lab_pin.sym} 1280 1200 0 0 {name=l156 lab=vgn}
C {lab_pin.sym} 1320 1230 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l158 lab=vss}
T {DN sink (84n: matching to the replica): main legs plus trim legs of 4..128 fins on vgn; t two's complement: the 128-fin leg is on for t5 = 0} 0 1310 0 0 0.4 0.4 {}
C {nfet.sym} 100 1420 0 0 {name=M39 l=84n nfin=384 why="DN main: 384 of the 512 fins at t = 0"}
C {lab_pin.sym} 120 1390 0 0 {name=l159 lab=xn}
C {lab_pin.sym} 80 1420 0 0 {name=l160 lab=vgn}
C {lab_pin.sym} 120 1450 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 120 1420 0 0 {name=l162 lab=vss}
C {pfet.sym} 340 1420 0 0 {name=M40 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 360 1450 0 0 {name=l163 lab=tb0}
C {lab_pin.sym} 320 1420 0 0 {name=l164 lab=t0}
C {lab_pin.sym} 360 1390 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 360 1420 0 0 {name=l166 lab=vdd}
C {nfet.sym} 580 1420 0 0 {name=M41 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 600 1390 0 0 {name=l167 lab=tb0}
C {lab_pin.sym} 560 1420 0 0 {name=l168 lab=t0}
C {lab_pin.sym} 600 1450 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 600 1420 0 0 {name=l170 lab=vss}
C {nfet.sym} 820 1420 0 0 {name=M42 l=21n nfin=1 why="connects trim leg 0 gate to vgn"}
C {lab_pin.sym} 840 1390 0 0 {name=l171 lab=tg0}
C {lab_pin.sym} 800 1420 0 0 {name=l172 lab=t0}
C {lab_pin.sym} 840 1450 0 0 {name=l173 lab=vgn}
C {lab_pin.sym} 840 1420 0 0 {name=l174 lab=vss}
C {nfet.sym} 1060 1420 0 0 {name=M43 l=21n nfin=1 why="grounds trim leg 0 gate"}
C {lab_pin.sym} 1080 1390 0 0 {name=l175 lab=tg0}
C {lab_pin.sym} 1040 1420 0 0 {name=l176 lab=tb0}
C {lab_pin.sym} 1080 1450 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1080 1420 0 0 {name=l178 lab=vss}
C {nfet.sym} 1300 1420 0 0 {name=M44 l=84n nfin=4 why="trim leg: 4 fins = 4/512 of Icp"}
C {lab_pin.sym} 1320 1390 0 0 {name=l179 lab=xn}
C {lab_pin.sym} 1280 1420 0 0 {name=l180 lab=tg0}
C {lab_pin.sym} 1320 1450 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1320 1420 0 0 {name=l182 lab=vss}
C {pfet.sym} 1540 1420 0 0 {name=M45 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 1560 1450 0 0 {name=l183 lab=tb1}
C {lab_pin.sym} 1520 1420 0 0 {name=l184 lab=t1}
C {lab_pin.sym} 1560 1390 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1560 1420 0 0 {name=l186 lab=vdd}
C {nfet.sym} 1780 1420 0 0 {name=M46 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 1800 1390 0 0 {name=l187 lab=tb1}
C {lab_pin.sym} 1760 1420 0 0 {name=l188 lab=t1}
C {lab_pin.sym} 1800 1450 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1800 1420 0 0 {name=l190 lab=vss}
C {nfet.sym} 2020 1420 0 0 {name=M47 l=21n nfin=1 why="connects trim leg 1 gate to vgn"}
C {lab_pin.sym} 2040 1390 0 0 {name=l191 lab=tg1}
C {lab_pin.sym} 2000 1420 0 0 {name=l192 lab=t1}
C {lab_pin.sym} 2040 1450 0 0 {name=l193 lab=vgn}
C {lab_pin.sym} 2040 1420 0 0 {name=l194 lab=vss}
C {nfet.sym} 2260 1420 0 0 {name=M48 l=21n nfin=1 why="grounds trim leg 1 gate"}
C {lab_pin.sym} 2280 1390 0 0 {name=l195 lab=tg1}
C {lab_pin.sym} 2240 1420 0 0 {name=l196 lab=tb1}
C {lab_pin.sym} 2280 1450 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2280 1420 0 0 {name=l198 lab=vss}
C {nfet.sym} 100 1640 0 0 {name=M49 l=84n nfin=8 why="trim leg: 8 fins = 8/512 of Icp"}
C {lab_pin.sym} 120 1610 0 0 {name=l199 lab=xn}
C {lab_pin.sym} 80 1640 0 0 {name=l200 lab=tg1}
C {lab_pin.sym} 120 1670 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 120 1640 0 0 {name=l202 lab=vss}
C {pfet.sym} 340 1640 0 0 {name=M50 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 360 1670 0 0 {name=l203 lab=tb2}
C {lab_pin.sym} 320 1640 0 0 {name=l204 lab=t2}
C {lab_pin.sym} 360 1610 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 360 1640 0 0 {name=l206 lab=vdd}
C {nfet.sym} 580 1640 0 0 {name=M51 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 600 1610 0 0 {name=l207 lab=tb2}
C {lab_pin.sym} 560 1640 0 0 {name=l208 lab=t2}
C {lab_pin.sym} 600 1670 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 600 1640 0 0 {name=l210 lab=vss}
C {nfet.sym} 820 1640 0 0 {name=M52 l=21n nfin=1 why="connects trim leg 2 gate to vgn"}
C {lab_pin.sym} 840 1610 0 0 {name=l211 lab=tg2}
C {lab_pin.sym} 800 1640 0 0 {name=l212 lab=t2}
C {lab_pin.sym} 840 1670 0 0 {name=l213 lab=vgn}
C {lab_pin.sym} 840 1640 0 0 {name=l214 lab=vss}
C {nfet.sym} 1060 1640 0 0 {name=M53 l=21n nfin=1 why="grounds trim leg 2 gate"}
C {lab_pin.sym} 1080 1610 0 0 {name=l215 lab=tg2}
C {lab_pin.sym} 1040 1640 0 0 {name=l216 lab=tb2}
C {lab_pin.sym} 1080 1670 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1080 1640 0 0 {name=l218 lab=vss}
C {nfet.sym} 1300 1640 0 0 {name=M54 l=84n nfin=16 why="trim leg: 16 fins = 16/512 of Icp"}
C {lab_pin.sym} 1320 1610 0 0 {name=l219 lab=xn}
C {lab_pin.sym} 1280 1640 0 0 {name=l220 lab=tg2}
C {lab_pin.sym} 1320 1670 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1320 1640 0 0 {name=l222 lab=vss}
C {pfet.sym} 1540 1640 0 0 {name=M55 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 1560 1670 0 0 {name=l223 lab=tb3}
C {lab_pin.sym} 1520 1640 0 0 {name=l224 lab=t3}
C {lab_pin.sym} 1560 1610 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1560 1640 0 0 {name=l226 lab=vdd}
C {nfet.sym} 1780 1640 0 0 {name=M56 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 1800 1610 0 0 {name=l227 lab=tb3}
C {lab_pin.sym} 1760 1640 0 0 {name=l228 lab=t3}
C {lab_pin.sym} 1800 1670 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1800 1640 0 0 {name=l230 lab=vss}
C {nfet.sym} 2020 1640 0 0 {name=M57 l=21n nfin=1 why="connects trim leg 3 gate to vgn"}
C {lab_pin.sym} 2040 1610 0 0 {name=l231 lab=tg3}
C {lab_pin.sym} 2000 1640 0 0 {name=l232 lab=t3}
C {lab_pin.sym} 2040 1670 0 0 {name=l233 lab=vgn}
C {lab_pin.sym} 2040 1640 0 0 {name=l234 lab=vss}
C {nfet.sym} 2260 1640 0 0 {name=M58 l=21n nfin=1 why="grounds trim leg 3 gate"}
C {lab_pin.sym} 2280 1610 0 0 {name=l235 lab=tg3}
C {lab_pin.sym} 2240 1640 0 0 {name=l236 lab=tb3}
C {lab_pin.sym} 2280 1670 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2280 1640 0 0 {name=l238 lab=vss}
C {nfet.sym} 100 1860 0 0 {name=M59 l=84n nfin=32 why="trim leg: 32 fins = 32/512 of Icp"}
C {lab_pin.sym} 120 1830 0 0 {name=l239 lab=xn}
C {lab_pin.sym} 80 1860 0 0 {name=l240 lab=tg3}
C {lab_pin.sym} 120 1890 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 120 1860 0 0 {name=l242 lab=vss}
C {pfet.sym} 340 1860 0 0 {name=M60 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 360 1890 0 0 {name=l243 lab=tb4}
C {lab_pin.sym} 320 1860 0 0 {name=l244 lab=t4}
C {lab_pin.sym} 360 1830 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 360 1860 0 0 {name=l246 lab=vdd}
C {nfet.sym} 580 1860 0 0 {name=M61 l=21n nfin=1 why="trim gate switch drive"}
C {lab_pin.sym} 600 1830 0 0 {name=l247 lab=tb4}
C {lab_pin.sym} 560 1860 0 0 {name=l248 lab=t4}
C {lab_pin.sym} 600 1890 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 600 1860 0 0 {name=l250 lab=vss}
C {nfet.sym} 820 1860 0 0 {name=M62 l=21n nfin=1 why="connects trim leg 4 gate to vgn"}
C {lab_pin.sym} 840 1830 0 0 {name=l251 lab=tg4}
C {lab_pin.sym} 800 1860 0 0 {name=l252 lab=t4}
C {lab_pin.sym} 840 1890 0 0 {name=l253 lab=vgn}
C {lab_pin.sym} 840 1860 0 0 {name=l254 lab=vss}
C {nfet.sym} 1060 1860 0 0 {name=M63 l=21n nfin=1 why="grounds trim leg 4 gate"}
C {lab_pin.sym} 1080 1830 0 0 {name=l255 lab=tg4}
C {lab_pin.sym} 1040 1860 0 0 {name=l256 lab=tb4}
C {lab_pin.sym} 1080 1890 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1080 1860 0 0 {name=l258 lab=vss}
C {nfet.sym} 1300 1860 0 0 {name=M64 l=84n nfin=64 why="trim leg: 64 fins = 64/512 of Icp"}
C {lab_pin.sym} 1320 1830 0 0 {name=l259 lab=xn}
C {lab_pin.sym} 1280 1860 0 0 {name=l260 lab=tg4}
C {lab_pin.sym} 1320 1890 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1320 1860 0 0 {name=l262 lab=vss}
C {pfet.sym} 1540 1860 0 0 {name=M65 l=21n nfin=1 why="t5 inverted: offset binary"}
C {lab_pin.sym} 1560 1890 0 0 {name=l263 lab=t5b}
C {lab_pin.sym} 1520 1860 0 0 {name=l264 lab=t5}
C {lab_pin.sym} 1560 1830 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1560 1860 0 0 {name=l266 lab=vdd}
C {nfet.sym} 1780 1860 0 0 {name=M66 l=21n nfin=1 why="t5 inverted: offset binary"}
C {lab_pin.sym} 1800 1830 0 0 {name=l267 lab=t5b}
C {lab_pin.sym} 1760 1860 0 0 {name=l268 lab=t5}
C {lab_pin.sym} 1800 1890 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1800 1860 0 0 {name=l270 lab=vss}
C {nfet.sym} 2020 1860 0 0 {name=M67 l=21n nfin=1 why="connects trim leg 5 gate to vgn"}
C {lab_pin.sym} 2040 1830 0 0 {name=l271 lab=tg5}
C {lab_pin.sym} 2000 1860 0 0 {name=l272 lab=t5b}
C {lab_pin.sym} 2040 1890 0 0 {name=l273 lab=vgn}
C {lab_pin.sym} 2040 1860 0 0 {name=l274 lab=vss}
C {nfet.sym} 2260 1860 0 0 {name=M68 l=21n nfin=1 why="grounds trim leg 5 gate"}
C {lab_pin.sym} 2280 1830 0 0 {name=l275 lab=tg5}
C {lab_pin.sym} 2240 1860 0 0 {name=l276 lab=t5}
C {lab_pin.sym} 2280 1890 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 2280 1860 0 0 {name=l278 lab=vss}
C {nfet.sym} 100 2080 0 0 {name=M69 l=84n nfin=128 why="trim leg: 128 fins = 128/512 of Icp"}
C {lab_pin.sym} 120 2050 0 0 {name=l279 lab=xn}
C {lab_pin.sym} 80 2080 0 0 {name=l280 lab=tg5}
C {lab_pin.sym} 120 2110 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 120 2080 0 0 {name=l282 lab=vss}
T {Replica OTA: PMOS pair (q, vc; common mode 0.10..0.35 V), NMOS mirror of many fins (low Vgs: headroom at vc = 0.10 V); Miller Cc from vgn to q} 0 2190 0 0 0.4 0.4 {}
C {nfet.sym} 100 2300 0 0 {name=M70 l=42n nfin=5 why="bias branch: I_ref*5/116"}
C {lab_pin.sym} 120 2270 0 0 {name=l283 lab=vbpb}
C {lab_pin.sym} 80 2300 0 0 {name=l284 lab=icp_ref}
C {lab_pin.sym} 120 2330 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 120 2300 0 0 {name=l286 lab=vss}
C {pfet.sym} 340 2300 0 0 {name=M71 l=42n nfin=2 why="bias PMOS diode"}
C {lab_pin.sym} 360 2330 0 0 {name=l287 lab=vbpb}
C {lab_pin.sym} 320 2300 0 0 {name=l288 lab=vbpb}
C {lab_pin.sym} 360 2270 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 360 2300 0 0 {name=l290 lab=vdd}
C {pfet.sym} 580 2300 0 0 {name=M72 l=42n nfin=4 why="OTA tail: 2x bias"}
C {lab_pin.sym} 600 2330 0 0 {name=l291 lab=tail}
C {lab_pin.sym} 560 2300 0 0 {name=l292 lab=vbpb}
C {lab_pin.sym} 600 2270 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 600 2300 0 0 {name=l294 lab=vdd}
C {pfet.sym} 820 2300 0 0 {name=M73 l=42n nfin=2 why="OTA input: replica node q"}
C {lab_pin.sym} 840 2330 0 0 {name=l295 lab=oa}
C {lab_pin.sym} 800 2300 0 0 {name=l296 lab=q}
C {lab_pin.sym} 840 2270 0 0 {name=l297 lab=tail}
C {lab_pin.sym} 840 2300 0 0 {name=l298 lab=vdd}
C {pfet.sym} 1060 2300 0 0 {name=M74 l=42n nfin=2 why="OTA input: vc"}
C {lab_pin.sym} 1080 2330 0 0 {name=l299 lab=vgn}
C {lab_pin.sym} 1040 2300 0 0 {name=l300 lab=vc}
C {lab_pin.sym} 1080 2270 0 0 {name=l301 lab=tail}
C {lab_pin.sym} 1080 2300 0 0 {name=l302 lab=vdd}
C {nfet.sym} 1300 2300 0 0 {name=M75 l=42n nfin=8 why="OTA load diode; many fins: low Vgs"}
C {lab_pin.sym} 1320 2270 0 0 {name=l303 lab=oa}
C {lab_pin.sym} 1280 2300 0 0 {name=l304 lab=oa}
C {lab_pin.sym} 1320 2330 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1320 2300 0 0 {name=l306 lab=vss}
C {nfet.sym} 1540 2300 0 0 {name=M76 l=42n nfin=8 why="OTA load mirror; many fins: low Vgs"}
C {lab_pin.sym} 1560 2270 0 0 {name=l307 lab=vgn}
C {lab_pin.sym} 1520 2300 0 0 {name=l308 lab=oa}
C {lab_pin.sym} 1560 2330 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1560 2300 0 0 {name=l310 lab=vss}
C {capa.sym} 1780 2300 0 0 {name=C1 value="\{50f*cscale\}" m=1}
T {Miller compensation of the replica loop} 1800 2310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 2270 0 0 {name=l311 lab=vgn}
C {lab_pin.sym} 1780 2330 0 0 {name=l312 lab=q}
T {Dump follower: a 5T OTA in unity gain (PMOS pair, inputs vc and dump), its output is dump; C_dump is its dominant pole} 0 2410 0 0 0.4 0.4 {}
C {pfet.sym} 100 2520 0 0 {name=M77 l=42n nfin=16 why="follower tail: 8x bias"}
C {lab_pin.sym} 120 2550 0 0 {name=l313 lab=ftail}
C {lab_pin.sym} 80 2520 0 0 {name=l314 lab=vbpb}
C {lab_pin.sym} 120 2490 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 120 2520 0 0 {name=l316 lab=vdd}
C {pfet.sym} 340 2520 0 0 {name=M78 l=42n nfin=8 why="follower input: vc"}
C {lab_pin.sym} 360 2550 0 0 {name=l317 lab=fo}
C {lab_pin.sym} 320 2520 0 0 {name=l318 lab=vc}
C {lab_pin.sym} 360 2490 0 0 {name=l319 lab=ftail}
C {lab_pin.sym} 360 2520 0 0 {name=l320 lab=vdd}
C {pfet.sym} 580 2520 0 0 {name=M79 l=42n nfin=8 why="follower input: dump (unity gain)"}
C {lab_pin.sym} 600 2550 0 0 {name=l321 lab=dump}
C {lab_pin.sym} 560 2520 0 0 {name=l322 lab=dump}
C {lab_pin.sym} 600 2490 0 0 {name=l323 lab=ftail}
C {lab_pin.sym} 600 2520 0 0 {name=l324 lab=vdd}
C {nfet.sym} 820 2520 0 0 {name=M80 l=42n nfin=16 why="follower load diode; many fins: low Vgs"}
C {lab_pin.sym} 840 2490 0 0 {name=l325 lab=fo}
C {lab_pin.sym} 800 2520 0 0 {name=l326 lab=fo}
C {lab_pin.sym} 840 2550 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 840 2520 0 0 {name=l328 lab=vss}
C {nfet.sym} 1060 2520 0 0 {name=M81 l=42n nfin=16 why="follower load mirror = output"}
C {lab_pin.sym} 1080 2490 0 0 {name=l329 lab=dump}
C {lab_pin.sym} 1040 2520 0 0 {name=l330 lab=fo}
C {lab_pin.sym} 1080 2550 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1080 2520 0 0 {name=l332 lab=vss}
C {capa.sym} 1300 2520 0 0 {name=C2 value="\{200f*cscale\}" m=1}
T {dump reservoir: carries pulses and kicks} 1320 2530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 2490 0 0 {name=l333 lab=dump}
C {lab_pin.sym} 1300 2550 0 0 {name=l334 lab=vss}
T {Steering: UP to vc when upswb low, else to dump; DN to vc when dnsw high, else to dump; hold parks both} 0 2630 0 0 0.4 0.4 {}
C {pfet.sym} 100 2740 0 0 {name=M82 l=21n nfin=1 why="hold inverted"}
C {lab_pin.sym} 120 2770 0 0 {name=l335 lab=holdb}
C {lab_pin.sym} 80 2740 0 0 {name=l336 lab=hold}
C {lab_pin.sym} 120 2710 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 120 2740 0 0 {name=l338 lab=vdd}
C {nfet.sym} 340 2740 0 0 {name=M83 l=21n nfin=1 why="hold inverted"}
C {lab_pin.sym} 360 2710 0 0 {name=l339 lab=holdb}
C {lab_pin.sym} 320 2740 0 0 {name=l340 lab=hold}
C {lab_pin.sym} 360 2770 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 360 2740 0 0 {name=l342 lab=vss}
C {pfet.sym} 580 2740 0 0 {name=M84 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 600 2770 0 0 {name=l343 lab=up1}
C {lab_pin.sym} 560 2740 0 0 {name=l344 lab=up}
C {lab_pin.sym} 600 2710 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 600 2740 0 0 {name=l346 lab=vdd}
C {pfet.sym} 820 2740 0 0 {name=M85 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 840 2770 0 0 {name=l347 lab=uoai}
C {lab_pin.sym} 800 2740 0 0 {name=l348 lab=kick_up}
C {lab_pin.sym} 840 2710 0 0 {name=l349 lab=up1}
C {lab_pin.sym} 840 2740 0 0 {name=l350 lab=vdd}
C {pfet.sym} 1060 2740 0 0 {name=M86 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 1080 2770 0 0 {name=l351 lab=uoai}
C {lab_pin.sym} 1040 2740 0 0 {name=l352 lab=holdb}
C {lab_pin.sym} 1080 2710 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1080 2740 0 0 {name=l354 lab=vdd}
C {nfet.sym} 1300 2740 0 0 {name=M87 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1320 2710 0 0 {name=l355 lab=uoai}
C {lab_pin.sym} 1280 2740 0 0 {name=l356 lab=up}
C {lab_pin.sym} 1320 2770 0 0 {name=l357 lab=un1}
C {lab_pin.sym} 1320 2740 0 0 {name=l358 lab=vss}
C {nfet.sym} 1540 2740 0 0 {name=M88 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1560 2710 0 0 {name=l359 lab=uoai}
C {lab_pin.sym} 1520 2740 0 0 {name=l360 lab=kick_up}
C {lab_pin.sym} 1560 2770 0 0 {name=l361 lab=un1}
C {lab_pin.sym} 1560 2740 0 0 {name=l362 lab=vss}
C {nfet.sym} 1780 2740 0 0 {name=M89 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1800 2710 0 0 {name=l363 lab=un1}
C {lab_pin.sym} 1760 2740 0 0 {name=l364 lab=holdb}
C {lab_pin.sym} 1800 2770 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1800 2740 0 0 {name=l366 lab=vss}
C {pfet.sym} 2020 2740 0 0 {name=M90 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 2040 2770 0 0 {name=l367 lab=dp1}
C {lab_pin.sym} 2000 2740 0 0 {name=l368 lab=dn}
C {lab_pin.sym} 2040 2710 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 2040 2740 0 0 {name=l370 lab=vdd}
C {pfet.sym} 2260 2740 0 0 {name=M91 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 2280 2770 0 0 {name=l371 lab=doai}
C {lab_pin.sym} 2240 2740 0 0 {name=l372 lab=kick_dn}
C {lab_pin.sym} 2280 2710 0 0 {name=l373 lab=dp1}
C {lab_pin.sym} 2280 2740 0 0 {name=l374 lab=vdd}
C {pfet.sym} 100 2960 0 0 {name=M92 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 120 2990 0 0 {name=l375 lab=doai}
C {lab_pin.sym} 80 2960 0 0 {name=l376 lab=holdb}
C {lab_pin.sym} 120 2930 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 120 2960 0 0 {name=l378 lab=vdd}
C {nfet.sym} 340 2960 0 0 {name=M93 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 360 2930 0 0 {name=l379 lab=doai}
C {lab_pin.sym} 320 2960 0 0 {name=l380 lab=dn}
C {lab_pin.sym} 360 2990 0 0 {name=l381 lab=dn1}
C {lab_pin.sym} 360 2960 0 0 {name=l382 lab=vss}
C {nfet.sym} 580 2960 0 0 {name=M94 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 600 2930 0 0 {name=l383 lab=doai}
C {lab_pin.sym} 560 2960 0 0 {name=l384 lab=kick_dn}
C {lab_pin.sym} 600 2990 0 0 {name=l385 lab=dn1}
C {lab_pin.sym} 600 2960 0 0 {name=l386 lab=vss}
C {nfet.sym} 820 2960 0 0 {name=M95 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 840 2930 0 0 {name=l387 lab=dn1}
C {lab_pin.sym} 800 2960 0 0 {name=l388 lab=holdb}
C {lab_pin.sym} 840 2990 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 840 2960 0 0 {name=l390 lab=vss}
C {nfet.sym} 1060 2960 0 0 {name=M96 l=21n nfin=2 why="delay match to the DN inverter"}
C {lab_pin.sym} 1080 2930 0 0 {name=l391 lab=upswb}
C {lab_pin.sym} 1040 2960 0 0 {name=l392 lab=vdd}
C {lab_pin.sym} 1080 2990 0 0 {name=l393 lab=uoai}
C {lab_pin.sym} 1080 2960 0 0 {name=l394 lab=vss}
C {pfet.sym} 1300 2960 0 0 {name=M97 l=21n nfin=2 why="delay match to the DN inverter"}
C {lab_pin.sym} 1320 2990 0 0 {name=l395 lab=upswb}
C {lab_pin.sym} 1280 2960 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 1320 2930 0 0 {name=l397 lab=uoai}
C {lab_pin.sym} 1320 2960 0 0 {name=l398 lab=vdd}
C {pfet.sym} 1540 2960 0 0 {name=M98 l=21n nfin=2 why="UP dump switch drive"}
C {lab_pin.sym} 1560 2990 0 0 {name=l399 lab=upsw}
C {lab_pin.sym} 1520 2960 0 0 {name=l400 lab=upswb}
C {lab_pin.sym} 1560 2930 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1560 2960 0 0 {name=l402 lab=vdd}
C {nfet.sym} 1780 2960 0 0 {name=M99 l=21n nfin=2 why="UP dump switch drive"}
C {lab_pin.sym} 1800 2930 0 0 {name=l403 lab=upsw}
C {lab_pin.sym} 1760 2960 0 0 {name=l404 lab=upswb}
C {lab_pin.sym} 1800 2990 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1800 2960 0 0 {name=l406 lab=vss}
C {pfet.sym} 2020 2960 0 0 {name=M100 l=21n nfin=2 why="DN switch drive"}
C {lab_pin.sym} 2040 2990 0 0 {name=l407 lab=dnsw}
C {lab_pin.sym} 2000 2960 0 0 {name=l408 lab=doai}
C {lab_pin.sym} 2040 2930 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 2040 2960 0 0 {name=l410 lab=vdd}
C {nfet.sym} 2260 2960 0 0 {name=M101 l=21n nfin=2 why="DN switch drive"}
C {lab_pin.sym} 2280 2930 0 0 {name=l411 lab=dnsw}
C {lab_pin.sym} 2240 2960 0 0 {name=l412 lab=doai}
C {lab_pin.sym} 2280 2990 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 2280 2960 0 0 {name=l414 lab=vss}
C {pfet.sym} 100 3180 0 0 {name=M102 l=21n nfin=4 why="UP to vc"}
C {lab_pin.sym} 120 3210 0 0 {name=l415 lab=vc}
C {lab_pin.sym} 80 3180 0 0 {name=l416 lab=upswb}
C {lab_pin.sym} 120 3150 0 0 {name=l417 lab=xp}
C {lab_pin.sym} 120 3180 0 0 {name=l418 lab=vdd}
C {pfet.sym} 340 3180 0 0 {name=M103 l=21n nfin=4 why="UP to dump"}
C {lab_pin.sym} 360 3210 0 0 {name=l419 lab=dump}
C {lab_pin.sym} 320 3180 0 0 {name=l420 lab=upsw}
C {lab_pin.sym} 360 3150 0 0 {name=l421 lab=xp}
C {lab_pin.sym} 360 3180 0 0 {name=l422 lab=vdd}
C {nfet.sym} 580 3180 0 0 {name=M104 l=21n nfin=8 why="DN from vc: T-switch; vc side"}
C {lab_pin.sym} 600 3150 0 0 {name=l423 lab=vc}
C {lab_pin.sym} 560 3180 0 0 {name=l424 lab=dnsw}
C {lab_pin.sym} 600 3210 0 0 {name=l425 lab=tm}
C {lab_pin.sym} 600 3180 0 0 {name=l426 lab=vss}
C {nfet.sym} 820 3180 0 0 {name=M105 l=21n nfin=8 why="DN from vc: T-switch; leg side"}
C {lab_pin.sym} 840 3150 0 0 {name=l427 lab=tm}
C {lab_pin.sym} 800 3180 0 0 {name=l428 lab=dnsw}
C {lab_pin.sym} 840 3210 0 0 {name=l429 lab=xn}
C {lab_pin.sym} 840 3180 0 0 {name=l430 lab=vss}
C {nfet.sym} 1060 3180 0 0 {name=M106 l=21n nfin=1 why="T-switch: ties tm to dump when off (no leak)"}
C {lab_pin.sym} 1080 3150 0 0 {name=l431 lab=tm}
C {lab_pin.sym} 1040 3180 0 0 {name=l432 lab=doai}
C {lab_pin.sym} 1080 3210 0 0 {name=l433 lab=dump}
C {lab_pin.sym} 1080 3180 0 0 {name=l434 lab=vss}
C {nfet.sym} 1300 3180 0 0 {name=M107 l=21n nfin=4 why="DN from dump"}
C {lab_pin.sym} 1320 3150 0 0 {name=l435 lab=dump}
C {lab_pin.sym} 1280 3180 0 0 {name=l436 lab=doai}
C {lab_pin.sym} 1320 3210 0 0 {name=l437 lab=xn}
C {lab_pin.sym} 1320 3180 0 0 {name=l438 lab=vss}
