v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
T {vdd} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -75 -80 -75 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=vss dir=inout}
T {vss} -75 -81 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=divclk dir=in}
T {divclk} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -25 -80 -25 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=n3 dir=in}
T {n3} -75 -31 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=n2 dir=in}
T {n2} -75 -6 0 0 0.15 0.15 {}
L 4 -100 25 -80 25 {}
B 5 -102.5 22.5 -97.5 27.5 {name=n1 dir=in}
T {n1} -75 19 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=n0 dir=in}
T {n0} -75 44 0 0 0.15 0.15 {}
L 4 -100 75 -80 75 {}
B 5 -102.5 72.5 -97.5 77.5 {name=rstb dir=in}
T {rstb} -75 69 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=div dir=out}
T {div} 75 -6 0 1 0.15 0.15 {}
