Slitx preset drive

* vmid buffer of slitx_bias through the pump's preset switch, with the filter on vctrl
vdd vdd 0 {vdd}
xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
xdldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xcp vdd 0 0 vdd 0 vdd 0 0 vdd vdd 0 vdd 0 ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 vdd 0 vdd 0 slitx_lpf

* Meter that holds vctrl while the sweep reads the current the preset path drives into it
vmeter vctrl 0 0.95

.control
set num_threads=1

* Sweep vctrl over the rails
dc vmeter 0 1.8 2m
let drive = i(vmeter) * 1e6
meas dc vrest when drive=0 cross=1 > /dev/null
echo "vmid_v = $&vrest"

* Small-signal output resistance at vmid
let lo = vrest - 0.01
let hi = vrest + 0.01
meas dc ilo find drive at=$&lo > /dev/null
meas dc ihi find drive at=$&hi > /dev/null
let rout = 0.02 / (ilo - ihi) * 1e3
echo "rout_kohm = $&rout"

* Large-signal resistance 0.2 V either side of vmid
let below = vrest - 0.2
let above = vrest + 0.2
meas dc ibelow find drive at=$&below > /dev/null
meas dc iabove find drive at=$&above > /dev/null
let rbelow = 0.2 / ibelow * 1e3
let rabove = -0.2 / iabove * 1e3
echo "r_below_kohm = $&rbelow"
echo "r_above_kohm = $&rabove"

* Current limit: sourced at the preset's starting vctrl, sunk at the top of the regulator's range
meas dc isource find drive at=0.25 > /dev/null
meas dc isink find drive at=1.3 > /dev/null
let sink = -isink
echo "source_025v_ua = $&isource"
echo "sink_130v_ua = $&sink"
.endc
.end
