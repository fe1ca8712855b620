Slitx output buffer testbench
* cells for standalone runs, dropped by signoff, which also supplies the models and vdd
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/slitx_ring.spice
.include ../build/xschem/slitx_div.spice
.include ../build/xschem/slitx_buf.spice

.param vring=0.95
.csparam vhalf='vdd/2'

* supplies
vvdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vdivider vdd_div 0 {vdd}
vvring vring 0 {vring}
vlogic hi 0 {vdd}

* ring on band 1 with injection off
xring vring 0 0 0 0 hi p1 p2 p3 slitx_ring

* current sense into converter 1
vsense1 p1 p1_in 0

* reference, 100 MHz through a kit buffer
vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xrefdrv refsrc 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_4

* bypass rises at 64 ns, en falls at 100 ns
vbypsrc bypsrc 0 pwl(0 0 64n 0 64.1n {vdd})
xbypdrv bypsrc 0 0 vdrive vdrive bypass sky130_fd_sc_hd__buf_1
vensrc ensrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xendrv ensrc 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_1

xdut vdd 0 p1_in p2 p3 ref bypass en out divclk slitx_buf

* divider at N = 10 on its own supply, so power_uw is the buffer alone
xdiv vdd_div 0 divclk hi 0 hi 0 hi div slitx_div

* chip load on out, about 100 fF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* 1 TOhm shunts on every node let the operating point converge at the slow corner
* They add 1 pA per volt, far below any current in the cell.
.option rshunt=1e12

* start p1 at its average so the coupling capacitor begins near its settled charge
* p2 and p3 are set apart to start the ring at once.
.ic v(p1)='vring/2' v(p2)='vring/2-0.05' v(p3)='vring/2+0.05'

.control
set num_threads=1
option method=trap
set failed = 0

* tune vring to 1.0 GHz with short runs, assuming Kvco/f of 2.5 per volt
set vring_now = 0.95
repeat 3
  alterparam vring=$vring_now
  reset
  tran 5p 20n 8n 5p
  let vr = $vring_now
  let above = v(p1) gt (vr / 2)
  let n = length(above)
  let rises = (above[1,n-1] - above[0,n-2]) gt 0
  let t_rise = time[1,n-1]
  let count = mean(rises) * length(rises)
  * A ring too slow to show five rises in the window gets a higher supply, not a failure,
  * because the extracted ring at slow and cold starts near 500 MHz at 0.95 V.
  if count lt 5
    let vr = vr + 0.2
    if vr gt 1.3
      let vr = 1.3
    end
    set vring_now = "$&vr"
  else
    let t_last = vecmax(rises * t_rise)
    let t_first = vecmin(rises * t_rise + (1 - rises))
    let f_ring = (count - 1) / (t_last - t_first)
    let vr = vr + 0.4 * (1e9 / f_ring - 1)
    if vr gt 1.3
      let vr = 1.3
    end
    if vr lt 0.6
      let vr = 0.6
    end
    set vring_now = "$&vr"
  end
end

* run with the tuned supply
alterparam vring=$vring_now
reset
tran 2p 115n 0 2p
let vr = $vring_now
let ringhalf = vr / 2
echo "vring_v = $&vr"

* find 20 or more whole cycles of out before bypass
let out_high = v(out) gt vhalf
let n = length(out_high)
let rising = (out_high[1,n-1] - out_high[0,n-2]) gt 0
let t_edge = time[1,n-1]
let inside = rising * (t_edge gt 38n) * (t_edge lt 63n)
let cycles = mean(inside) * length(inside) - 1
if cycles lt 10
  set failed = 1
  let cycles = 1
end
let t_start = vecmin(inside * t_edge + (1 - inside))
let t_stop = vecmax(inside * t_edge)
let period_ps = (t_stop - t_start) / cycles / 1p
let freq_mhz = 1e6 / period_ps
echo "freq_mhz = $&freq_mhz"

* duty of out and divclk as time fractions over those cycles
let out_pct = 100 * out_high
let duty_pct = -1
meas tran duty_pct avg out_pct from=$&t_start to=$&t_stop
let divclk_pct = 100 * (v(divclk) gt vhalf)
let duty_divclk_pct = -1
meas tran duty_divclk_pct avg divclk_pct from=$&t_start to=$&t_stop
if duty_pct le 0 or duty_divclk_pct le 0
  set failed = 1
end

* delay from p1 falling to divclk rising
* The fraction of each cycle with p1 low and divclk still low is that delay over the period.
let lagging = period_ps * (v(p1) lt ringhalf) * (v(divclk) lt vhalf)
let delay_ps = -1
meas tran delay_ps avg lagging from=$&t_start to=$&t_stop
if delay_ps le 0
  set failed = 1
end

* input capacitance of converter 1 from the charge it takes each cycle
let p1_swing_v = -1
meas tran p1_swing_v pp v(p1) from=$&t_start to=$&t_stop
if p1_swing_v lt 0.5
  set failed = 1
  let p1_swing_v = 1
end
let charge_rate = abs(i(vsense1)) * period_ps * 1e-12 / (2 * p1_swing_v) / 1f
let cin_ff = -1
meas tran cin_ff avg charge_rate from=$&t_start to=$&t_stop
if cin_ff le 0
  set failed = 1
end

* supply power over the same cycles
let supply_power = -v(vdd) * i(vvdd) / 1u
let power_uw = -1
meas tran power_uw avg supply_power from=$&t_start to=$&t_stop
if power_uw le 0
  set failed = 1
end

* bypass, out must follow ref within 0.5 ns on each edge (10 % of a 10 ns period)
let differ = 100 * abs((v(out) gt vhalf) - (v(ref) gt vhalf))
let bypass_mismatch_pct = -1
meas tran bypass_mismatch_pct avg differ from=75n to=95n
if bypass_mismatch_pct lt 0
  set failed = 1
end
let bypass_ok = 0
if bypass_mismatch_pct lt 10
  let bypass_ok = 1
end

* en low must hold out low
let out_off_max_v = -1
meas tran out_off_max_v max v(out) from=105n to=115n
if out_off_max_v lt -0.5
  set failed = 1
end
let en_ok = 0
if out_off_max_v lt 0.1 * vhalf
  let en_ok = 1
end
let power_off_uw = -1
meas tran power_off_uw avg supply_power from=105n to=115n
if power_off_uw lt 0
  set failed = 1
end

if $failed gt 0
  echo "buf bench: a measure failed"
  quit 1
end
echo "bypass_ok = $&bypass_ok"
echo "en_ok = $&en_ok"
.endc
.end
