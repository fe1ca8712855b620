v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Slitx loop filter} 40 -1300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1160 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 40 -920 0 0 {name=p7 lab=c1b}
C {devices/iopin.sym} 40 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1080 0 0 {name=p3 lab=n3}
C {devices/ipin.sym} 40 -1040 0 0 {name=p4 lab=n2}
C {devices/ipin.sym} 40 -1000 0 0 {name=p5 lab=n1}
C {devices/ipin.sym} 40 -960 0 0 {name=p6 lab=n0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=c1b}
T {56 x 1.8 pF for 100 pF} 220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 460 230 0 0 {name=l4 lab=vss}
T {C1/150 ripple shunt} 480 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 200 0 0 {name=cw_vctrl
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 170 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 720 230 0 0 {name=l6 lab=vss}
T {100 um to pump and LDO} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R30
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l7 lab=c1b}
C {devices/lab_pin.sym} 980 230 0 0 {name=l8 lab=leg3}
C {devices/lab_pin.sym} 960 200 0 0 {name=l9 lab=vss}
T {unit 7.17k, n3 leg = 1 unit} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M3
L=0.15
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
C {devices/lab_pin.sym} 1260 170 0 0 {name=l10 lab=leg3}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l12 lab=n3}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l13 lab=vss}
T {8 x 2u: ron scales with leg} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R20
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l14 lab=c1b}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l15 lab=leg2a}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 lab=vss}
T {n2 leg = 2 units} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=R21
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l17 lab=leg2a}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l18 lab=leg2}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l19 lab=vss}
T {unit} 1780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M2
L=0.15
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
C {devices/lab_pin.sym} 2040 170 0 0 {name=l20 lab=leg2}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l23 lab=vss}
T {4 x 2u} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R10
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l24 lab=c1b}
C {devices/lab_pin.sym} 200 430 0 0 {name=l25 lab=leg1a}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=vss}
T {n1 leg = 4 units} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=R11
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 370 0 0 {name=l27 lab=leg1a}
C {devices/lab_pin.sym} 460 430 0 0 {name=l28 lab=leg1b}
C {devices/lab_pin.sym} 440 400 0 0 {name=l29 lab=vss}
T {unit} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R12
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l30 lab=leg1b}
C {devices/lab_pin.sym} 720 430 0 0 {name=l31 lab=leg1c}
C {devices/lab_pin.sym} 700 400 0 0 {name=l32 lab=vss}
T {unit} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=R13
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l33 lab=leg1c}
C {devices/lab_pin.sym} 980 430 0 0 {name=l34 lab=leg1}
C {devices/lab_pin.sym} 960 400 0 0 {name=l35 lab=vss}
T {unit} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M1
L=0.15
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
C {devices/lab_pin.sym} 1260 370 0 0 {name=l36 lab=leg1}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l38 lab=n1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l39 lab=vss}
T {2 x 2u} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R00
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l40 lab=c1b}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l41 lab=leg0a}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l42 lab=vss}
T {n0 leg = 8 units} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=R01
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l43 lab=leg0a}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l44 lab=leg0b}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l45 lab=vss}
T {unit} 1780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 400 0 0 {name=R02
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l46 lab=leg0b}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l47 lab=leg0c}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l48 lab=vss}
T {unit} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R03
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l49 lab=leg0c}
C {devices/lab_pin.sym} 200 630 0 0 {name=l50 lab=leg0d}
C {devices/lab_pin.sym} 180 600 0 0 {name=l51 lab=vss}
T {unit} 220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=R04
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 570 0 0 {name=l52 lab=leg0d}
C {devices/lab_pin.sym} 460 630 0 0 {name=l53 lab=leg0e}
C {devices/lab_pin.sym} 440 600 0 0 {name=l54 lab=vss}
T {unit} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R05
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l55 lab=leg0e}
C {devices/lab_pin.sym} 720 630 0 0 {name=l56 lab=leg0f}
C {devices/lab_pin.sym} 700 600 0 0 {name=l57 lab=vss}
T {unit} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=R06
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 570 0 0 {name=l58 lab=leg0f}
C {devices/lab_pin.sym} 980 630 0 0 {name=l59 lab=leg0g}
C {devices/lab_pin.sym} 960 600 0 0 {name=l60 lab=vss}
T {unit} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=R07
W=1.41
L=29.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l61 lab=leg0g}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l62 lab=leg0}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l63 lab=vss}
T {unit} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M0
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
C {devices/lab_pin.sym} 1520 570 0 0 {name=l64 lab=leg0}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l66 lab=n0}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l67 lab=vss}
T {2u: 1/8 of n3 switch} 1540 640 0 0 0.2 0.2 {}
