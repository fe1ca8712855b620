* Slitx injector bench

* supplies, vring stands in for the LDO output
Vdd vdd 0 {vdd}
Vring vring 0 0.95

* reference through a kit buffer
Vsrc src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xbuf src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4

* trim code k set at 18n + k x 20n and measured on the second reference edge after that
Vtrim2 trim2 0 pwl(0 0 98n 0 98.1n {vdd})
Vtrim1 trim1 0 pwl(0 0 58n 0 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd})
Vtrim0 trim0 0 pwl(0 0 38n 0 38.1n {vdd} 58n {vdd} 58.1n 0 78n 0 78.1n {vdd} 98n {vdd} 98.1n 0
+ 118n 0 118.1n {vdd} 138n {vdd} 138.1n 0 158n 0 158.1n {vdd})

* en low from 178n
Ven en 0 pwl(0 {vdd} 178n {vdd} 178.1n 0)

Xdut vdd 0 vring ref en trim2 trim1 trim0 pulse refd slitx_inj

* copy of the ring's injection device, drain at vring as p1 is before its fall
Xinjection vring pulse 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1

* PFD clock pin and the logic's counter clock on refd, as on div
Xpfd refd 0 vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
Xcounter refd 0 vdd 0 0 vdd vdd counter_q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
option method=trap
tran 2p 195n

* read the supply
meas tran supply find v(vdd) at=1n > /dev/null
let half = 0.5 * supply

* delay at each code
let delays = vector(8)
let code = 0
while code < 8
  let edge = 2 * code + 4
  meas tran t_ref when v(ref)=$&half rise=$&edge > /dev/null
  meas tran t_rise when v(pulse)=$&half rise=$&edge > /dev/null
  let delays[code] = (t_rise - t_ref) * 1e12
  echo "progress: code $&code measured"
  let code = code + 1
end

* steps between codes
let steps = vector(7)
let code = 0
while code < 7
  let steps[code] = delays[code + 1] - delays[code]
  let code = code + 1
end
let lsb = (delays[7] - delays[0]) / 7
let lsb_min = vecmin(steps)
let lsb_max = vecmax(steps)
let delay_code0 = delays[0]

* width and refd at code 0
meas tran t_ref when v(ref)=$&half rise=4 > /dev/null
meas tran t_rise when v(pulse)=$&half rise=4 > /dev/null
meas tran t_fall when v(pulse)=$&half fall=4 > /dev/null
* Pair refd with the reference edge before it, because a slow converter copy can miss the first edge
meas tran t_refd when v(refd)=$&half rise=1 td=$&t_ref > /dev/null
let width = (t_fall - t_rise) * 1e12
let refd_delay = (t_refd - t_ref) * 1e12

* en low holds pulse and leaves refd running
meas tran t_ref when v(ref)=$&half rise=20 > /dev/null
meas tran t_refd when v(refd)=$&half rise=1 td=$&t_ref > /dev/null
meas tran pulse_peak max v(pulse) from=179n to=195n > /dev/null
let en_low_refd = (t_refd - t_ref) * 1e12
let en_low_pulse = pulse_peak * 1000

echo "lsb_ps = $&lsb"
echo "lsb_min_ps = $&lsb_min"
echo "lsb_max_ps = $&lsb_max"
echo "width_ps = $&width"
echo "delay_code0_ps = $&delay_code0"
echo "refd_delay_ps = $&refd_delay"
echo "en_low_pulse_mv = $&en_low_pulse"
echo "en_low_refd_delay_ps = $&en_low_refd"
.endc
.end
