v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
L 4 -120 -80 -100 -80 {}
T {inp} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
L 4 -120 -40 -100 -40 {}
T {inn} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outp dir=out}
L 4 120 -80 100 -80 {}
T {outp} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
L 4 120 -40 100 -40 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbp dir=in}
L 4 -120 0 -100 0 {}
T {vbp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120 40 -100 40 {}
T {vbn} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcasc dir=out}
L 4 120 0 100 0 {}
T {vcasc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vcc dir=inout}
L 4 120 40 100 40 {}
T {vcc} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=gnd dir=inout}
L 4 120 80 100 80 {}
T {gnd} 95 74 0 1 0.2 0.2 {}
