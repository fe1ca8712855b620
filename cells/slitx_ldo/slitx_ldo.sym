v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 80 0 100 0 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibldo dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vctrl dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vring dir=out}
T {vdd} 5 -85 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {en} -75 -67.5 0 0 0.2 0.2 {}
T {ibldo} -75 -27.5 0 0 0.2 0.2 {}
T {vctrl} -75 12.5 0 0 0.2 0.2 {}
T {vring} 25 -7.5 0 0 0.2 0.2 {}
T {@symname} -45 -45 0 0 0.2 0.2 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
