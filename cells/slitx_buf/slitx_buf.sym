v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 180 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=p1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=p2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=p3 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=ref dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=bypass dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=en dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
B 5 137.5 17.5 142.5 22.5 {name=divclk dir=out}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {p1} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {p2} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {p3} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {ref} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {bypass} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {en} -115 134 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {out} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {divclk} 115 14 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 80 -40 0 0 0.2 0.2 {}
