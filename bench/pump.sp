Slitx pump current bench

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

* Up, down, en and dnx as static levels through the PFD's and the logic's drive
vupin upin 0 0
vupbin upbin 0 {vdd}
vdnin dnin 0 0
vdnbin dnbin 0 {vdd}
ven enin 0 {vdd}
vdnx dnxin 0 0
xbup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xbupb upbin 0 0 vdd vdd upb sky130_fd_sc_hd__buf_4
xbdn dnin 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xbdnb dnbin 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_4
xben enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
xbdnx dnxin 0 0 vdd vdd dnx sky130_fd_sc_hd__buf_4

* Pump into the filter, vctrl and C1's lower plate held by meters
xdut vdd 0 up upb dn dnb dnx en preset icp3 icp2 icp1 icp0 ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 icp3 icp2 icp1 icp0 slitx_lpf
vmeter vctrl 0 0.95
vmeterb c1b 0 0
.csparam vlogic = {vdd}

.control
set num_threads=1

* Up current at 0.95 V
alter vupin dc = $&vlogic
alter vupbin dc = 0
op
let iup = i(vmeter) * 1e6
echo "iup_ua = $&iup"

* Down current at 0.95 V
alter vupin dc = 0
alter vupbin dc = $&vlogic
alter vdnin dc = $&vlogic
alter vdnbin dc = 0
op
let idn = -i(vmeter) * 1e6
echo "idn_ua = $&idn"
.endc
.end
