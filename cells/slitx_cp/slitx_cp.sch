v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Slitx charge pump} 40 -1300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1080 0 0 {name=p3 lab=up}
C {devices/ipin.sym} 40 -1040 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} 40 -1000 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 40 -960 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 40 -920 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 40 -880 0 0 {name=p8 lab=preset}
C {devices/ipin.sym} 40 -840 0 0 {name=p9 lab=icp3}
C {devices/ipin.sym} 40 -800 0 0 {name=p10 lab=icp2}
C {devices/ipin.sym} 40 -760 0 0 {name=p11 lab=icp1}
C {devices/ipin.sym} 40 -720 0 0 {name=p12 lab=icp0}
C {devices/ipin.sym} 40 -680 0 0 {name=p13 lab=ibcp}
C {devices/ipin.sym} 40 -640 0 0 {name=p14 lab=vmid}
C {devices/iopin.sym} 40 -600 0 0 {name=p15 lab=vctrl}
C {devices/ipin.sym} 40 -560 0 0 {name=p16 lab=dnx}
C {devices/iopin.sym} 40 -520 0 0 {name=p17 lab=c1b}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=Rn
W=0.69
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=ibcp}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=vss}
T {6 uA x 30k lifts ncas} 220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Mindc
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 170 0 0 {name=l4 lab=nb}
C {devices/lab_pin.sym} 480 230 0 0 {name=l5 lab=nrs}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=ibcp}
C {devices/lab_pin.sym} 480 200 0 0 {name=l7 lab=vss}
T {cascode, W/L 4 for low Vov} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Minds
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 0 0 {name=l8 lab=nrs}
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l11 lab=vss}
T {4 units take the 6 uA} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mrns
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l12 lab=nps}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l15 lab=vss}
T {6 uA into PMOS reference} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mrnc
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l16 lab=pcas}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l17 lab=nps}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=ibcp}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l19 lab=vss}
T {cascode} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=Rp
W=0.69
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l20 lab=pb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=vss}
T {lowers pcas by 0.18 V} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=Mrpc
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l24 lab=prs}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l25 lab=pcas}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l26 lab=vdd}
T {cascode} 1800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=Mrps
L=2
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l27 lab=prs}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l30 lab=vdd}
T {4 units, 1.5 uA each} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mds0
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 0 {name=l31 lab=nd0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 220 400 0 0 {name=l34 lab=vss}
T {1 x 1.5 uA sink} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=Mdc0
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 370 0 0 {name=l35 lab=nc0}
C {devices/lab_pin.sym} 480 430 0 0 {name=l36 lab=nd0}
C {devices/lab_pin.sym} 440 400 0 0 {name=l37 lab=ibcp}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=vss}
T {cascode} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Mdw0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 370 0 0 {name=l39 lab=nsum}
C {devices/lab_pin.sym} 740 430 0 0 {name=l40 lab=nc0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l41 lab=icp0}
C {devices/lab_pin.sym} 740 400 0 0 {name=l42 lab=vss}
T {code switch, ron scales} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=Mus0
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l43 lab=pu0}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 960 400 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l46 lab=vdd}
T {1 x 1.5 uA source} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=Muc0
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l47 lab=pc0}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l48 lab=pu0}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l49 lab=pcas}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l50 lab=vdd}
T {cascode} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Muw0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l51 lab=psum}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l52 lab=pc0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l53 lab=icp0b}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l54 lab=vdd}
T {code switch} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=Mib0p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l55 lab=icp0b}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l57 lab=icp0}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l58 lab=vdd}
T {code inverter} 1800 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=Mib0n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l59 lab=icp0b}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l61 lab=icp0}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l62 lab=vss}
T {code inverter} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mds1
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 0 {name=l63 lab=nd1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l66 lab=vss}
T {2 x 1.5 uA sink} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=Mdc1
L=0.5
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 570 0 0 {name=l67 lab=nc1}
C {devices/lab_pin.sym} 480 630 0 0 {name=l68 lab=nd1}
C {devices/lab_pin.sym} 440 600 0 0 {name=l69 lab=ibcp}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 lab=vss}
T {cascode} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=Mdw1
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 570 0 0 {name=l71 lab=nsum}
C {devices/lab_pin.sym} 740 630 0 0 {name=l72 lab=nc1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l73 lab=icp1}
C {devices/lab_pin.sym} 740 600 0 0 {name=l74 lab=vss}
T {code switch, ron scales} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=Mus1
L=2
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l75 lab=pu1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 960 600 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l78 lab=vdd}
T {2 x 1.5 uA source} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=Muc1
L=0.5
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l79 lab=pc1}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l80 lab=pu1}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l81 lab=pcas}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l82 lab=vdd}
T {cascode} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=Muw1
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l83 lab=psum}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l84 lab=pc1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l85 lab=icp1b}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l86 lab=vdd}
T {code switch} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=Mib1p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l87 lab=icp1b}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l89 lab=icp1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 lab=vdd}
T {code inverter} 1800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=Mib1n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l91 lab=icp1b}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l93 lab=icp1}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l94 lab=vss}
T {code inverter} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mds2
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=l95 lab=nd2}
C {devices/lab_pin.sym} 220 830 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 220 800 0 0 {name=l98 lab=vss}
T {4 x 1.5 uA sink} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=Mdc2
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 770 0 0 {name=l99 lab=nc2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l100 lab=nd2}
C {devices/lab_pin.sym} 440 800 0 0 {name=l101 lab=ibcp}
C {devices/lab_pin.sym} 480 800 0 0 {name=l102 lab=vss}
T {cascode} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=Mdw2
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 770 0 0 {name=l103 lab=nsum}
C {devices/lab_pin.sym} 740 830 0 0 {name=l104 lab=nc2}
C {devices/lab_pin.sym} 700 800 0 0 {name=l105 lab=icp2}
C {devices/lab_pin.sym} 740 800 0 0 {name=l106 lab=vss}
T {code switch, ron scales} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=Mus2
L=2
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l107 lab=pu2}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 960 800 0 0 {name=l109 lab=pb}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l110 lab=vdd}
T {4 x 1.5 uA source} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=Muc2
L=0.5
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l111 lab=pc2}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l112 lab=pu2}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l113 lab=pcas}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l114 lab=vdd}
T {cascode} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Muw2
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l115 lab=psum}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l116 lab=pc2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l117 lab=icp2b}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l118 lab=vdd}
T {code switch} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=Mib2p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l119 lab=icp2b}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l121 lab=icp2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l122 lab=vdd}
T {code inverter} 1800 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=Mib2n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 770 0 0 {name=l123 lab=icp2b}
C {devices/lab_pin.sym} 2040 830 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l125 lab=icp2}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l126 lab=vss}
T {code inverter} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mds3
L=2
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l127 lab=nd3}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l129 lab=nb}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l130 lab=vss}
T {8 x 1.5 uA sink} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=Mdc3
L=0.5
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 970 0 0 {name=l131 lab=nc3}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l132 lab=nd3}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l133 lab=ibcp}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l134 lab=vss}
T {cascode} 500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=Mdw3
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 970 0 0 {name=l135 lab=nsum}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l136 lab=nc3}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l137 lab=icp3}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l138 lab=vss}
T {code switch, ron scales} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=Mus3
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l139 lab=pu3}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l141 lab=pb}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l142 lab=vdd}
T {8 x 1.5 uA source} 1020 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=Muc3
L=0.5
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l143 lab=pc3}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l144 lab=pu3}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l145 lab=pcas}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l146 lab=vdd}
T {cascode} 1280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=Muw3
L=0.15
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l147 lab=psum}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l148 lab=pc3}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l149 lab=icp3b}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l150 lab=vdd}
T {code switch} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1000 0 0 {name=Mib3p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l151 lab=icp3b}
C {devices/lab_pin.sym} 1780 970 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l153 lab=icp3}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l154 lab=vdd}
T {code inverter} 1800 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=Mib3n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 970 0 0 {name=l155 lab=icp3b}
C {devices/lab_pin.sym} 2040 1030 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l157 lab=icp3}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l158 lab=vss}
T {code inverter} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Menp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l159 lab=enb}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l161 lab=en}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l162 lab=vdd}
T {enable inverter} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=Menn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l163 lab=enb}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l165 lab=en}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l166 lab=vss}
T {enable inverter} 500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=Mprp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l167 lab=presetb}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l169 lab=preset}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l170 lab=vdd}
T {preset inverter} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=Mprn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l171 lab=presetb}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l173 lab=preset}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l174 lab=vss}
T {preset inverter} 1020 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=Mdgp
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l175 lab=dng}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l177 lab=dnb}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l178 lab=vdd}
T {strong P: fast turn-on} 1280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Mdgn
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l179 lab=dng}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l181 lab=dnb}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l182 lab=vss}
T {weak N: slow turn-off, overlap} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=Mdbp
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l183 lab=dnbg}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l185 lab=dn}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l186 lab=vdd}
T {matches Mdgp} 1800 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1200 0 0 {name=Mdbn
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l187 lab=dnbg}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l189 lab=dn}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l190 lab=vss}
T {matches Mdgn} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mdnen
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l191 lab=nx}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l192 lab=nsum}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l193 lab=en}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l194 lab=vss}
T {static, in series with dn} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=Mdn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l196 lab=nx}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l197 lab=dng}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l198 lab=vss}
T {small for low charge} 500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=Mdnbe
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l199 lab=ny}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l200 lab=nsum}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l201 lab=en}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l202 lab=vss}
T {same stack as the vctrl side} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=Mdnb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l203 lab=vdum}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l204 lab=ny}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l205 lab=dnbg}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l206 lab=vss}
T {matches Mdn} 1020 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=Mdnoff
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l207 lab=vdum}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l208 lab=nsum}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l209 lab=enb}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l210 lab=vss}
T {off: to dummy} 1280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=Mupen
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l211 lab=px}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l212 lab=psum}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l213 lab=enb}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l214 lab=vdd}
T {static, in series with up} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1400 0 0 {name=Mup
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l215 lab=vctrl}
C {devices/lab_pin.sym} 1780 1370 0 0 {name=l216 lab=px}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l217 lab=upg}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l218 lab=vdd}
T {small for low charge} 1800 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1400 0 0 {name=Mupbe
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 1430 0 0 {name=l219 lab=py}
C {devices/lab_pin.sym} 2040 1370 0 0 {name=l220 lab=psum}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l221 lab=enb}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l222 lab=vdd}
T {same stack as the vctrl side} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=Mupb
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l223 lab=vdum}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l224 lab=py}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l225 lab=upbg}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l226 lab=vdd}
T {matches Mup} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1600 0 0 {name=Mupoff
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l227 lab=vdum}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l228 lab=psum}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l229 lab=en}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l230 lab=vdd}
T {off: to dummy} 500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=Mra
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l231 lab=ra}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l232 lab=rtail}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l233 lab=vctrl}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l234 lab=vss}
T {LVT pair works down to 0.6 V} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1600 0 0 {name=Mrb
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l235 lab=vdum}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l236 lab=rtail}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l237 lab=vdum}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l238 lab=vss}
T {LVT pair} 1020 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=Mrla
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1630 0 0 {name=l239 lab=ra}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l241 lab=ra}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l242 lab=vdd}
T {mirror load} 1280 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=Mrlb
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l243 lab=vdum}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l245 lab=ra}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l246 lab=vdd}
T {mirror load} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1600 0 0 {name=Mrt
L=2
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1570 0 0 {name=l247 lab=rtail}
C {devices/lab_pin.sym} 1780 1630 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l249 lab=nb}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l250 lab=vss}
T {30 uA covers 22.5 uA full scale} 1800 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1600 0 0 {name=Cdum model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l251 lab=vdum}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l252 lab=vss}
T {1 pF holds dummy while steering} 2040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1800 0 0 {name=Mpsn
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l253 lab=vctrl}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l254 lab=vmid}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l255 lab=preset}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l256 lab=vss}
T {lvt, on at mid-rail when cold} 240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1800 0 0 {name=Mpsp
L=0.35
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l257 lab=vctrl}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l258 lab=vmid}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l259 lab=presetb}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l260 lab=vdd}
T {transmission gate} 500 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=Mpsb
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l901 lab=c1b}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l902 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l903 lab=preset}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l904 lab=vss}
T {R1 bypass while preset} 1280 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1800 0 0 {name=cw_vctrl
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l261 lab=vctrl}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l262 lab=vss}
T {100 um to filter} 740 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1800 0 0 {name=cw_vmid
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l263 lab=vmid}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l264 lab=vss}
T {200 um from bias} 1000 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=Mugn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l265 lab=upg}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l267 lab=up}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l268 lab=vss}
T {strong N: fast turn-on} 240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2000 0 0 {name=Mugp
L=0.62
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2030 0 0 {name=l269 lab=upg}
C {devices/lab_pin.sym} 480 1970 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l271 lab=up}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l272 lab=vdd}
T {weak P, L trims the balance} 500 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=Mubn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l273 lab=upbg}
C {devices/lab_pin.sym} 740 2030 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l275 lab=upb}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l276 lab=vss}
T {matches Mugn} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2000 0 0 {name=Mubp
L=0.62
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l277 lab=upbg}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 960 2000 0 0 {name=l279 lab=upb}
C {devices/lab_pin.sym} 1000 2000 0 0 {name=l280 lab=vdd}
T {matches Mugp} 1020 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2000 0 0 {name=Cps model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1970 0 0 {name=l281 lab=psum}
C {devices/lab_pin.sym} 1240 2030 0 0 {name=l282 lab=vdd}
T {1 pF pins psum through the edges} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=Cns model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l283 lab=nsum}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l284 lab=vss}
T {1 pF pins nsum through the edges} 1520 2040 0 0 0.2 0.2 {}
T {extra down charge: one unit moved from vctrl onto C1's lower plate while dnx is high} 200 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=Mxs
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l285 lab=xm}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l286 lab=xs}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l287 lab=nb}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l288 lab=vss}
T {1 x 1.5 uA, 30 fC in a 20 ns dnx} 240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2200 0 0 {name=Mxc
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2170 0 0 {name=l289 lab=xd}
C {devices/lab_pin.sym} 480 2230 0 0 {name=l290 lab=xm}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l291 lab=ibcp}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l292 lab=vss}
T {cascode, as the code legs} 500 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=Mxv
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2170 0 0 {name=l293 lab=vctrl}
C {devices/lab_pin.sym} 740 2230 0 0 {name=l294 lab=xd}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l295 lab=xon}
C {devices/lab_pin.sym} 740 2200 0 0 {name=l296 lab=vss}
T {minimum: little gate charge on vctrl} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2200 0 0 {name=Mxu
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1000 2230 0 0 {name=l298 lab=xd}
C {devices/lab_pin.sym} 960 2200 0 0 {name=l299 lab=xoff}
C {devices/lab_pin.sym} 1000 2200 0 0 {name=l300 lab=vss}
T {matches Mxv, idle current from vdd} 1020 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2200 0 0 {name=Mxt
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2170 0 0 {name=l301 lab=c1b}
C {devices/lab_pin.sym} 1260 2230 0 0 {name=l302 lab=xs}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l303 lab=xon}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l304 lab=vss}
T {returns it to C1's lower plate} 1280 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=Mxg
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l306 lab=xs}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l307 lab=xoff}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l308 lab=vss}
T {idle current to vss} 1540 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=Mxip
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l310 lab=dnxb}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l311 lab=dnx}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l312 lab=vdd}
T {dnx inverter} 240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2400 0 0 {name=Mxin
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l313 lab=dnxb}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l315 lab=dnx}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l316 lab=vss}
T {matches Menn} 500 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2400 0 0 {name=Mxop
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 740 2430 0 0 {name=l318 lab=xon}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l319 lab=dnxb}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l320 lab=vdd}
T {strong P: fast turn-on} 760 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 2400 0 0 {name=Mxon
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l321 lab=xon}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 960 2400 0 0 {name=l323 lab=dnxb}
C {devices/lab_pin.sym} 1000 2400 0 0 {name=l324 lab=vss}
T {weak N: slow turn-off, overlap} 1020 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2400 0 0 {name=Mxfp
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1260 2430 0 0 {name=l326 lab=xoff}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l327 lab=dnx}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=l328 lab=vdd}
T {matches Mxop} 1280 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=Mxfn
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l329 lab=xoff}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l331 lab=dnx}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l332 lab=vss}
T {matches Mxon} 1540 2440 0 0 0.2 0.2 {}
