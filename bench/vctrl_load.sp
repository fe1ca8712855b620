Slitx regulator input load on vctrl

vdd vdd 0 {vdd}

* Ring regulator, with a kit resistor drawing about the ring's 0.5 mA
xbias_r vdd 0 vdd ibcp_r ibldo_r ibbuf_r vmid_r slitx_bias
xdcp_r ibcp_r ibcp_r 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdbuf_r ibbuf_r ibbuf_r 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
vin_r vc_r 0 dc 0.95 ac 1
xldo_r vdd 0 vdd ibldo_r vc_r vring_r slitx_ldo
xload_r vring_r 0 0 sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1

* Replica regulator on ibbuf behind the core's input RC, with a kit resistor drawing about the copy's
* 35 uA and the core's diode load
xbias_c vdd 0 vdd ibcp_c ibldo_c ibbuf_c vmid_c slitx_bias
xdcp_c ibcp_c ibcp_c 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdldo_c ibldo_c ibldo_c 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
vin_c vc_c 0 dc 0.95 ac 1
xrepin_c vc_c vrepin_c 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepinc_c vrepin_c 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xldo_c vdd 0 vdd ibbuf_c vrepin_c vrep_c slitx_ldo
xload_c vrep_c 0 0 sky130_fd_pr__res_high_po W=1 L=70 mult=1 m=1
xrepload_c vrep_c vrep_c 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1

* A copy of the filter's C2 and its wire, whose value the block measurements also read
vin_k vc_k 0 dc 0.95 ac 1
xc2_k vc_k 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
cw_k vc_k 0 15f

.control
set num_threads=1

* Capacitance that each regulator's input puts on vctrl, around the lock points
foreach tag 900 950 1020
  let vdc = $tag / 1000
  alter vin_r dc = $&vdc
  alter vin_c dc = $&vdc
  op
  let out_r = v(vring_r)
  let out_c = v(vrep_c)
  echo "vring_mv$tag = $&out_r"
  echo "vrep_mv$tag = $&out_c"

  * Read C from the quadrature current at 1 and 10 MHz, across the loop's bandwidth
  ac lin 4 1e6 10e6
  let cr = imag(-i(vin_r)) / (2 * pi * frequency) * 1e15
  let cc = imag(-i(vin_c)) / (2 * pi * frequency) * 1e15
  let ck = imag(-i(vin_k)) / (2 * pi * frequency) * 1e15
  let cr1 = cr[0]
  let cr10 = cr[3]
  let cc1 = cc[0]
  let cc10 = cc[3]
  echo "cin_ring_1mhz_ff_mv$tag = $&cr1"
  echo "cin_ring_10mhz_ff_mv$tag = $&cr10"
  echo "cin_copy_1mhz_ff_mv$tag = $&cc1"
  echo "cin_copy_10mhz_ff_mv$tag = $&cc10"
end
let ck1 = ck[0]
echo "c2_copy_ff = $&ck1"
.endc
.end
