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
T {Reference: icp_ref sinks I_ref in an NMOS diode of 102 fins; one G DAC fin carries Iu/4, Iu about I_ref/24} 0 -10 0 0 0.4 0.4 {}
C {nfet.sym} 100 110 0 0 {name=M1 l=42n nfin=102 why="I_ref diode; 102 fins: 1 DAC fin = Iu/4"}
C {lab_pin.sym} 120 80 0 0 {name=l1 lab=icp_ref}
C {lab_pin.sym} 80 110 0 0 {name=l2 lab=icp_ref}
C {lab_pin.sym} 120 140 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 110 0 0 {name=l4 lab=vss}
T {G DAC: binary NMOS legs (1..32 fins) whose gates switch between icp_ref and vss; sum G*Iu/4 into the PMOS diode pg} 0 430 0 0 0.4 0.4 {}
C {pfet.sym} 100 550 0 0 {name=M2 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 580 0 0 {name=l5 lab=gb0}
C {lab_pin.sym} 80 550 0 0 {name=l6 lab=g0}
C {lab_pin.sym} 120 520 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 550 0 0 {name=l8 lab=vdd}
C {nfet.sym} 340 550 0 0 {name=M3 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 520 0 0 {name=l9 lab=gb0}
C {lab_pin.sym} 320 550 0 0 {name=l10 lab=g0}
C {lab_pin.sym} 360 580 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 360 550 0 0 {name=l12 lab=vss}
C {nfet.sym} 580 550 0 0 {name=M4 l=21n nfin=1 why="connects leg 0 gate to the diode"}
C {lab_pin.sym} 600 520 0 0 {name=l13 lab=gg0}
C {lab_pin.sym} 560 550 0 0 {name=l14 lab=g0}
C {lab_pin.sym} 600 580 0 0 {name=l15 lab=icp_ref}
C {lab_pin.sym} 600 550 0 0 {name=l16 lab=vss}
C {nfet.sym} 820 550 0 0 {name=M5 l=21n nfin=1 why="grounds leg 0 gate when off"}
C {lab_pin.sym} 840 520 0 0 {name=l17 lab=gg0}
C {lab_pin.sym} 800 550 0 0 {name=l18 lab=gb0}
C {lab_pin.sym} 840 580 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 840 550 0 0 {name=l20 lab=vss}
C {nfet.sym} 1060 550 0 0 {name=M6 l=42n nfin=1 why="G DAC leg of weight 1; 42n for matching"}
C {lab_pin.sym} 1080 520 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1040 550 0 0 {name=l22 lab=gg0}
C {lab_pin.sym} 1080 580 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1080 550 0 0 {name=l24 lab=vss}
C {pfet.sym} 1300 550 0 0 {name=M7 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 580 0 0 {name=l25 lab=gb1}
C {lab_pin.sym} 1280 550 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 1320 520 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 550 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1540 550 0 0 {name=M8 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 520 0 0 {name=l29 lab=gb1}
C {lab_pin.sym} 1520 550 0 0 {name=l30 lab=g1}
C {lab_pin.sym} 1560 580 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1560 550 0 0 {name=l32 lab=vss}
C {nfet.sym} 1780 550 0 0 {name=M9 l=21n nfin=1 why="connects leg 1 gate to the diode"}
C {lab_pin.sym} 1800 520 0 0 {name=l33 lab=gg1}
C {lab_pin.sym} 1760 550 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 1800 580 0 0 {name=l35 lab=icp_ref}
C {lab_pin.sym} 1800 550 0 0 {name=l36 lab=vss}
C {nfet.sym} 2020 550 0 0 {name=M10 l=21n nfin=1 why="grounds leg 1 gate when off"}
C {lab_pin.sym} 2040 520 0 0 {name=l37 lab=gg1}
C {lab_pin.sym} 2000 550 0 0 {name=l38 lab=gb1}
C {lab_pin.sym} 2040 580 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2040 550 0 0 {name=l40 lab=vss}
C {nfet.sym} 2260 550 0 0 {name=M11 l=42n nfin=2 why="G DAC leg of weight 2; 42n for matching"}
C {lab_pin.sym} 2280 520 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 2240 550 0 0 {name=l42 lab=gg1}
C {lab_pin.sym} 2280 580 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2280 550 0 0 {name=l44 lab=vss}
C {pfet.sym} 100 770 0 0 {name=M12 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 800 0 0 {name=l45 lab=gb2}
C {lab_pin.sym} 80 770 0 0 {name=l46 lab=g2}
C {lab_pin.sym} 120 740 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 120 770 0 0 {name=l48 lab=vdd}
C {nfet.sym} 340 770 0 0 {name=M13 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 740 0 0 {name=l49 lab=gb2}
C {lab_pin.sym} 320 770 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 360 800 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 360 770 0 0 {name=l52 lab=vss}
C {nfet.sym} 580 770 0 0 {name=M14 l=21n nfin=1 why="connects leg 2 gate to the diode"}
C {lab_pin.sym} 600 740 0 0 {name=l53 lab=gg2}
C {lab_pin.sym} 560 770 0 0 {name=l54 lab=g2}
C {lab_pin.sym} 600 800 0 0 {name=l55 lab=icp_ref}
C {lab_pin.sym} 600 770 0 0 {name=l56 lab=vss}
C {nfet.sym} 820 770 0 0 {name=M15 l=21n nfin=1 why="grounds leg 2 gate when off"}
C {lab_pin.sym} 840 740 0 0 {name=l57 lab=gg2}
C {lab_pin.sym} 800 770 0 0 {name=l58 lab=gb2}
C {lab_pin.sym} 840 800 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 840 770 0 0 {name=l60 lab=vss}
C {nfet.sym} 1060 770 0 0 {name=M16 l=42n nfin=4 why="G DAC leg of weight 4; 42n for matching"}
C {lab_pin.sym} 1080 740 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 1040 770 0 0 {name=l62 lab=gg2}
C {lab_pin.sym} 1080 800 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1080 770 0 0 {name=l64 lab=vss}
C {pfet.sym} 1300 770 0 0 {name=M17 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 800 0 0 {name=l65 lab=gb3}
C {lab_pin.sym} 1280 770 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 1320 740 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 770 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1540 770 0 0 {name=M18 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 740 0 0 {name=l69 lab=gb3}
C {lab_pin.sym} 1520 770 0 0 {name=l70 lab=g3}
C {lab_pin.sym} 1560 800 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1560 770 0 0 {name=l72 lab=vss}
C {nfet.sym} 1780 770 0 0 {name=M19 l=21n nfin=1 why="connects leg 3 gate to the diode"}
C {lab_pin.sym} 1800 740 0 0 {name=l73 lab=gg3}
C {lab_pin.sym} 1760 770 0 0 {name=l74 lab=g3}
C {lab_pin.sym} 1800 800 0 0 {name=l75 lab=icp_ref}
C {lab_pin.sym} 1800 770 0 0 {name=l76 lab=vss}
C {nfet.sym} 2020 770 0 0 {name=M20 l=21n nfin=1 why="grounds leg 3 gate when off"}
C {lab_pin.sym} 2040 740 0 0 {name=l77 lab=gg3}
C {lab_pin.sym} 2000 770 0 0 {name=l78 lab=gb3}
C {lab_pin.sym} 2040 800 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2040 770 0 0 {name=l80 lab=vss}
C {nfet.sym} 2260 770 0 0 {name=M21 l=42n nfin=8 why="G DAC leg of weight 8; 42n for matching"}
C {lab_pin.sym} 2280 740 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 2240 770 0 0 {name=l82 lab=gg3}
C {lab_pin.sym} 2280 800 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2280 770 0 0 {name=l84 lab=vss}
C {pfet.sym} 100 990 0 0 {name=M22 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 120 1020 0 0 {name=l85 lab=gb4}
C {lab_pin.sym} 80 990 0 0 {name=l86 lab=g4}
C {lab_pin.sym} 120 960 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 990 0 0 {name=l88 lab=vdd}
C {nfet.sym} 340 990 0 0 {name=M23 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 360 960 0 0 {name=l89 lab=gb4}
C {lab_pin.sym} 320 990 0 0 {name=l90 lab=g4}
C {lab_pin.sym} 360 1020 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 360 990 0 0 {name=l92 lab=vss}
C {nfet.sym} 580 990 0 0 {name=M24 l=21n nfin=1 why="connects leg 4 gate to the diode"}
C {lab_pin.sym} 600 960 0 0 {name=l93 lab=gg4}
C {lab_pin.sym} 560 990 0 0 {name=l94 lab=g4}
C {lab_pin.sym} 600 1020 0 0 {name=l95 lab=icp_ref}
C {lab_pin.sym} 600 990 0 0 {name=l96 lab=vss}
C {nfet.sym} 820 990 0 0 {name=M25 l=21n nfin=1 why="grounds leg 4 gate when off"}
C {lab_pin.sym} 840 960 0 0 {name=l97 lab=gg4}
C {lab_pin.sym} 800 990 0 0 {name=l98 lab=gb4}
C {lab_pin.sym} 840 1020 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 840 990 0 0 {name=l100 lab=vss}
C {nfet.sym} 1060 990 0 0 {name=M26 l=42n nfin=16 why="G DAC leg of weight 16; 42n for matching"}
C {lab_pin.sym} 1080 960 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 1040 990 0 0 {name=l102 lab=gg4}
C {lab_pin.sym} 1080 1020 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1080 990 0 0 {name=l104 lab=vss}
C {pfet.sym} 1300 990 0 0 {name=M27 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1320 1020 0 0 {name=l105 lab=gb5}
C {lab_pin.sym} 1280 990 0 0 {name=l106 lab=g5}
C {lab_pin.sym} 1320 960 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 990 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1540 990 0 0 {name=M28 l=21n nfin=1 why="gate switch drive"}
C {lab_pin.sym} 1560 960 0 0 {name=l109 lab=gb5}
C {lab_pin.sym} 1520 990 0 0 {name=l110 lab=g5}
C {lab_pin.sym} 1560 1020 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1560 990 0 0 {name=l112 lab=vss}
C {nfet.sym} 1780 990 0 0 {name=M29 l=21n nfin=1 why="connects leg 5 gate to the diode"}
C {lab_pin.sym} 1800 960 0 0 {name=l113 lab=gg5}
C {lab_pin.sym} 1760 990 0 0 {name=l114 lab=g5}
C {lab_pin.sym} 1800 1020 0 0 {name=l115 lab=icp_ref}
C {lab_pin.sym} 1800 990 0 0 {name=l116 lab=vss}
C {nfet.sym} 2020 990 0 0 {name=M30 l=21n nfin=1 why="grounds leg 5 gate when off"}
C {lab_pin.sym} 2040 960 0 0 {name=l117 lab=gg5}
C {lab_pin.sym} 2000 990 0 0 {name=l118 lab=gb5}
C {lab_pin.sym} 2040 1020 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2040 990 0 0 {name=l120 lab=vss}
C {nfet.sym} 2260 990 0 0 {name=M31 l=42n nfin=32 why="G DAC leg of weight 32; 42n for matching"}
C {lab_pin.sym} 2280 960 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 2240 990 0 0 {name=l122 lab=gg5}
C {lab_pin.sym} 2280 1020 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2280 990 0 0 {name=l124 lab=vss}
T {UP source: PMOS diode pg (16 fins) carries G*Iu/4; UP source 64 fins give Icp = G*Iu; ideal source resistors (no mismatch) cut the PMOS mismatch} 0 1310 0 0 0.4 0.4 {}
C {pfet.sym} 100 1430 0 0 {name=M32 l=84n nfin=16 why="PMOS diode: G*Iu/4; 84n for matching"}
C {lab_pin.sym} 120 1460 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 80 1430 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 120 1400 0 0 {name=l127 lab=spd}
C {lab_pin.sym} 120 1430 0 0 {name=l128 lab=vdd}
C {res.sym} 340 1430 0 0 {name=R1 value="\{8.8k*rscale\}" m=1}
T {degeneration: mismatch / (1 + gm R)} 360 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1400 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 340 1460 0 0 {name=l130 lab=spd}
C {pfet.sym} 580 1430 0 0 {name=M33 l=84n nfin=64 why="UP source: 4x the diode = Icp"}
C {lab_pin.sym} 600 1460 0 0 {name=l131 lab=xp}
C {lab_pin.sym} 560 1430 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 600 1400 0 0 {name=l133 lab=sup}
C {lab_pin.sym} 600 1430 0 0 {name=l134 lab=vdd}
C {res.sym} 820 1430 0 0 {name=R2 value="\{2.2k*rscale\}" m=1}
T {degeneration (1/4 of the diode's R)} 840 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1400 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 820 1460 0 0 {name=l136 lab=sup}
T {Replica: PMOS (as UP; 1/4) -> dummy switches -> NMOS (as DN; 1/4); an OTA holds its middle q at vc by the DN gate vgn, so DN = UP at every vc} 0 1750 0 0 0.4 0.4 {}
C {pfet.sym} 100 1870 0 0 {name=M34 l=84n nfin=16 why="replica of the UP source; 1/4"}
C {lab_pin.sym} 120 1900 0 0 {name=l137 lab=rp}
C {lab_pin.sym} 80 1870 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 120 1840 0 0 {name=l139 lab=srp}
C {lab_pin.sym} 120 1870 0 0 {name=l140 lab=vdd}
C {res.sym} 340 1870 0 0 {name=R3 value="\{8.8k*rscale\}" m=1}
T {degeneration as the diode's} 360 1880 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1840 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 340 1900 0 0 {name=l142 lab=srp}
C {pfet.sym} 580 1870 0 0 {name=M35 l=21n nfin=1 why="dummy of the UP switch (on); 1/4"}
C {lab_pin.sym} 600 1900 0 0 {name=l143 lab=q}
C {lab_pin.sym} 560 1870 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 600 1840 0 0 {name=l145 lab=rp}
C {lab_pin.sym} 600 1870 0 0 {name=l146 lab=vdd}
C {nfet.sym} 820 1870 0 0 {name=M36 l=21n nfin=2 why="dummy of the DN T-switch (on); 1/4"}
C {lab_pin.sym} 840 1840 0 0 {name=l147 lab=q}
C {lab_pin.sym} 800 1870 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 840 1900 0 0 {name=l149 lab=rm}
C {lab_pin.sym} 840 1870 0 0 {name=l150 lab=vss}
C {nfet.sym} 1060 1870 0 0 {name=M37 l=21n nfin=2 why="dummy of the DN T-switch (on); 1/4"}
C {lab_pin.sym} 1080 1840 0 0 {name=l151 lab=rm}
C {lab_pin.sym} 1040 1870 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1080 1900 0 0 {name=l153 lab=rn}
C {lab_pin.sym} 1080 1870 0 0 {name=l154 lab=vss}
C {nfet.sym} 1300 1870 0 0 {name=M38 l=84n nfin=128 why="replica of the DN sink; 1/4 of 512 fins"}
C {lab_pin.sym} 1320 1840 0 0 {name=l155 lab=rn}
C {lab_pin.sym} 1280 1870 0 0 {name=l156 lab=vgn}
C {lab_pin.sym} 1320 1900 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1320 1870 0 0 {name=l158 lab=vss}
T {DN sink (84n: matching to the replica): main fins plus trim legs of 4..128 fins, every gate on vgn; each leg is steered at its drain into xn or to vdd so a trim step leaves vgn alone; t two's complement: the 128-fin leg is in for t5 = 0} 0 2190 0 0 0.4 0.4 {}
C {nfet.sym} 100 2310 0 0 {name=M39 l=84n nfin=384 why="DN main: 384 of the 512 fins at t = 0"}
C {lab_pin.sym} 120 2280 0 0 {name=l159 lab=xn}
C {lab_pin.sym} 80 2310 0 0 {name=l160 lab=vgn}
C {lab_pin.sym} 120 2340 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 120 2310 0 0 {name=l162 lab=vss}
C {pfet.sym} 340 2310 0 0 {name=M40 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 360 2340 0 0 {name=l163 lab=tb0}
C {lab_pin.sym} 320 2310 0 0 {name=l164 lab=t0}
C {lab_pin.sym} 360 2280 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 360 2310 0 0 {name=l166 lab=vdd}
C {nfet.sym} 580 2310 0 0 {name=M41 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 600 2280 0 0 {name=l167 lab=tb0}
C {lab_pin.sym} 560 2310 0 0 {name=l168 lab=t0}
C {lab_pin.sym} 600 2340 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 600 2310 0 0 {name=l170 lab=vss}
C {pfet.sym} 820 2310 0 0 {name=M42 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 840 2340 0 0 {name=l171 lab=ton0}
C {lab_pin.sym} 800 2310 0 0 {name=l172 lab=tb0}
C {lab_pin.sym} 840 2280 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 840 2310 0 0 {name=l174 lab=vdd}
C {nfet.sym} 1060 2310 0 0 {name=M43 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 1080 2280 0 0 {name=l175 lab=ton0}
C {lab_pin.sym} 1040 2310 0 0 {name=l176 lab=tb0}
C {lab_pin.sym} 1080 2340 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1080 2310 0 0 {name=l178 lab=vss}
C {nfet.sym} 1300 2310 0 0 {name=M44 l=84n nfin=4 why="trim leg: 4 fins = 4/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 1320 2280 0 0 {name=l179 lab=xt0}
C {lab_pin.sym} 1280 2310 0 0 {name=l180 lab=vgn}
C {lab_pin.sym} 1320 2340 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1320 2310 0 0 {name=l182 lab=vss}
C {nfet.sym} 1540 2310 0 0 {name=M45 l=21n nfin=1 why="steers the leg into xn"}
C {lab_pin.sym} 1560 2280 0 0 {name=l183 lab=xn}
C {lab_pin.sym} 1520 2310 0 0 {name=l184 lab=ton0}
C {lab_pin.sym} 1560 2340 0 0 {name=l185 lab=xt0}
C {lab_pin.sym} 1560 2310 0 0 {name=l186 lab=vss}
C {nfet.sym} 1780 2310 0 0 {name=M46 l=21n nfin=1 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 1800 2280 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1760 2310 0 0 {name=l188 lab=tb0}
C {lab_pin.sym} 1800 2340 0 0 {name=l189 lab=xt0}
C {lab_pin.sym} 1800 2310 0 0 {name=l190 lab=vss}
C {pfet.sym} 2020 2310 0 0 {name=M47 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 2040 2340 0 0 {name=l191 lab=tb1}
C {lab_pin.sym} 2000 2310 0 0 {name=l192 lab=t1}
C {lab_pin.sym} 2040 2280 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2040 2310 0 0 {name=l194 lab=vdd}
C {nfet.sym} 2260 2310 0 0 {name=M48 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 2280 2280 0 0 {name=l195 lab=tb1}
C {lab_pin.sym} 2240 2310 0 0 {name=l196 lab=t1}
C {lab_pin.sym} 2280 2340 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2280 2310 0 0 {name=l198 lab=vss}
C {pfet.sym} 100 2530 0 0 {name=M49 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 120 2560 0 0 {name=l199 lab=ton1}
C {lab_pin.sym} 80 2530 0 0 {name=l200 lab=tb1}
C {lab_pin.sym} 120 2500 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 120 2530 0 0 {name=l202 lab=vdd}
C {nfet.sym} 340 2530 0 0 {name=M50 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 360 2500 0 0 {name=l203 lab=ton1}
C {lab_pin.sym} 320 2530 0 0 {name=l204 lab=tb1}
C {lab_pin.sym} 360 2560 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 360 2530 0 0 {name=l206 lab=vss}
C {nfet.sym} 580 2530 0 0 {name=M51 l=84n nfin=8 why="trim leg: 8 fins = 8/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 600 2500 0 0 {name=l207 lab=xt1}
C {lab_pin.sym} 560 2530 0 0 {name=l208 lab=vgn}
C {lab_pin.sym} 600 2560 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 600 2530 0 0 {name=l210 lab=vss}
C {nfet.sym} 820 2530 0 0 {name=M52 l=21n nfin=1 why="steers the leg into xn"}
C {lab_pin.sym} 840 2500 0 0 {name=l211 lab=xn}
C {lab_pin.sym} 800 2530 0 0 {name=l212 lab=ton1}
C {lab_pin.sym} 840 2560 0 0 {name=l213 lab=xt1}
C {lab_pin.sym} 840 2530 0 0 {name=l214 lab=vss}
C {nfet.sym} 1060 2530 0 0 {name=M53 l=21n nfin=1 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 1080 2500 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1040 2530 0 0 {name=l216 lab=tb1}
C {lab_pin.sym} 1080 2560 0 0 {name=l217 lab=xt1}
C {lab_pin.sym} 1080 2530 0 0 {name=l218 lab=vss}
C {pfet.sym} 1300 2530 0 0 {name=M54 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 1320 2560 0 0 {name=l219 lab=tb2}
C {lab_pin.sym} 1280 2530 0 0 {name=l220 lab=t2}
C {lab_pin.sym} 1320 2500 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1320 2530 0 0 {name=l222 lab=vdd}
C {nfet.sym} 1540 2530 0 0 {name=M55 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 1560 2500 0 0 {name=l223 lab=tb2}
C {lab_pin.sym} 1520 2530 0 0 {name=l224 lab=t2}
C {lab_pin.sym} 1560 2560 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1560 2530 0 0 {name=l226 lab=vss}
C {pfet.sym} 1780 2530 0 0 {name=M56 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 1800 2560 0 0 {name=l227 lab=ton2}
C {lab_pin.sym} 1760 2530 0 0 {name=l228 lab=tb2}
C {lab_pin.sym} 1800 2500 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1800 2530 0 0 {name=l230 lab=vdd}
C {nfet.sym} 2020 2530 0 0 {name=M57 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 2040 2500 0 0 {name=l231 lab=ton2}
C {lab_pin.sym} 2000 2530 0 0 {name=l232 lab=tb2}
C {lab_pin.sym} 2040 2560 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2040 2530 0 0 {name=l234 lab=vss}
C {nfet.sym} 2260 2530 0 0 {name=M58 l=84n nfin=16 why="trim leg: 16 fins = 16/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 2280 2500 0 0 {name=l235 lab=xt2}
C {lab_pin.sym} 2240 2530 0 0 {name=l236 lab=vgn}
C {lab_pin.sym} 2280 2560 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2280 2530 0 0 {name=l238 lab=vss}
C {nfet.sym} 100 2750 0 0 {name=M59 l=21n nfin=1 why="steers the leg into xn"}
C {lab_pin.sym} 120 2720 0 0 {name=l239 lab=xn}
C {lab_pin.sym} 80 2750 0 0 {name=l240 lab=ton2}
C {lab_pin.sym} 120 2780 0 0 {name=l241 lab=xt2}
C {lab_pin.sym} 120 2750 0 0 {name=l242 lab=vss}
C {nfet.sym} 340 2750 0 0 {name=M60 l=21n nfin=1 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 360 2720 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 320 2750 0 0 {name=l244 lab=tb2}
C {lab_pin.sym} 360 2780 0 0 {name=l245 lab=xt2}
C {lab_pin.sym} 360 2750 0 0 {name=l246 lab=vss}
C {pfet.sym} 580 2750 0 0 {name=M61 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 600 2780 0 0 {name=l247 lab=tb3}
C {lab_pin.sym} 560 2750 0 0 {name=l248 lab=t3}
C {lab_pin.sym} 600 2720 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 600 2750 0 0 {name=l250 lab=vdd}
C {nfet.sym} 820 2750 0 0 {name=M62 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 840 2720 0 0 {name=l251 lab=tb3}
C {lab_pin.sym} 800 2750 0 0 {name=l252 lab=t3}
C {lab_pin.sym} 840 2780 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 840 2750 0 0 {name=l254 lab=vss}
C {pfet.sym} 1060 2750 0 0 {name=M63 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 1080 2780 0 0 {name=l255 lab=ton3}
C {lab_pin.sym} 1040 2750 0 0 {name=l256 lab=tb3}
C {lab_pin.sym} 1080 2720 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1080 2750 0 0 {name=l258 lab=vdd}
C {nfet.sym} 1300 2750 0 0 {name=M64 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 1320 2720 0 0 {name=l259 lab=ton3}
C {lab_pin.sym} 1280 2750 0 0 {name=l260 lab=tb3}
C {lab_pin.sym} 1320 2780 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1320 2750 0 0 {name=l262 lab=vss}
C {nfet.sym} 1540 2750 0 0 {name=M65 l=84n nfin=32 why="trim leg: 32 fins = 32/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 1560 2720 0 0 {name=l263 lab=xt3}
C {lab_pin.sym} 1520 2750 0 0 {name=l264 lab=vgn}
C {lab_pin.sym} 1560 2780 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1560 2750 0 0 {name=l266 lab=vss}
C {nfet.sym} 1780 2750 0 0 {name=M66 l=21n nfin=2 why="steers the leg into xn; 2 fins: 1/16 of the leg"}
C {lab_pin.sym} 1800 2720 0 0 {name=l267 lab=xn}
C {lab_pin.sym} 1760 2750 0 0 {name=l268 lab=ton3}
C {lab_pin.sym} 1800 2780 0 0 {name=l269 lab=xt3}
C {lab_pin.sym} 1800 2750 0 0 {name=l270 lab=vss}
C {nfet.sym} 2020 2750 0 0 {name=M67 l=21n nfin=2 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 2040 2720 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2000 2750 0 0 {name=l272 lab=tb3}
C {lab_pin.sym} 2040 2780 0 0 {name=l273 lab=xt3}
C {lab_pin.sym} 2040 2750 0 0 {name=l274 lab=vss}
C {pfet.sym} 2260 2750 0 0 {name=M68 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 2280 2780 0 0 {name=l275 lab=tb4}
C {lab_pin.sym} 2240 2750 0 0 {name=l276 lab=t4}
C {lab_pin.sym} 2280 2720 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2280 2750 0 0 {name=l278 lab=vdd}
C {nfet.sym} 100 2970 0 0 {name=M69 l=21n nfin=1 why="trim bit inverted: gate of the off switch"}
C {lab_pin.sym} 120 2940 0 0 {name=l279 lab=tb4}
C {lab_pin.sym} 80 2970 0 0 {name=l280 lab=t4}
C {lab_pin.sym} 120 3000 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 120 2970 0 0 {name=l282 lab=vss}
C {pfet.sym} 340 2970 0 0 {name=M70 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 360 3000 0 0 {name=l283 lab=ton4}
C {lab_pin.sym} 320 2970 0 0 {name=l284 lab=tb4}
C {lab_pin.sym} 360 2940 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 360 2970 0 0 {name=l286 lab=vdd}
C {nfet.sym} 580 2970 0 0 {name=M71 l=21n nfin=1 why="trim bit buffered: gate of the on switch"}
C {lab_pin.sym} 600 2940 0 0 {name=l287 lab=ton4}
C {lab_pin.sym} 560 2970 0 0 {name=l288 lab=tb4}
C {lab_pin.sym} 600 3000 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 600 2970 0 0 {name=l290 lab=vss}
C {nfet.sym} 820 2970 0 0 {name=M72 l=84n nfin=64 why="trim leg: 64 fins = 64/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 840 2940 0 0 {name=l291 lab=xt4}
C {lab_pin.sym} 800 2970 0 0 {name=l292 lab=vgn}
C {lab_pin.sym} 840 3000 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 840 2970 0 0 {name=l294 lab=vss}
C {nfet.sym} 1060 2970 0 0 {name=M73 l=21n nfin=4 why="steers the leg into xn; 4 fins: 1/16 of the leg"}
C {lab_pin.sym} 1080 2940 0 0 {name=l295 lab=xn}
C {lab_pin.sym} 1040 2970 0 0 {name=l296 lab=ton4}
C {lab_pin.sym} 1080 3000 0 0 {name=l297 lab=xt4}
C {lab_pin.sym} 1080 2970 0 0 {name=l298 lab=vss}
C {nfet.sym} 1300 2970 0 0 {name=M74 l=21n nfin=4 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 1320 2940 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1280 2970 0 0 {name=l300 lab=tb4}
C {lab_pin.sym} 1320 3000 0 0 {name=l301 lab=xt4}
C {lab_pin.sym} 1320 2970 0 0 {name=l302 lab=vss}
C {pfet.sym} 1540 2970 0 0 {name=M75 l=21n nfin=1 why="t5 inverted: offset binary"}
C {lab_pin.sym} 1560 3000 0 0 {name=l303 lab=t5b}
C {lab_pin.sym} 1520 2970 0 0 {name=l304 lab=t5}
C {lab_pin.sym} 1560 2940 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1560 2970 0 0 {name=l306 lab=vdd}
C {nfet.sym} 1780 2970 0 0 {name=M76 l=21n nfin=1 why="t5 inverted: offset binary"}
C {lab_pin.sym} 1800 2940 0 0 {name=l307 lab=t5b}
C {lab_pin.sym} 1760 2970 0 0 {name=l308 lab=t5}
C {lab_pin.sym} 1800 3000 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1800 2970 0 0 {name=l310 lab=vss}
C {pfet.sym} 2020 2970 0 0 {name=M77 l=21n nfin=1 why="t5 buffered: gate of the off switch"}
C {lab_pin.sym} 2040 3000 0 0 {name=l311 lab=tof5}
C {lab_pin.sym} 2000 2970 0 0 {name=l312 lab=t5b}
C {lab_pin.sym} 2040 2940 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2040 2970 0 0 {name=l314 lab=vdd}
C {nfet.sym} 2260 2970 0 0 {name=M78 l=21n nfin=1 why="t5 buffered: gate of the off switch"}
C {lab_pin.sym} 2280 2940 0 0 {name=l315 lab=tof5}
C {lab_pin.sym} 2240 2970 0 0 {name=l316 lab=t5b}
C {lab_pin.sym} 2280 3000 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2280 2970 0 0 {name=l318 lab=vss}
C {nfet.sym} 100 3190 0 0 {name=M79 l=84n nfin=128 why="trim leg: 128 fins = 128/512 of Icp; gate always on vgn"}
C {lab_pin.sym} 120 3160 0 0 {name=l319 lab=xt5}
C {lab_pin.sym} 80 3190 0 0 {name=l320 lab=vgn}
C {lab_pin.sym} 120 3220 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 120 3190 0 0 {name=l322 lab=vss}
C {nfet.sym} 340 3190 0 0 {name=M80 l=21n nfin=8 why="steers the leg into xn; 8 fins: 1/16 of the leg"}
C {lab_pin.sym} 360 3160 0 0 {name=l323 lab=xn}
C {lab_pin.sym} 320 3190 0 0 {name=l324 lab=t5b}
C {lab_pin.sym} 360 3220 0 0 {name=l325 lab=xt5}
C {lab_pin.sym} 360 3190 0 0 {name=l326 lab=vss}
C {nfet.sym} 580 3190 0 0 {name=M81 l=21n nfin=8 why="steers the leg to vdd when off: the leg stays saturated"}
C {lab_pin.sym} 600 3160 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 560 3190 0 0 {name=l328 lab=tof5}
C {lab_pin.sym} 600 3220 0 0 {name=l329 lab=xt5}
C {lab_pin.sym} 600 3190 0 0 {name=l330 lab=vss}
T {Replica OTA: PMOS pair (q, vc; common mode 0.10..0.35 V), NMOS mirror of many fins (low Vgs: headroom at vc = 0.10 V); Miller Cc from vgn to q} 0 3510 0 0 0.4 0.4 {}
C {nfet.sym} 100 3630 0 0 {name=M82 l=42n nfin=5 why="bias branch: I_ref*5/116"}
C {lab_pin.sym} 120 3600 0 0 {name=l331 lab=vbpb}
C {lab_pin.sym} 80 3630 0 0 {name=l332 lab=icp_ref}
C {lab_pin.sym} 120 3660 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 120 3630 0 0 {name=l334 lab=vss}
C {pfet.sym} 340 3630 0 0 {name=M83 l=42n nfin=2 why="bias PMOS diode"}
C {lab_pin.sym} 360 3660 0 0 {name=l335 lab=vbpb}
C {lab_pin.sym} 320 3630 0 0 {name=l336 lab=vbpb}
C {lab_pin.sym} 360 3600 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 360 3630 0 0 {name=l338 lab=vdd}
C {pfet.sym} 580 3630 0 0 {name=M84 l=42n nfin=4 why="OTA tail: 2x bias"}
C {lab_pin.sym} 600 3660 0 0 {name=l339 lab=tail}
C {lab_pin.sym} 560 3630 0 0 {name=l340 lab=vbpb}
C {lab_pin.sym} 600 3600 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 600 3630 0 0 {name=l342 lab=vdd}
C {pfet.sym} 820 3630 0 0 {name=M85 l=42n nfin=2 why="OTA input: replica node q"}
C {lab_pin.sym} 840 3660 0 0 {name=l343 lab=oa}
C {lab_pin.sym} 800 3630 0 0 {name=l344 lab=q}
C {lab_pin.sym} 840 3600 0 0 {name=l345 lab=tail}
C {lab_pin.sym} 840 3630 0 0 {name=l346 lab=vdd}
C {pfet.sym} 1060 3630 0 0 {name=M86 l=42n nfin=2 why="OTA input: vc"}
C {lab_pin.sym} 1080 3660 0 0 {name=l347 lab=vgn}
C {lab_pin.sym} 1040 3630 0 0 {name=l348 lab=vc}
C {lab_pin.sym} 1080 3600 0 0 {name=l349 lab=tail}
C {lab_pin.sym} 1080 3630 0 0 {name=l350 lab=vdd}
C {nfet.sym} 1300 3630 0 0 {name=M87 l=42n nfin=8 why="OTA load diode; many fins: low Vgs"}
C {lab_pin.sym} 1320 3600 0 0 {name=l351 lab=oa}
C {lab_pin.sym} 1280 3630 0 0 {name=l352 lab=oa}
C {lab_pin.sym} 1320 3660 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1320 3630 0 0 {name=l354 lab=vss}
C {nfet.sym} 1540 3630 0 0 {name=M88 l=42n nfin=8 why="OTA load mirror; many fins: low Vgs"}
C {lab_pin.sym} 1560 3600 0 0 {name=l355 lab=vgn}
C {lab_pin.sym} 1520 3630 0 0 {name=l356 lab=oa}
C {lab_pin.sym} 1560 3660 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1560 3630 0 0 {name=l358 lab=vss}
C {capa.sym} 1780 3630 0 0 {name=C1 value="\{50f*cscale\}" m=1}
T {Miller compensation of the replica loop} 1800 3640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 3600 0 0 {name=l359 lab=vgn}
C {lab_pin.sym} 1780 3660 0 0 {name=l360 lab=q}
T {Dump follower: a 5T OTA in unity gain (PMOS pair, inputs vc and dump), its output is dump; C_dump is its dominant pole} 0 3950 0 0 0.4 0.4 {}
C {pfet.sym} 100 4070 0 0 {name=M89 l=42n nfin=16 why="follower tail: 8x bias"}
C {lab_pin.sym} 120 4100 0 0 {name=l361 lab=ftail}
C {lab_pin.sym} 80 4070 0 0 {name=l362 lab=vbpb}
C {lab_pin.sym} 120 4040 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 120 4070 0 0 {name=l364 lab=vdd}
C {pfet.sym} 340 4070 0 0 {name=M90 l=42n nfin=8 why="follower input: vc"}
C {lab_pin.sym} 360 4100 0 0 {name=l365 lab=fo}
C {lab_pin.sym} 320 4070 0 0 {name=l366 lab=vc}
C {lab_pin.sym} 360 4040 0 0 {name=l367 lab=ftail}
C {lab_pin.sym} 360 4070 0 0 {name=l368 lab=vdd}
C {pfet.sym} 580 4070 0 0 {name=M91 l=42n nfin=8 why="follower input: dump (unity gain)"}
C {lab_pin.sym} 600 4100 0 0 {name=l369 lab=dump}
C {lab_pin.sym} 560 4070 0 0 {name=l370 lab=dump}
C {lab_pin.sym} 600 4040 0 0 {name=l371 lab=ftail}
C {lab_pin.sym} 600 4070 0 0 {name=l372 lab=vdd}
C {nfet.sym} 820 4070 0 0 {name=M92 l=42n nfin=16 why="follower load diode; many fins: low Vgs"}
C {lab_pin.sym} 840 4040 0 0 {name=l373 lab=fo}
C {lab_pin.sym} 800 4070 0 0 {name=l374 lab=fo}
C {lab_pin.sym} 840 4100 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 840 4070 0 0 {name=l376 lab=vss}
C {nfet.sym} 1060 4070 0 0 {name=M93 l=42n nfin=16 why="follower load mirror = output"}
C {lab_pin.sym} 1080 4040 0 0 {name=l377 lab=dump}
C {lab_pin.sym} 1040 4070 0 0 {name=l378 lab=fo}
C {lab_pin.sym} 1080 4100 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 1080 4070 0 0 {name=l380 lab=vss}
C {capa.sym} 1300 4070 0 0 {name=C2 value="\{200f*cscale\}" m=1}
T {dump reservoir: carries pulses and kicks} 1320 4080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 4040 0 0 {name=l381 lab=dump}
C {lab_pin.sym} 1300 4100 0 0 {name=l382 lab=vss}
T {Steering: UP to vc when upswb low, else to dump; DN to vc when dnsw high, else to dump; hold parks both} 0 4390 0 0 0.4 0.4 {}
C {pfet.sym} 100 4510 0 0 {name=M94 l=21n nfin=1 why="hold inverted"}
C {lab_pin.sym} 120 4540 0 0 {name=l383 lab=holdb}
C {lab_pin.sym} 80 4510 0 0 {name=l384 lab=hold}
C {lab_pin.sym} 120 4480 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 120 4510 0 0 {name=l386 lab=vdd}
C {nfet.sym} 340 4510 0 0 {name=M95 l=21n nfin=1 why="hold inverted"}
C {lab_pin.sym} 360 4480 0 0 {name=l387 lab=holdb}
C {lab_pin.sym} 320 4510 0 0 {name=l388 lab=hold}
C {lab_pin.sym} 360 4540 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 360 4510 0 0 {name=l390 lab=vss}
C {pfet.sym} 580 4510 0 0 {name=M96 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 600 4540 0 0 {name=l391 lab=up1}
C {lab_pin.sym} 560 4510 0 0 {name=l392 lab=up}
C {lab_pin.sym} 600 4480 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 600 4510 0 0 {name=l394 lab=vdd}
C {pfet.sym} 820 4510 0 0 {name=M97 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 840 4540 0 0 {name=l395 lab=uoai}
C {lab_pin.sym} 800 4510 0 0 {name=l396 lab=kick_up}
C {lab_pin.sym} 840 4480 0 0 {name=l397 lab=up1}
C {lab_pin.sym} 840 4510 0 0 {name=l398 lab=vdd}
C {pfet.sym} 1060 4510 0 0 {name=M98 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 1080 4540 0 0 {name=l399 lab=uoai}
C {lab_pin.sym} 1040 4510 0 0 {name=l400 lab=holdb}
C {lab_pin.sym} 1080 4480 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1080 4510 0 0 {name=l402 lab=vdd}
C {nfet.sym} 1300 4510 0 0 {name=M99 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1320 4480 0 0 {name=l403 lab=uoai}
C {lab_pin.sym} 1280 4510 0 0 {name=l404 lab=up}
C {lab_pin.sym} 1320 4540 0 0 {name=l405 lab=un1}
C {lab_pin.sym} 1320 4510 0 0 {name=l406 lab=vss}
C {nfet.sym} 1540 4510 0 0 {name=M100 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1560 4480 0 0 {name=l407 lab=uoai}
C {lab_pin.sym} 1520 4510 0 0 {name=l408 lab=kick_up}
C {lab_pin.sym} 1560 4540 0 0 {name=l409 lab=un1}
C {lab_pin.sym} 1560 4510 0 0 {name=l410 lab=vss}
C {nfet.sym} 1780 4510 0 0 {name=M101 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 1800 4480 0 0 {name=l411 lab=un1}
C {lab_pin.sym} 1760 4510 0 0 {name=l412 lab=holdb}
C {lab_pin.sym} 1800 4540 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 1800 4510 0 0 {name=l414 lab=vss}
C {pfet.sym} 2020 4510 0 0 {name=M102 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 2040 4540 0 0 {name=l415 lab=dp1}
C {lab_pin.sym} 2000 4510 0 0 {name=l416 lab=dn}
C {lab_pin.sym} 2040 4480 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 2040 4510 0 0 {name=l418 lab=vdd}
C {pfet.sym} 2260 4510 0 0 {name=M103 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 2280 4540 0 0 {name=l419 lab=doai}
C {lab_pin.sym} 2240 4510 0 0 {name=l420 lab=kick_dn}
C {lab_pin.sym} 2280 4480 0 0 {name=l421 lab=dp1}
C {lab_pin.sym} 2280 4510 0 0 {name=l422 lab=vdd}
C {pfet.sym} 100 4730 0 0 {name=M104 l=21n nfin=2 why="OAI21 pull-up"}
C {lab_pin.sym} 120 4760 0 0 {name=l423 lab=doai}
C {lab_pin.sym} 80 4730 0 0 {name=l424 lab=holdb}
C {lab_pin.sym} 120 4700 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 120 4730 0 0 {name=l426 lab=vdd}
C {nfet.sym} 340 4730 0 0 {name=M105 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 360 4700 0 0 {name=l427 lab=doai}
C {lab_pin.sym} 320 4730 0 0 {name=l428 lab=dn}
C {lab_pin.sym} 360 4760 0 0 {name=l429 lab=dn1}
C {lab_pin.sym} 360 4730 0 0 {name=l430 lab=vss}
C {nfet.sym} 580 4730 0 0 {name=M106 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 600 4700 0 0 {name=l431 lab=doai}
C {lab_pin.sym} 560 4730 0 0 {name=l432 lab=kick_dn}
C {lab_pin.sym} 600 4760 0 0 {name=l433 lab=dn1}
C {lab_pin.sym} 600 4730 0 0 {name=l434 lab=vss}
C {nfet.sym} 820 4730 0 0 {name=M107 l=21n nfin=2 why="OAI21 pull-down"}
C {lab_pin.sym} 840 4700 0 0 {name=l435 lab=dn1}
C {lab_pin.sym} 800 4730 0 0 {name=l436 lab=holdb}
C {lab_pin.sym} 840 4760 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 840 4730 0 0 {name=l438 lab=vss}
C {nfet.sym} 1060 4730 0 0 {name=M108 l=21n nfin=2 why="delay match to the DN inverter"}
C {lab_pin.sym} 1080 4700 0 0 {name=l439 lab=upswb}
C {lab_pin.sym} 1040 4730 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 1080 4760 0 0 {name=l441 lab=uoai}
C {lab_pin.sym} 1080 4730 0 0 {name=l442 lab=vss}
C {pfet.sym} 1300 4730 0 0 {name=M109 l=21n nfin=2 why="delay match to the DN inverter"}
C {lab_pin.sym} 1320 4760 0 0 {name=l443 lab=upswb}
C {lab_pin.sym} 1280 4730 0 0 {name=l444 lab=vss}
C {lab_pin.sym} 1320 4700 0 0 {name=l445 lab=uoai}
C {lab_pin.sym} 1320 4730 0 0 {name=l446 lab=vdd}
C {pfet.sym} 1540 4730 0 0 {name=M110 l=21n nfin=2 why="UP dump switch drive"}
C {lab_pin.sym} 1560 4760 0 0 {name=l447 lab=upsw}
C {lab_pin.sym} 1520 4730 0 0 {name=l448 lab=upswb}
C {lab_pin.sym} 1560 4700 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 1560 4730 0 0 {name=l450 lab=vdd}
C {nfet.sym} 1780 4730 0 0 {name=M111 l=21n nfin=2 why="UP dump switch drive"}
C {lab_pin.sym} 1800 4700 0 0 {name=l451 lab=upsw}
C {lab_pin.sym} 1760 4730 0 0 {name=l452 lab=upswb}
C {lab_pin.sym} 1800 4760 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 1800 4730 0 0 {name=l454 lab=vss}
C {pfet.sym} 2020 4730 0 0 {name=M112 l=21n nfin=2 why="DN switch drive"}
C {lab_pin.sym} 2040 4760 0 0 {name=l455 lab=dnsw}
C {lab_pin.sym} 2000 4730 0 0 {name=l456 lab=doai}
C {lab_pin.sym} 2040 4700 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 2040 4730 0 0 {name=l458 lab=vdd}
C {nfet.sym} 2260 4730 0 0 {name=M113 l=21n nfin=2 why="DN switch drive"}
C {lab_pin.sym} 2280 4700 0 0 {name=l459 lab=dnsw}
C {lab_pin.sym} 2240 4730 0 0 {name=l460 lab=doai}
C {lab_pin.sym} 2280 4760 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 2280 4730 0 0 {name=l462 lab=vss}
C {pfet.sym} 100 4950 0 0 {name=M114 l=21n nfin=4 why="UP to vc"}
C {lab_pin.sym} 120 4980 0 0 {name=l463 lab=vc}
C {lab_pin.sym} 80 4950 0 0 {name=l464 lab=upswb}
C {lab_pin.sym} 120 4920 0 0 {name=l465 lab=xp}
C {lab_pin.sym} 120 4950 0 0 {name=l466 lab=vdd}
C {pfet.sym} 340 4950 0 0 {name=M115 l=21n nfin=4 why="UP to dump"}
C {lab_pin.sym} 360 4980 0 0 {name=l467 lab=dump}
C {lab_pin.sym} 320 4950 0 0 {name=l468 lab=upsw}
C {lab_pin.sym} 360 4920 0 0 {name=l469 lab=xp}
C {lab_pin.sym} 360 4950 0 0 {name=l470 lab=vdd}
C {nfet.sym} 580 4950 0 0 {name=M116 l=21n nfin=8 why="DN from vc: T-switch; vc side"}
C {lab_pin.sym} 600 4920 0 0 {name=l471 lab=vc}
C {lab_pin.sym} 560 4950 0 0 {name=l472 lab=dnsw}
C {lab_pin.sym} 600 4980 0 0 {name=l473 lab=tm}
C {lab_pin.sym} 600 4950 0 0 {name=l474 lab=vss}
C {nfet.sym} 820 4950 0 0 {name=M117 l=21n nfin=8 why="DN from vc: T-switch; leg side"}
C {lab_pin.sym} 840 4920 0 0 {name=l475 lab=tm}
C {lab_pin.sym} 800 4950 0 0 {name=l476 lab=dnsw}
C {lab_pin.sym} 840 4980 0 0 {name=l477 lab=xn}
C {lab_pin.sym} 840 4950 0 0 {name=l478 lab=vss}
C {nfet.sym} 1060 4950 0 0 {name=M118 l=21n nfin=1 why="T-switch: ties tm to dump when off (no leak)"}
C {lab_pin.sym} 1080 4920 0 0 {name=l479 lab=tm}
C {lab_pin.sym} 1040 4950 0 0 {name=l480 lab=doai}
C {lab_pin.sym} 1080 4980 0 0 {name=l481 lab=dump}
C {lab_pin.sym} 1080 4950 0 0 {name=l482 lab=vss}
C {nfet.sym} 1300 4950 0 0 {name=M119 l=21n nfin=4 why="DN from dump"}
C {lab_pin.sym} 1320 4920 0 0 {name=l483 lab=dump}
C {lab_pin.sym} 1280 4950 0 0 {name=l484 lab=doai}
C {lab_pin.sym} 1320 4980 0 0 {name=l485 lab=xn}
C {lab_pin.sym} 1320 4950 0 0 {name=l486 lab=vss}
