Slitx charge pump bench

* Supply, bias and code N = 10
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
ven en 0 {vdd}
vpreset preset 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0

* Load the other bias outputs with a copy of the LDO's diode and a stand-in for the buffer's
xdldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1

* Up and down as the PFD gives them, 0.5 ns each 10 ns
vupin upin 0 dc 0 pulse(0 {vdd} 2n 100p 100p 0.4n 10n)
vupbin upbin 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 0.4n 10n)
vdnin dnin 0 dc 0 pulse(0 {vdd} 2n 100p 100p 0.4n 10n)
vdnbin dnbin 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 0.4n 10n)
xbup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xbupb upbin 0 0 vdd vdd upb sky130_fd_sc_hd__buf_4
xbdn dnin 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xbdnb dnbin 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_4

* Pump into the filter, vctrl held by the meter
xdut vdd 0 up upb dn dnb en preset icp3 icp2 icp1 icp0 ibcp vmid vctrl slitx_cp
xlpf vctrl 0 icp3 icp2 icp1 icp0 slitx_lpf
vmeter vctrl 0 0.95

* Second pump driven by the PFD, with refd and div from equal clock drivers
xbiasp vdd 0 vdd ibcpp ibldop ibbufp vmidp slitx_bias
xdldop ibldop ibldop 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbufp ibbufp ibbufp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
vrefin refin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdivin divin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xbref refin 0 0 vdd vdd refd sky130_fd_sc_hd__buf_4
xbdiv divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_4
cw_refd refd 0 30f
cw_div div 0 30f
xpfd vdd 0 refd div upp uppb dnp dnpb lead slitx_pfd
xpump vdd 0 upp uppb dnp dnpb en preset icp3 icp2 icp1 icp0 ibcpp vmidp pctrl slitx_cp
xlpfp pctrl 0 icp3 icp2 icp1 icp0 slitx_lpf
vmeterp pctrl 0 0.95
.csparam vlogic = {vdd}

.control
set num_threads=1

* Read up and down currents at 0.95 V
alter vupin dc = $&vlogic
alter vupbin dc = 0
op
let iup = i(vmeter) * 1e6
set iup0 = "$&iup"
dc vmeter 0.775 1.125 5m
let upsweep = i(vmeter)
set upname = "$curplot"
alter vupin dc = 0
alter vupbin dc = $&vlogic
alter vdnin dc = $&vlogic
alter vdnbin dc = 0
op
let idn = -i(vmeter) * 1e6
set idn0 = "$&idn"
dc vmeter 0.775 1.125 5m
let dnsweep = -i(vmeter)
echo "iup_ua = $iup0"
echo "idn_ua = $idn0"

* Find the worst match over the middle half of the window
let upcopy = {$upname}.upsweep
let gap = abs(upcopy - dnsweep) / ((upcopy + dnsweep) / 2) * 100
let worst = vecmax(gap)
echo "match_pct = $&worst"

* Balance offset from the worst mismatch over a 0.5 ns on-time
let offset = 500 * worst / 100
echo "offset_ps = $&offset"

* Check that en low parks both currents in the dummy branch
alter vupin dc = $&vlogic
alter vupbin dc = 0
alter ven dc = 0
op
let parked = abs(i(vmeter)) * 1e9
echo "en_off_na = $&parked"
alter ven dc = $&vlogic

* Integrate the PFD-driven pump's net charge at zero skew, positive when up wins
alter vupin dc = 0
alter vupbin dc = $&vlogic
alter vdnin dc = 0
alter vdnbin dc = $&vlogic
tran 2p 62n 0 5p
meas tran qnet integ i(vmeterp) from=32n to=62n > /dev/null
let icp = ($iup0 + $idn0) / 2 * 1e-6
let skew = qnet / 3 / icp * 1e12
echo "charge_offset_ps = $&skew"
.endc
.end
