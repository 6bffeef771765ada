v {xschem version=3.4.7 file_version=1.2
* varclk: ASAP7 nmos_lvt FinFET, sized by l and nfin (the kit's BSIM-CMG through OSDI).
* ngspice needs OSDI device names to start with N; the reason for the size rides on the
* netlist line after ';' (an ngspice end-of-line comment).
}
G {}
K {type=nmos
format="N@name @pinlist nmos_lvt l=@l nfin=@nfin ; @why"
template="name=M1 l=21n nfin=2 why=\"reason for this size\""}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 5 5 10 -0 {}
L 4 5 -5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name nfet l=@l nfin=@nfin} 25 -15 0 0 0.15 0.15 {}
T {@why} 25 -5 0 0 0.12 0.12 {layer=8}
