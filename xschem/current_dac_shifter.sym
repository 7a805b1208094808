v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
B 5 17.5 -62.5 22.5 -57.5 {name=vcc dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddl dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {in} -55 -6 0 0 0.15 0.15 {}
T {out} 55 -26 0 1 0.15 0.15 {}
T {outb} 55 14 0 1 0.15 0.15 {}
T {vddl} -24 -36 0 0 0.15 0.15 {}
T {vcc} 24 -36 0 1 0.15 0.15 {}
T {gnd} 4 24 0 0 0.15 0.15 {}
T {@symname} -50 46 0 0 0.2 0.2 {}
T {@name} -50 -62 0 0 0.2 0.2 {}
