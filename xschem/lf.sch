v {xschem version=3.4.7 file_version=1.2
* lf: loop capacitor; presets vlo/vmid/vhi from a resistor ladder through NMOS switches
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vc}
C {ipin.sym} -400 40 0 0 {name=p2 lab=preset1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=preset0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {C_loop 0.125 pF from vc to vss} 0 -10 0 0 0.4 0.4 {}
C {capa.sym} 100 100 0 0 {name=C1 value="\{0.125p*cscale\}" m=1}
T {C_loop} 120 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=vc}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=vss}
T {Ladder below a PMOS diode: vtop = vdd - Vsg; Vsg is larger when cold and fast (ff; vdd high) and smaller when hot and slow (ss; vdd low), so vtop moves far less than vdd} 0 210 0 0 0.4 0.4 {}
C {pfet.sym} 100 320 0 0 {name=M1 l=84n nfin=16 why="absorbs the supply: 16 fins 84n (Vsg mismatch sigma 3 mV)"}
C {lab_pin.sym} 120 350 0 0 {name=l3 lab=vtop}
C {lab_pin.sym} 80 320 0 0 {name=l4 lab=vtop}
C {lab_pin.sym} 120 290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 320 0 0 {name=l6 lab=vdd}
C {res.sym} 340 320 0 0 {name=R1 value="\{26.20k*rscale\}" m=1}
C {lab_pin.sym} 340 290 0 0 {name=l7 lab=vtop}
C {lab_pin.sym} 340 350 0 0 {name=l8 lab=vhi}
C {res.sym} 580 320 0 0 {name=R2 value="\{22.71k*rscale\}" m=1}
C {lab_pin.sym} 580 290 0 0 {name=l9 lab=vhi}
C {lab_pin.sym} 580 350 0 0 {name=l10 lab=vmid}
C {res.sym} 820 320 0 0 {name=R3 value="\{22.71k*rscale\}" m=1}
C {lab_pin.sym} 820 290 0 0 {name=l11 lab=vmid}
C {lab_pin.sym} 820 350 0 0 {name=l12 lab=vlo}
C {res.sym} 1060 320 0 0 {name=R4 value="\{28.38k*rscale\}" m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l13 lab=vlo}
C {lab_pin.sym} 1060 350 0 0 {name=l14 lab=vss}
T {Decoder and switches: 1 -> vlo, 2 -> vmid, 3 -> vhi; 0 releases (switches off, 42n for low leakage)} 0 430 0 0 0.4 0.4 {}
C {pfet.sym} 100 540 0 0 {name=M2 l=21n nfin=1 why="decoder"}
C {lab_pin.sym} 120 570 0 0 {name=l15 lab=p1b}
C {lab_pin.sym} 80 540 0 0 {name=l16 lab=preset1}
C {lab_pin.sym} 120 510 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 540 0 0 {name=l18 lab=vdd}
C {nfet.sym} 340 540 0 0 {name=M3 l=21n nfin=1 why="decoder"}
C {lab_pin.sym} 360 510 0 0 {name=l19 lab=p1b}
C {lab_pin.sym} 320 540 0 0 {name=l20 lab=preset1}
C {lab_pin.sym} 360 570 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 360 540 0 0 {name=l22 lab=vss}
C {pfet.sym} 580 540 0 0 {name=M4 l=21n nfin=1 why="decoder"}
C {lab_pin.sym} 600 570 0 0 {name=l23 lab=p0b}
C {lab_pin.sym} 560 540 0 0 {name=l24 lab=preset0}
C {lab_pin.sym} 600 510 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 540 0 0 {name=l26 lab=vdd}
C {nfet.sym} 820 540 0 0 {name=M5 l=21n nfin=1 why="decoder"}
C {lab_pin.sym} 840 510 0 0 {name=l27 lab=p0b}
C {lab_pin.sym} 800 540 0 0 {name=l28 lab=preset0}
C {lab_pin.sym} 840 570 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 840 540 0 0 {name=l30 lab=vss}
C {pfet.sym} 1060 540 0 0 {name=M6 l=21n nfin=2 why="select vlo: code 1"}
C {lab_pin.sym} 1080 570 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 1040 540 0 0 {name=l32 lab=preset1}
C {lab_pin.sym} 1080 510 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 540 0 0 {name=l34 lab=vdd}
C {pfet.sym} 1300 540 0 0 {name=M7 l=21n nfin=2 why="select vlo: code 1"}
C {lab_pin.sym} 1320 570 0 0 {name=l35 lab=slo}
C {lab_pin.sym} 1280 540 0 0 {name=l36 lab=p0b}
C {lab_pin.sym} 1320 510 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 1320 540 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1540 540 0 0 {name=M8 l=21n nfin=1 why="select vlo: code 1"}
C {lab_pin.sym} 1560 510 0 0 {name=l39 lab=slo}
C {lab_pin.sym} 1520 540 0 0 {name=l40 lab=preset1}
C {lab_pin.sym} 1560 570 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1560 540 0 0 {name=l42 lab=vss}
C {nfet.sym} 1780 540 0 0 {name=M9 l=21n nfin=1 why="select vlo: code 1"}
C {lab_pin.sym} 1800 510 0 0 {name=l43 lab=slo}
C {lab_pin.sym} 1760 540 0 0 {name=l44 lab=p0b}
C {lab_pin.sym} 1800 570 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1800 540 0 0 {name=l46 lab=vss}
C {pfet.sym} 2020 540 0 0 {name=M10 l=21n nfin=2 why="select vmid: code 2"}
C {lab_pin.sym} 2040 570 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 2000 540 0 0 {name=l48 lab=p1b}
C {lab_pin.sym} 2040 510 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2040 540 0 0 {name=l50 lab=vdd}
C {pfet.sym} 2260 540 0 0 {name=M11 l=21n nfin=2 why="select vmid: code 2"}
C {lab_pin.sym} 2280 570 0 0 {name=l51 lab=smid}
C {lab_pin.sym} 2240 540 0 0 {name=l52 lab=preset0}
C {lab_pin.sym} 2280 510 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 2280 540 0 0 {name=l54 lab=vdd}
C {nfet.sym} 100 760 0 0 {name=M12 l=21n nfin=1 why="select vmid: code 2"}
C {lab_pin.sym} 120 730 0 0 {name=l55 lab=smid}
C {lab_pin.sym} 80 760 0 0 {name=l56 lab=p1b}
C {lab_pin.sym} 120 790 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 120 760 0 0 {name=l58 lab=vss}
C {nfet.sym} 340 760 0 0 {name=M13 l=21n nfin=1 why="select vmid: code 2"}
C {lab_pin.sym} 360 730 0 0 {name=l59 lab=smid}
C {lab_pin.sym} 320 760 0 0 {name=l60 lab=preset0}
C {lab_pin.sym} 360 790 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 360 760 0 0 {name=l62 lab=vss}
C {pfet.sym} 580 760 0 0 {name=M14 l=21n nfin=2 why="select vhi: code 3"}
C {lab_pin.sym} 600 790 0 0 {name=l63 lab=m3}
C {lab_pin.sym} 560 760 0 0 {name=l64 lab=p1b}
C {lab_pin.sym} 600 730 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 600 760 0 0 {name=l66 lab=vdd}
C {pfet.sym} 820 760 0 0 {name=M15 l=21n nfin=2 why="select vhi: code 3"}
C {lab_pin.sym} 840 790 0 0 {name=l67 lab=shi}
C {lab_pin.sym} 800 760 0 0 {name=l68 lab=p0b}
C {lab_pin.sym} 840 730 0 0 {name=l69 lab=m3}
C {lab_pin.sym} 840 760 0 0 {name=l70 lab=vdd}
C {nfet.sym} 1060 760 0 0 {name=M16 l=21n nfin=1 why="select vhi: code 3"}
C {lab_pin.sym} 1080 730 0 0 {name=l71 lab=shi}
C {lab_pin.sym} 1040 760 0 0 {name=l72 lab=p1b}
C {lab_pin.sym} 1080 790 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1080 760 0 0 {name=l74 lab=vss}
C {nfet.sym} 1300 760 0 0 {name=M17 l=21n nfin=1 why="select vhi: code 3"}
C {lab_pin.sym} 1320 730 0 0 {name=l75 lab=shi}
C {lab_pin.sym} 1280 760 0 0 {name=l76 lab=p0b}
C {lab_pin.sym} 1320 790 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1320 760 0 0 {name=l78 lab=vss}
C {nfet.sym} 1540 760 0 0 {name=M18 l=42n nfin=1 why="preset switch; 42n 1 fin: little leakage"}
C {lab_pin.sym} 1560 730 0 0 {name=l79 lab=vc}
C {lab_pin.sym} 1520 760 0 0 {name=l80 lab=slo}
C {lab_pin.sym} 1560 790 0 0 {name=l81 lab=vlo}
C {lab_pin.sym} 1560 760 0 0 {name=l82 lab=vss}
C {nfet.sym} 1780 760 0 0 {name=M19 l=42n nfin=1 why="preset switch; 42n 1 fin: little leakage"}
C {lab_pin.sym} 1800 730 0 0 {name=l83 lab=vc}
C {lab_pin.sym} 1760 760 0 0 {name=l84 lab=smid}
C {lab_pin.sym} 1800 790 0 0 {name=l85 lab=vmid}
C {lab_pin.sym} 1800 760 0 0 {name=l86 lab=vss}
C {nfet.sym} 2020 760 0 0 {name=M20 l=42n nfin=1 why="preset switch; 42n 1 fin: little leakage"}
C {lab_pin.sym} 2040 730 0 0 {name=l87 lab=vc}
C {lab_pin.sym} 2000 760 0 0 {name=l88 lab=shi}
C {lab_pin.sym} 2040 790 0 0 {name=l89 lab=vhi}
C {lab_pin.sym} 2040 760 0 0 {name=l90 lab=vss}
