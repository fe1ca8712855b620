Slitx bias bench

* Bias at a steady supply
vdd vdd 0 {vdd}
xdut vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
vmcp ibcp dcp 0
vmldo ibldo dldo 0
vmbuf ibbuf dbuf 0
iload vmid 0 0

* Load ibcp with the pump, parked, and ibldo with a copy of the LDO's input diode
vddp vddp 0 {vdd}
xcp vddp 0 0 vddp 0 vddp 0 0 0 vddp 0 vddp 0 dcp vcp vcp 0 slitx_cp
vcp vcp 0 0.95
xdldo dldo dldo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1

* Stand-in for the buffer's diode, which slitx_buf does not have yet
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1

* Supply ramped over 10 us, with stand-in diodes on every output
vramp1 vr1 0 pwl(0 0 10u {vdd})
xrise1 vr1 0 vr1 ib1 il1 ibb1 vmid1 slitx_bias
xd1a ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xd1b il1 il1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xd1c ibb1 ibb1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1

* Supply ramped over 10 ms
vramp2 vr2 0 pwl(0 0 10m {vdd})
xrise2 vr2 0 vr2 ib2 il2 ibb2 vmid2 slitx_bias
xd2a ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xd2b il2 il2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xd2c ibb2 ibb2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1

* vmid charging the filter through the pump's preset switch, N = 10
vddc vddc 0 {vdd}
xbc vddc 0 vddc ibc ilc ibbc midc slitx_bias
xdlc ilc ilc 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbc ibbc ibbc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xcpc vddc 0 0 vddc 0 vddc 0 0 vddc vddc 0 vddc 0 ibc midc vc c1bc slitx_cp
xlpc vc c1bc 0 vddc 0 vddc 0 slitx_lpf
.ic v(vc)=0.25

.control
set num_threads=1

* Read currents and vmid
op
let cp = i(vmcp) * 1e6
let ldo = i(vmldo) * 1e6
let buf = i(vmbuf) * 1e6
let mid = v(vmid)
let supply = -i(vdd) * 1e6
echo "ibcp_ua = $&cp"
echo "ibldo_ua = $&ldo"
echo "ibbuf_ua = $&buf"
echo "vmid_v = $&mid"
echo "bias_supply_ua = $&supply"
set vmid0 = "$&mid"
let diode = v(dldo)
set diode0 = "$&diode"

* Source and sink with vmid 0.2 V off its set point
dc iload -200u 200u 5u
let low = $vmid0 - 0.2
let high = $vmid0 + 0.2
meas dc isrc when v(vmid)=$&low cross=1 > /dev/null
meas dc isnk when v(vmid)=$&high cross=1 > /dev/null
meas dc vsrc75 find v(vmid) at=75u > /dev/null
meas dc vsnk75 find v(vmid) at=-75u > /dev/null
let src = isrc * 1e6
let snk = -isnk * 1e6
let droop = ($vmid0 - vsrc75) * 1000
let lift = (vsnk75 - $vmid0) * 1000
echo "vmid_source_ua = $&src"
echo "vmid_sink_ua = $&snk"
echo "vmid_droop_75ua_mv = $&droop"
echo "vmid_lift_75ua_mv = $&lift"

* Start with a 10 us supply ramp
tran 20n 40u
let final1 = v(il1)[length(v(il1)) - 1]
let mid1 = v(vmid1)[length(v(vmid1)) - 1]
let ok1 = (abs(mid1 - $vmid0) lt 0.02) * (abs(final1 - $diode0) lt 0.02)
echo "start_10us_ok = $&ok1"

* Time the preset charge of the filter from 0.25 V
let target = $vmid0 - 0.02
meas tran tcharge when v(vc)=$&target cross=1 > /dev/null
let charge = tcharge * 1e6
echo "vmid_charge_us = $&charge"

* Start with a 10 ms supply ramp
tran 2u 10.05m
let final2 = v(il2)[length(v(il2)) - 1]
let mid2 = v(vmid2)[length(v(vmid2)) - 1]
let ok2 = (abs(mid2 - $vmid0) lt 0.02) * (abs(final2 - $diode0) lt 0.02)
echo "start_10ms_ok = $&ok2"
.endc
.end
