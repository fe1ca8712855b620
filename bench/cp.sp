Slitx charge pump bench

* Supply, bias and code N = 10
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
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

* Pump held from 66.5 to 146.5 ns, with one 20 ns dnx pulse in the hold; edges fall between up and dn pulses
ven enin 0 dc {vdd} pwl(0 {vdd} 66.5n {vdd} 66.6n 0 146.5n 0 146.6n {vdd})
vdnx dnxin 0 dc 0 pwl(0 0 106.5n 0 106.6n {vdd} 126.5n {vdd} 126.6n 0)
xben enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
xbdnx dnxin 0 0 vdd vdd dnx sky130_fd_sc_hd__buf_4

* Pump into the filter, vctrl and C1's lower plate held by meters
xdut vdd 0 up upb dn dnb dnx en preset icp3 icp2 icp1 icp0 ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 icp3 icp2 icp1 icp0 slitx_lpf
vmeter vctrl 0 0.95
vmeterb c1b 0 0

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
xpump vdd 0 upp uppb dnp dnpb 0 en preset icp3 icp2 icp1 icp0 ibcpp vmidp pctrl pc1b slitx_cp
xlpfp pctrl pc1b 0 icp3 icp2 icp1 icp0 slitx_lpf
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
tran 2p 151.5n 0 5p
set failed = 0
let qnet = 1
meas tran qnet integ i(vmeterp) from=32n to=62n > /dev/null
if qnet eq 1
  set failed = 1
end
let icp = ($iup0 + $idn0) / 2 * 1e-6
let skew = qnet / 3 / icp * 1e12
echo "charge_offset_ps = $&skew"

* Held pump: charge into vctrl and C1's lower plate together, which a transfer across C1 leaves unchanged
let pair = i(vmeter) + i(vmeterb)
let plate = i(vmeterb)
let ihold = 1
let iplate = 1
let qenfall = 1
let qdnxrise = 1
let qdnxfall = 1
let qenrise = 1
let qplate = 1
meas tran ihold avg pair from=86n to=106n > /dev/null
meas tran iplate avg plate from=86n to=106n > /dev/null
meas tran qenfall integ pair from=66n to=86n > /dev/null
meas tran qdnxrise integ pair from=106n to=116.5n > /dev/null
meas tran qdnxfall integ pair from=116.5n to=146n > /dev/null
meas tran qenrise integ pair from=146n to=151.5n > /dev/null
meas tran qplate integ plate from=106n to=146n > /dev/null
if ihold eq 1 or iplate eq 1 or qenfall eq 1 or qdnxrise eq 1 or qdnxfall eq 1 or qenrise eq 1 or qplate eq 1
  set failed = 1
end

* A window past the run's end integrates to zero without an error, so check the end and the transfer's sign
let tend = time[length(time) - 1]
if tend lt 151.4n or qplate le 0
  set failed = 1
end
if $failed gt 0
  echo "cp bench: a measure failed"
  quit 1
end

* Each edge's charge less the hold current over the held part of its window; the dnx charge is what
* reaches the plate
let dnx_charge = (qplate - iplate * 40n) * 1e15
let en_fall = (qenfall - ihold * 19.5n) * 1e15
let en_rise = (qenrise - ihold * 0.5n) * 1e15
let dnx_rise = (qdnxrise - ihold * 10.5n) * 1e15
let dnx_fall = (qdnxfall - ihold * 29.5n) * 1e15
let hold = ihold * 1e9
echo "dnx_charge_fc = $&dnx_charge"
echo "en_fall_fc = $&en_fall"
echo "en_rise_fc = $&en_rise"
echo "dnx_rise_fc = $&dnx_rise"
echo "dnx_fall_fc = $&dnx_fall"
echo "hold_na = $&hold"
.endc
.end
