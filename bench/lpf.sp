Slitx loop filter bench

* Filter under test, codes static from the controller
xdut vctrl c1b 0 n3 n2 n1 n0 slitx_lpf
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0

* Probe at the ring's mid-window voltage
vprobe vctrl 0 dc 0.95 ac 1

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

  * Fit 1/Re(Y) = R1 + 1/(w^2 C1^2 R1) at the two end frequencies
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
  let r1k = r1 / 1000
  echo "r1_n{$n}_kohm = $&r1k"
  if $n = 5
    let c1p = c1 * 1e12
    let c2p = c2 * 1e12
    echo "c1_pf = $&c1p"
    echo "c2_pf = $&c2p"
  end
end
.endc
.end
