v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=port1 lab=vring}
C {devices/iopin.sym} -400 -340 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} -400 -310 0 0 {name=port3 lab=inj}
C {devices/ipin.sym} -400 -280 0 0 {name=port4 lab=band2}
C {devices/ipin.sym} -400 -250 0 0 {name=port5 lab=band1}
C {devices/ipin.sym} -400 -220 0 0 {name=port6 lab=band0}
C {devices/opin.sym} -400 -190 0 0 {name=port7 lab=p1}
C {devices/opin.sym} -400 -160 0 0 {name=port8 lab=p2}
C {devices/opin.sym} -400 -130 0 0 {name=port9 lab=p3}
T {STAGE 1} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=28 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vring}
T {lvt min L, plain pfet near off at 0.95 V; W evens rise and fall} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {min L, 2x L held band 0 under 1.2 GHz} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINJ W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sets k near 0.29 at 1 GHz} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CB1_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 sig_type=std_logic lab=plate1_0}
T {x1 unit, one band steps period 0.3 ns} 520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MS1_0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l15 sig_type=std_logic lab=plate1_0}
C {devices/lab_pin.sym} 460 200 0 0 {name=l16 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 500 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CB1_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=plate1_1}
T {x2 unit, one band steps period 0.3 ns} 920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MS1_1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l21 sig_type=std_logic lab=plate1_1}
C {devices/lab_pin.sym} 860 200 0 0 {name=l22 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CB1_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l25 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l26 sig_type=std_logic lab=plate1_2}
T {x4 unit, one band steps period 0.3 ns} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MS1_2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l27 sig_type=std_logic lab=plate1_2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l28 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 1320 180 0 0 0.2 0.2 {}
T {STAGE 2} 1960 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP2 W=28 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l33 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l35 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=vring}
T {lvt min L, plain pfet near off at 0.95 V; W evens rise and fall} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MN2 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l37 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l38 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {min L, 2x L held band 0 under 1.2 GHz} 2040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MDUM2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l41 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dummy of MINJ, equal node load} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CB2_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l45 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l46 sig_type=std_logic lab=plate2_0}
T {x1 unit, one band steps period 0.3 ns} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 200 0 0 {name=MS2_0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l47 sig_type=std_logic lab=plate2_0}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l48 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l50 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 2520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=CB2_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l51 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l52 sig_type=std_logic lab=plate2_1}
T {x2 unit, one band steps period 0.3 ns} 2920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 200 0 0 {name=MS2_1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 0 {name=l53 sig_type=std_logic lab=plate2_1}
C {devices/lab_pin.sym} 2860 200 0 0 {name=l54 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2900 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 2920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=CB2_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l57 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l58 sig_type=std_logic lab=plate2_2}
T {x4 unit, one band steps period 0.3 ns} 3320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 200 0 0 {name=MS2_2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l59 sig_type=std_logic lab=plate2_2}
C {devices/lab_pin.sym} 3260 200 0 0 {name=l60 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 3320 180 0 0 0.2 0.2 {}
T {STAGE 3} 3960 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MP3 W=28 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l65 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l67 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l68 sig_type=std_logic lab=vring}
T {lvt min L, plain pfet near off at 0.95 V; W evens rise and fall} 4040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 200 0 0 {name=MN3 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l69 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l70 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {min L, 2x L held band 0 under 1.2 GHz} 4040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MDUM3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l73 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {dummy of MINJ, equal node load} 4040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=CB3_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l77 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l78 sig_type=std_logic lab=plate3_0}
T {x1 unit, one band steps period 0.3 ns} 4520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 200 0 0 {name=MS3_0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l79 sig_type=std_logic lab=plate3_0}
C {devices/lab_pin.sym} 4460 200 0 0 {name=l80 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 4500 230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4500 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 4520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 0 0 0 {name=CB3_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -30 0 0 {name=l83 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4900 30 0 0 {name=l84 sig_type=std_logic lab=plate3_1}
T {x2 unit, one band steps period 0.3 ns} 4920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 200 0 0 {name=MS3_1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 170 0 0 {name=l85 sig_type=std_logic lab=plate3_1}
C {devices/lab_pin.sym} 4860 200 0 0 {name=l86 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 4900 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4900 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 4920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 0 0 0 {name=CB3_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l89 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 5300 30 0 0 {name=l90 sig_type=std_logic lab=plate3_2}
T {x4 unit, one band steps period 0.3 ns} 5320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 200 0 0 {name=MS3_2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5300 170 0 0 {name=l91 sig_type=std_logic lab=plate3_2}
C {devices/lab_pin.sym} 5260 200 0 0 {name=l92 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 5300 230 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5300 200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {4 um a unit, RC near 15 ps} 5320 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MT1_0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l201 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l202 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 500 430 0 0 {name=l203 sig_type=std_logic lab=plate1_0}
C {devices/lab_pin.sym} 500 400 0 0 {name=l204 sig_type=std_logic lab=vring}
T {lvt min L and W, gate C loads node while on} 520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 400 0 0 {name=MT1_1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l205 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 860 400 0 0 {name=l206 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 900 430 0 0 {name=l207 sig_type=std_logic lab=plate1_1}
C {devices/lab_pin.sym} 900 400 0 0 {name=l208 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 920 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 400 0 0 {name=MT1_2 W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l209 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l210 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l211 sig_type=std_logic lab=plate1_2}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l212 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 1320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 400 0 0 {name=MT2_0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l213 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l214 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l215 sig_type=std_logic lab=plate2_0}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l216 sig_type=std_logic lab=vring}
T {lvt min L and W, gate C loads node while on} 2520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 400 0 0 {name=MT2_1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l217 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2860 400 0 0 {name=l218 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l219 sig_type=std_logic lab=plate2_1}
C {devices/lab_pin.sym} 2900 400 0 0 {name=l220 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 2920 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 400 0 0 {name=MT2_2 W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3300 370 0 0 {name=l221 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3260 400 0 0 {name=l222 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3300 430 0 0 {name=l223 sig_type=std_logic lab=plate2_2}
C {devices/lab_pin.sym} 3300 400 0 0 {name=l224 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 3320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 400 0 0 {name=MT3_0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4500 370 0 0 {name=l225 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4460 400 0 0 {name=l226 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 4500 430 0 0 {name=l227 sig_type=std_logic lab=plate3_0}
C {devices/lab_pin.sym} 4500 400 0 0 {name=l228 sig_type=std_logic lab=vring}
T {lvt min L and W, gate C loads node while on} 4520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 400 0 0 {name=MT3_1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4900 370 0 0 {name=l229 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4860 400 0 0 {name=l230 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 4900 430 0 0 {name=l231 sig_type=std_logic lab=plate3_1}
C {devices/lab_pin.sym} 4900 400 0 0 {name=l232 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 4920 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 400 0 0 {name=MT3_2 W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5300 370 0 0 {name=l233 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 5260 400 0 0 {name=l234 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 5300 430 0 0 {name=l235 sig_type=std_logic lab=plate3_2}
C {devices/lab_pin.sym} 5300 400 0 0 {name=l236 sig_type=std_logic lab=vring}
T {W follows plate C, tau near 6 ns} 5320 380 0 0 0.2 0.2 {}
