v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 4 -120 -60 -100 -60 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
L 4 -120 -20 -100 -20 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
L 4 120 -60 100 -60 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
L 4 120 -20 100 -20 {}
T {outn} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
L 4 -120 20 -100 20 {}
T {vbp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
L 4 -120 60 -100 60 {}
T {vbn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcc dir=inout}
L 4 120 20 100 20 {}
T {vcc} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=gnd dir=inout}
L 4 120 60 100 60 {}
T {gnd} 95 54 0 1 0.2 0.2 {}
