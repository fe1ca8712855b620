v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Slitx bias} 40 -1300 0 0 0.6 0.6 {}
C {devices/iopin.sym} 40 -1160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1080 0 0 {name=p3 lab=en}
C {devices/opin.sym} 40 -1040 0 0 {name=p4 lab=ibcp}
C {devices/opin.sym} 40 -1000 0 0 {name=p5 lab=ibldo}
C {devices/opin.sym} 40 -960 0 0 {name=p6 lab=ibbuf}
C {devices/opin.sym} 40 -920 0 0 {name=p7 lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Minvp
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
C {devices/lab_pin.sym} 220 230 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 220 170 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {enable inverter} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Minvn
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
C {devices/lab_pin.sym} 480 170 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 480 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 440 200 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8 lab=vss}
T {enable inverter} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=Mdivsw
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
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 lab=dtop}
C {devices/lab_pin.sym} 740 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l12 lab=vdd}
T {drop under 5 mV at 10 uA} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=Rtop
W=0.69
L=176.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l13 lab=dtop}
C {devices/lab_pin.sym} 980 230 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 960 200 0 0 {name=l15 lab=vss}
T {17 of 36 parts} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=Rbot
W=0.69
L=202
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l16 lab=vref}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=vss}
T {19 of 36 parts: 0.95 V} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M1a
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l19 lab=pa}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l20 lab=tail1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l22 lab=vss}
T {OTA pair, weak inversion} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M1b
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l24 lab=tail1}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l25 lab=vref}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l26 lab=vss}
T {OTA pair} 1800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=M1la
L=4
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
C {devices/lab_pin.sym} 2040 230 0 0 {name=l27 lab=pa}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l29 lab=pa}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l30 lab=vdd}
T {same density as mirror unit} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M1lb
L=4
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
C {devices/lab_pin.sym} 220 430 0 0 {name=l31 lab=pg}
C {devices/lab_pin.sym} 220 370 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l33 lab=pa}
C {devices/lab_pin.sym} 220 400 0 0 {name=l34 lab=vdd}
T {same density as mirror unit} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M1t
L=2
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
C {devices/lab_pin.sym} 480 370 0 0 {name=l35 lab=tail1}
C {devices/lab_pin.sym} 480 430 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 440 400 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=vss}
T {2 uA tail} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=Mref
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 430 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 740 370 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l41 lab=pg}
C {devices/lab_pin.sym} 740 400 0 0 {name=l42 lab=vdd}
T {5 units: 10 uA into Rset} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=Rset
W=0.69
L=202
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l43 lab=x}
C {devices/lab_pin.sym} 980 430 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 960 400 0 0 {name=l45 lab=vss}
T {same as Rbot: I = vdd/36R} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l47 lab=x}
T {Miller, splits pg and x poles} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mnb
L=4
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
C {devices/lab_pin.sym} 1520 430 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l51 lab=vdd}
T {1 unit feeds NMOS diode} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=Mnbd
L=2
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
C {devices/lab_pin.sym} 1780 370 0 0 {name=l52 lab=nb}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l55 lab=vss}
T {NMOS unit, 2 uA} 1800 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=Mcp
L=4
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l56 lab=ibcp}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l59 lab=vdd}
T {3 units: 6 uA} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=Mldo
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 0 {name=l60 lab=ibldo}
C {devices/lab_pin.sym} 220 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 220 600 0 0 {name=l63 lab=vdd}
T {5 units: 10 uA} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=Mbuf
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 630 0 0 {name=l64 lab=ibbuf}
C {devices/lab_pin.sym} 480 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 440 600 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 480 600 0 0 {name=l67 lab=vdd}
T {5 units: 10 uA} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=Mpgoff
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
C {devices/lab_pin.sym} 740 630 0 0 {name=l68 lab=pg}
C {devices/lab_pin.sym} 740 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 740 600 0 0 {name=l71 lab=vdd}
T {off: mirrors shut} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=Mnboff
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
C {devices/lab_pin.sym} 1000 570 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 960 600 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l75 lab=vss}
T {off: tails shut} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=Msup
L=20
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
C {devices/lab_pin.sym} 1260 630 0 0 {name=l76 lab=su}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l79 lab=vdd}
T {weak pull-up, under 1 uA} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Msus
L=2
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
C {devices/lab_pin.sym} 1520 570 0 0 {name=l80 lab=su}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l83 lab=vss}
T {4 uA, beats pull-up once biased} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=Msuoff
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
C {devices/lab_pin.sym} 1780 570 0 0 {name=l84 lab=su}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l87 lab=vss}
T {off: start-up held} 1800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=Mstart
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
C {devices/lab_pin.sym} 2040 570 0 0 {name=l88 lab=pg}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l90 lab=su}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l91 lab=vss}
T {kicks pg low at zero current} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M2a
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=l92 lab=pm2}
C {devices/lab_pin.sym} 220 830 0 0 {name=l93 lab=tail2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l94 lab=vref}
C {devices/lab_pin.sym} 220 800 0 0 {name=l95 lab=vss}
T {vmid follower pair} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M2b
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 770 0 0 {name=l96 lab=vmid}
C {devices/lab_pin.sym} 480 830 0 0 {name=l97 lab=tail2}
C {devices/lab_pin.sym} 440 800 0 0 {name=l98 lab=vmid}
C {devices/lab_pin.sym} 480 800 0 0 {name=l99 lab=vss}
T {vmid follower pair} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M2la
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 830 0 0 {name=l100 lab=pm2}
C {devices/lab_pin.sym} 740 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l102 lab=pm2}
C {devices/lab_pin.sym} 740 800 0 0 {name=l103 lab=vdd}
T {50 uA load} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M2lb
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l104 lab=vmid}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 960 800 0 0 {name=l106 lab=pm2}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l107 lab=vdd}
T {sources up to tail} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M2t
L=2
W=2
nf=1
mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l108 lab=tail2}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l110 lab=nb}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l111 lab=vss}
T {120 uA, so 75 uA holds at slow} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=Cmid model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l112 lab=vmid}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l113 lab=vss}
T {keeps output pole dominant unloaded} 1520 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 800 0 0 {name=cw_ibcp
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 770 0 0 {name=l114 lab=ibcp}
C {devices/lab_pin.sym} 1760 830 0 0 {name=l115 lab=vss}
T {200 um to pump} 1780 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 800 0 0 {name=cw_ibldo
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l116 lab=ibldo}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l117 lab=vss}
T {200 um to LDO} 2040 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1000 0 0 {name=cw_ibbuf
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 970 0 0 {name=l118 lab=ibbuf}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l119 lab=vss}
T {200 um to buffer} 220 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1000 0 0 {name=cw_vmid
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 970 0 0 {name=l120 lab=vmid}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l121 lab=vss}
T {200 um to pump} 480 1040 0 0 0.2 0.2 {}
