v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {stage 1: inverter, 2 fins N and P (P and N equally strong on ASAP7, so edges match)} 0 -90 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=n1 l=21n nfin=2 why="light on the tap (0.24 fF); fins keep mismatch small"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 260 0 0 0 {name=p1 l=21n nfin=2 why="light on the tap (0.24 fF); fins keep mismatch small"}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {stage 2: inverter, 8 fins N and P (P and N equally strong on ASAP7, so edges match)} 0 310 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=n2 l=21n nfin=8 why="x4.0 the stage before"}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=o2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {pfet.sym} 260 400 0 0 {name=p2 l=21n nfin=8 why="x4.0 the stage before"}
C {lab_pin.sym} 280 430 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 240 400 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 280 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l16 lab=vdd}
T {stage 3: inverter, 24 fins N and P (P and N equally strong on ASAP7, so edges match)} 0 710 0 0 0.3 0.3 {}
C {nfet.sym} 0 800 0 0 {name=n3 l=21n nfin=24 why="x3.0 the stage before"}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=o3}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
C {pfet.sym} 260 800 0 0 {name=p3 l=21n nfin=24 why="x3.0 the stage before"}
C {lab_pin.sym} 280 830 0 0 {name=l21 lab=o3}
C {lab_pin.sym} 240 800 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 280 770 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l24 lab=vdd}
T {stage 4: inverter, 72 fins N and P (P and N equally strong on ASAP7, so edges match)} 0 1110 0 0 0.3 0.3 {}
C {nfet.sym} 0 1200 0 0 {name=n4 l=21n nfin=72 why="x3.0 the stage before"}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=o4}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=o3}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vss}
C {pfet.sym} 260 1200 0 0 {name=p4 l=21n nfin=72 why="x3.0 the stage before"}
C {lab_pin.sym} 280 1230 0 0 {name=l29 lab=o4}
C {lab_pin.sym} 240 1200 0 0 {name=l30 lab=o3}
C {lab_pin.sym} 280 1170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l32 lab=vdd}
T {stage 5: inverter, 216 fins N and P (P and N equally strong on ASAP7, so edges match)} 0 1510 0 0 0.3 0.3 {}
C {nfet.sym} 0 1600 0 0 {name=n5 l=21n nfin=216 why="x3.0; 150 fF pad is a fan-out of 5.8"}
C {lab_pin.sym} 20 1570 0 0 {name=l33 lab=out}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=o4}
C {lab_pin.sym} 20 1630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l36 lab=vss}
C {pfet.sym} 260 1600 0 0 {name=p5 l=21n nfin=216 why="x3.0; 150 fF pad is a fan-out of 5.8"}
C {lab_pin.sym} 280 1630 0 0 {name=l37 lab=out}
C {lab_pin.sym} 240 1600 0 0 {name=l38 lab=o4}
C {lab_pin.sym} 280 1570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l40 lab=vdd}
