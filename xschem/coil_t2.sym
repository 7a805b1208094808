v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -140 100 140 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=pp dir=inout}
L 4 120 -100 100 -100 {}
T {pp} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=pn dir=inout}
L 4 120 -60 100 -60 {}
T {pn} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ct dir=inout}
L 4 120 -20 100 -20 {}
T {ct} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sp dir=inout}
L 4 120 20 100 20 {}
T {sp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=sn dir=inout}
L 4 120 60 100 60 {}
T {sn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=gnd dir=inout}
L 4 120 100 100 100 {}
T {gnd} 95 94 0 1 0.2 0.2 {}
