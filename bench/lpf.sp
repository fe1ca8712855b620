Slitx loop filter bench

vdd vdd 0 {vdd}

* Filter under test, codes static from the controller
xdut vctrl c1b 0 n3 n2 n1 n0 slitx_lpf
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0

* Probe at the ring's mid-window voltage
vprobe vctrl 0 dc 0.95 ac 1

* A copy of the filter loaded with its next stage, the ring and replica regulators, each on its own
* bias, the ring's with a kit resistor drawing about its current (0.5 mA) and the replica's behind
* its input RC with its diode load, as in slitx_core
xcopy vctrll c1bl 0 n3 n2 n1 n0 slitx_lpf
vloaded vctrll 0 dc 0.95 ac 1
xbiasr vdd 0 vdd ibcpr ibldor ibbufr vmidr slitx_bias
xdcpr ibcpr ibcpr 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdbufr ibbufr ibbufr 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xldor vdd 0 vdd ibldor vctrll vringr slitx_ldo
xloadr vringr 0 0 sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xbiasc vdd 0 vdd ibcpc ibldoc ibbufc vmidc slitx_bias
xdcpc ibcpc ibcpc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdldoc ibldoc ibldoc 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xrepinc vctrll vrepinc 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepincc vrepinc 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xldoc vdd 0 vdd ibbufc vrepinc vrepc slitx_ldo
xloadc vrepc vrepc 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1

.control
set num_threads=1
let fa = 1e6
let fb = 10e6

* Sweep N from 5 to 10
foreach n 5 6 7 8 9 10
  let b3 = floor($n / 8)
  let b2 = floor(($n - 8 * b3) / 4)
  let b1 = floor(($n - 8 * b3 - 4 * b2) / 2)
  let b0 = $n - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = 1.8 * b3
  let v2 = 1.8 * b2
  let v1 = 1.8 * b1
  let v0 = 1.8 * b0
  alter vn3 dc = v3
  alter vn2 dc = v2
  alter vn1 dc = v1
  alter vn0 dc = v0
  ac lin 10 1meg 10meg

  * Fit 1/Re(Y) = R1 + 1/(w^2 C1^2 R1) at the two end frequencies, on the filter alone, because
  * the regulators' inputs add a conductance that the fit would take for R1 and C1
  let y = -i(vprobe)
  let g = real(y)
  let last = length(g) - 1
  let wa = 2 * pi * fa
  let wb = 2 * pi * fb
  let slope = (1 / g[0] - 1 / g[last]) / (1 / wa^2 - 1 / wb^2)
  let r1 = 1 / g[last] - slope / wb^2
  let c1 = 1 / sqrt(slope * r1)
  let xc = 1 / (wb * c1)
  let c2 = (imag(y[last]) - xc / (r1^2 + xc^2)) / wb

  * C2 with the regulators' inputs, from the loaded copy
  let yl = -i(vloaded)
  let c2l = (imag(yl[last]) - xc / (r1^2 + xc^2)) / wb
  let r1k = r1 / 1000
  echo "r1_n{$n}_kohm = $&r1k"
  if $n = 5
    let c1p = c1 * 1e12
    let c2p = c2 * 1e12
    let c2lp = c2l * 1e12
    echo "c1_pf = $&c1p"
    echo "c2_pf = $&c2p"
    echo "c2_loaded_pf = $&c2lp"
  end
end
.endc
.end
