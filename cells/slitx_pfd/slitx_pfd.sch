v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -420 -240 0 0 0.5 0.5 {}
T {State flops} -160 -110 0 0 0.3 0.3 {}
T {Output drivers} 240 -190 0 0 0.3 0.3 {}
T {Reset delay} -160 330 0 0 0.3 0.3 {}
T {Lead arbiter} -160 620 0 0 0.3 0.3 {}
T {Wire loads} 760 -190 0 0 0.3 0.3 {}
T {The latch takes refd and div, so the flops' clock paths and their mismatch stay out of the lead threshold.
The reset NAND takes upq and dnq ahead of the drivers, so the unequal pump switch loads on up and dn do not move the reset.} -160 900 0 0 0.2 0.2 {}

C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -90 0 0 {name=p3 lab=refd}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=div}
C {devices/opin.sym} -300 -160 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 -130 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -300 -100 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -300 -70 0 0 {name=p8 lab=dnb}
C {devices/opin.sym} -300 -40 0 0 {name=p9 lab=lead}

C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xfu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=upq}
T {dfrtp_1, same as xfd so clock-to-Q cancels} -60 40 0 0 0.2 0.2 {}

C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xfd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 180 0 0 {name=l5 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -90 200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 220 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 90 180 0 1 {name=l8 sig_type=std_logic lab=dnq}
T {dfrtp_1, same as xfu} -60 240 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 300 -140 0 0 {name=xiu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -140 0 0 {name=l9 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 340 -140 0 1 {name=l10 sig_type=std_logic lab=upn}
T {light load on upq} 270 -175 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 480 -140 0 0 {name=xou VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -140 0 0 {name=l11 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l12 sig_type=std_logic lab=up}
T {drives 15 fF route and switch} 450 -175 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=Mtun
W=0.8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l13 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l15 sig_type=std_logic lab=upt}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pass gate, W set so upb crosses up within 2 ps} 160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=Mtup
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l17 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l19 sig_type=std_logic lab=upt}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W set with Mtun} 380 0 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 560 -40 0 0 {name=xoub VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 520 -40 0 0 {name=l21 sig_type=std_logic lab=upt}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l22 sig_type=std_logic lab=upb}
T {same as xou} 530 -75 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 300 100 0 0 {name=xid VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 100 0 0 {name=l23 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 340 100 0 1 {name=l24 sig_type=std_logic lab=dnn}
T {copy of xiu} 270 65 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 480 100 0 0 {name=xod VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 100 0 0 {name=l25 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 520 100 0 1 {name=l26 sig_type=std_logic lab=dn}
T {copy of xou} 450 65 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mtdn
W=0.8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l27 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=dnt}
C {devices/lab_pin.sym} 320 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {copy of Mtun} 200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mtdp
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l31 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 1 {name=l33 sig_type=std_logic lab=dnt}
C {devices/lab_pin.sym} 420 200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {copy of Mtup} 380 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 560 200 0 0 {name=xodb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 520 200 0 0 {name=l35 sig_type=std_logic lab=dnt}
C {devices/lab_pin.sym} 600 200 0 1 {name=l36 sig_type=std_logic lab=dnb}
T {copy of xoub} 530 165 0 0 0.2 0.2 {}

C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=xnr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 380 0 0 {name=l37 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} -60 420 0 0 {name=l38 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 60 400 0 1 {name=l39 sig_type=std_logic lab=both_n}
T {low when both flops are set} -40 435 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 500 0 0 {name=xnx VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 480 0 0 {name=l40 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} -60 520 0 0 {name=l41 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 60 500 0 1 {name=l42 sig_type=std_logic lab=spare_n}
T {dummy, pins swapped so upq and dnq load alike} -40 535 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 200 400 0 0 {name=xdl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 400 0 0 {name=l43 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 240 400 0 1 {name=l44 sig_type=std_logic lab=both_d}
T {sets reset delay, 150 ps at fast} 150 365 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 350 400 0 0 {name=xit VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 400 0 0 {name=l45 sig_type=std_logic lab=both_d}
C {devices/lab_pin.sym} 390 400 0 1 {name=l46 sig_type=std_logic lab=tap}
T {tap, drives xir and xsb} 320 345 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 400 0 0 {name=xir VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 400 0 0 {name=l47 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 540 400 0 1 {name=l48 sig_type=std_logic lab=rstb}
T {sharp RESET_B edge shortens ton} 470 365 0 0 0.2 0.2 {}

C {sky130_stdcells/nand2_4.sym} 0 700 0 0 {name=xla VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 680 0 0 {name=l49 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} -60 720 0 0 {name=l50 sig_type=std_logic lab=arb_dn}
C {devices/lab_pin.sym} 60 700 0 1 {name=l51 sig_type=std_logic lab=arb_up}
T {latch half, nand2_4 against mismatch} -40 735 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 800 0 0 {name=xlb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 780 0 0 {name=l52 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -60 820 0 0 {name=l53 sig_type=std_logic lab=arb_up}
C {devices/lab_pin.sym} 60 800 0 1 {name=l54 sig_type=std_logic lab=arb_dn}
T {mirror of xla} -40 835 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 200 600 0 0 {name=xsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 600 0 0 {name=l55 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 240 600 0 1 {name=l56 sig_type=std_logic lab=sample}
T {gives the latch time to settle} 170 565 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 700 0 0 {name=xcl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 680 0 0 {name=l57 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 310 700 0 0 {name=l58 sig_type=std_logic lab=arb_dn}
C {devices/lab_pin.sym} 310 720 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 490 680 0 1 {name=l60 sig_type=std_logic lab=lead}
T {dfrtp_1, captures the latch} 340 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 850 0 0 {name=xcx VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 830 0 0 {name=l61 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 310 850 0 0 {name=l62 sig_type=std_logic lab=arb_up}
C {devices/lab_pin.sym} 310 870 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 490 830 0 1 {name=l64 sig_type=std_logic lab=lag}
T {dummy, loads arb_up like arb_dn} 340 890 0 0 0.2 0.2 {}

C {devices/capa.sym} 800 -100 0 0 {name=cw_up m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l65 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l66 sig_type=std_logic lab=vss}
T {100 um to the pump} 815 -105 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=cw_upb m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l67 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 800 30 0 1 {name=l68 sig_type=std_logic lab=vss}
T {100 um to the pump} 815 -5 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 100 0 0 {name=cw_dn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 70 0 1 {name=l69 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 800 130 0 1 {name=l70 sig_type=std_logic lab=vss}
T {100 um to the pump} 815 95 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 200 0 0 {name=cw_dnb m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 1 {name=l71 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 800 230 0 1 {name=l72 sig_type=std_logic lab=vss}
T {100 um to the pump} 815 195 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=cw_lead m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 270 0 1 {name=l73 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 800 330 0 1 {name=l74 sig_type=std_logic lab=vss}
T {200 um to the logic} 815 295 0 0 0.2 0.2 {}
