v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slitx_ldo ring supply regulator} 0 -900 0 0 0.5 0.5 {}
T {The output pole is dominant. R1 and C1 keep the DC gain of stage 1 and set its gain near crossover.} 0 -850 0 0 0.25 0.25 {}

C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -560 0 0 {name=p4 lab=ibldo}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=vctrl}
C {devices/opin.sym} -300 -480 0 0 {name=p6 lab=vring}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibldo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibldo}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ibldo diode, 10 uA unit of the tail and bleeder} -60 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=5 L=0.5 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ibldo}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=tail_off}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {x60 of M1, about 0.5 mA tail so R1 can be low} 160 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 W=5 L=0.15 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=tail_off}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {enable switch, wide so tail keeps headroom at 0.6 V in} 160 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M4 W=20 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lvt and wide for 0.6 V in at ss, shared drains keep pgate light} 340 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M5 W=20 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches M4, feedback input} 560 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M6 W=10 L=0.5 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {lvt load, low Vsg keeps the pair saturated at 1.3 V in} 340 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M7 W=10 L=0.5 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {mirror diode, matches M6} 560 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {disable pull-up, small to keep pgate light} 760 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=M9 W=10 L=0.35 nf=1 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l35 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {pass, gm/gds holds 30 dB rejection at 1.3 V out at ss} 960 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10 W=5 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l37 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=ibldo}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {400 uA bleeder, lifts pass gm at light load} 960 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -600 0 0 {name=R1 W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l41 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l42 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {500 Ohm, stage 1 gain near crossover and pgate pole} 1220 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C1 W=30 L=30 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l44 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {11 pF to vdd, lag zero near 30 MHz} 1220 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C2 W=30 L=30 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l46 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l47 sig_type=std_logic lab=vss}
T {25 pF dominant pole, 13 mV dip per 0.33 pC ring edge} 1520 -320 0 0 0.2 0.2 {}

C {devices/capa.sym} 1500 0 0 0 {name=cw_vring m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l48 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l49 sig_type=std_logic lab=vss}
T {200 um to the ring} 1520 -20 0 0 0.2 0.2 {}

C {devices/capa.sym} 1700 0 0 0 {name=cw_vctrl m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l50 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l51 sig_type=std_logic lab=vss}
T {200 um from the filter} 1720 -20 0 0 0.2 0.2 {}
