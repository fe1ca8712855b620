* slitx_core analog macro

.subckt slitx_core vdd vss ref rstb en_bias en_ldo en_cp preset en_inj en_buf bypass dnx
+ n3 n2 n1 n0 r3 r2 r1 r0 icp3 icp2 icp1 icp0 band2 band1 band0 trim2 trim1 trim0 out div lead

* bias and references
xbias vdd vss en_bias ibcp ibldo ibbuf vmid slitx_bias

* reference path and injection
* The replica's ring-stage copy runs on vrep, so its charge packet each reference cycle stays off vring
xinj vdd vss vrep ref en_inj trim2 trim1 trim0 pulse refd slitx_inj

* phase detector and pump
xpfd vdd vss refd div up upb dn dnb lead slitx_pfd
* dnx moves its charge from vctrl onto c1b, C1's lower plate, so that it bypasses R1
xcp vdd vss up upb dn dnb dnx en_cp preset icp3 icp2 icp1 icp0 ibcp vmid vctrl c1b slitx_cp
* R1 is selected apart from the divide ratio, because acquisition runs with the N = 10 values at every N
xlpf vctrl c1b vss r3 r2 r1 r0 slitx_lpf

* ring supply and oscillator
xldo vdd vss en_ldo ibldo vctrl vring slitx_ldo
* Replica supply on ibbuf, following vctrl like xldo, so the copy's delay tracks the ring's
* The RC ahead of xrepldo sends the copy's packet, which the pair couples back from vrep, to vss
* rather than onto vctrl. The diode draws the ring's current within 9 % from 0.85 to 1.3 V at every
* corner, so both regulators carry the same load and vrep sits at vring.
xrepin vctrl vrepin vss sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepinc vrepin vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xrepldo vdd vss en_ldo ibbuf vrepin vrep slitx_ldo
xrepload vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1
xring vring vss pulse band2 band1 band0 p1 p2 p3 slitx_ring

* converters, output and feedback divider
xbuf vdd vss p1 p2 p3 ref bypass en_buf out divclk slitx_buf
xdiv vdd vss divclk n3 n2 n1 n0 rstb div slitx_div

* reference route across the macro, 0.15 fF/um; the cells carry their own output routes
cw_ref ref vss 30f

.ends slitx_core
