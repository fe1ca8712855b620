Slitx divider bench

.param period=1n bit3=0 bit2=1 bit1=0 bit0=1 reset_at=1 release_at=2

* supply, codes and reset
vdd vdd 0 {vdd}
vn3 n3 0 {bit3*vdd}
vn2 n2 0 {bit2*vdd}
vn1 n1 0 {bit1*vdd}
vn0 n0 0 {bit0*vdd}
vrstb rstb 0 pwl(0 0 1n 0 1.1n {vdd} {reset_at} {vdd} {reset_at+100p} 0 {release_at} 0 {release_at+100p} {vdd})

* drive divclk through the kit buffer, whose edge is close to the level converter's
vclk src 0 pulse(0 {vdd} 0.3n 100p 100p {period/2-100p} {period})
xdrive src 0 0 vdd vdd divclk sky130_fd_sc_hd__buf_4

xdut vdd 0 divclk n3 n2 n1 n0 rstb div slitx_div

* load div with the PFD flop and the logic's counter flop
xpfd div vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xcount div vdd vdd 0 0 vdd vdd count_q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
let half = @vdd[dc] / 2
set tcq_max = 0
set tcq_min = 1e6
set ok_1g8 = 1
set ok_0g3 = 1
set ok_2g0 = 1

* A vector made after one tran is not seen after the next, so figures that span runs
* are kept in variables and every figure is computed after its own tran.

* divide by every N at 1 GHz
foreach n 5 6 7 8 9 10
  let b3 = floor($n / 8)
  let b2 = floor(($n - 8 * b3) / 4)
  let b1 = floor(($n - 8 * b3 - 4 * b2) / 2)
  let b0 = $n - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam period = 1n
  reset
  let stop = (4 * $n + 7) * 1n
  tran 5p $&stop

  * time three whole div cycles after the first
  let clock_a = -1
  let clock_b = -1
  let div_a = -1
  let div_b = -1
  let last = 4 + 4 * $n
  meas tran clock_a when v(divclk)=$&half rise=4 > /dev/null
  meas tran clock_b when v(divclk)=$&half rise=$&last > /dev/null
  meas tran div_a when v(div)=$&half rise=2 > /dev/null
  meas tran div_b when v(div)=$&half rise=5 > /dev/null
  let ratio = -1
  let tcq = -1
  if clock_a gt 0 & clock_b gt 0 & div_a gt 0 & div_b gt 0
    let cycle = (clock_b - clock_a) / (4 * $n)
    let ratio = (div_b - div_a) / 3 / cycle

    * time the delay from the divclk edge just before div_b
    let edge = 4 + floor((div_b - clock_a) / cycle)
    let clock_k = -1
    meas tran clock_k when v(divclk)=$&half rise=$&edge > /dev/null
    if clock_k gt 0
      let tcq = (div_b - clock_k) * 1e12
    end
  end
  echo "n{$n}_ratio = $&ratio"

  * keep the largest and smallest delay
  let larger = max(tcq, $tcq_max)
  let smaller = min(tcq, $tcq_min)
  set tcq_max = "$&larger"
  set tcq_min = "$&smaller"
end
echo "tcq_ps = $tcq_max"
let spread = $tcq_max - $tcq_min
echo "tcq_spread_ps = $&spread"

* divide by 5 and 10 at both ends of the clock range
foreach clock 0.5556n 3.333n
  foreach n 5 10
    let b3 = floor($n / 8)
    let b2 = floor(($n - 8 * b3) / 4)
    let b1 = floor(($n - 8 * b3 - 4 * b2) / 2)
    let b0 = $n - 8 * b3 - 4 * b2 - 2 * b1
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    alterparam period = $clock
    reset
    let stop = (4 * $n + 7) * $clock
    let step = $clock / 60
    tran $&step $&stop
    let clock_a = -1
    let clock_b = -1
    let div_a = -1
    let div_b = -1
    let last = 4 + 4 * $n
    meas tran clock_a when v(divclk)=$&half rise=4 > /dev/null
    meas tran clock_b when v(divclk)=$&half rise=$&last > /dev/null
    meas tran div_a when v(div)=$&half rise=2 > /dev/null
    meas tran div_b when v(div)=$&half rise=5 > /dev/null
    let ratio = -1
    if clock_a gt 0 & clock_b gt 0 & div_a gt 0 & div_b gt 0
      let ratio = (div_b - div_a) / 3 / ((clock_b - clock_a) / (4 * $n))
    end
    let good = abs(ratio - $n) lt 0.01
    if $clock lt 1n
      echo "n{$n}_ratio_1g8 = $&ratio"
      let both = $ok_1g8 * good
      set ok_1g8 = "$&both"
    else
      echo "n{$n}_ratio_0g3 = $&ratio"
      let both = $ok_0g3 * good
      set ok_0g3 = "$&both"
    end
  end
end
echo "ok_1g8 = $ok_1g8"
echo "ok_0g3 = $ok_0g3"

* divide by every N at 2.0 GHz, which band 0 reaches at vmid at the fast corner
foreach n 5 6 7 8 9 10
  let b3 = floor($n / 8)
  let b2 = floor(($n - 8 * b3) / 4)
  let b1 = floor(($n - 8 * b3 - 4 * b2) / 2)
  let b0 = $n - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam period = 0.5n
  reset
  let stop = (4 * $n + 7) * 0.5n
  let step = 0.5n / 60
  tran $&step $&stop
  let clock_a = -1
  let clock_b = -1
  let div_a = -1
  let div_b = -1
  let last = 4 + 4 * $n
  meas tran clock_a when v(divclk)=$&half rise=4 > /dev/null
  meas tran clock_b when v(divclk)=$&half rise=$&last > /dev/null
  meas tran div_a when v(div)=$&half rise=2 > /dev/null
  meas tran div_b when v(div)=$&half rise=5 > /dev/null
  let ratio = -1
  if clock_a gt 0 & clock_b gt 0 & div_a gt 0 & div_b gt 0
    let ratio = (div_b - div_a) / 3 / ((clock_b - clock_a) / (4 * $n))
  end
  echo "n{$n}_ratio_2g0 = $&ratio"
  let good = abs(ratio - $n) lt 0.01
  let both = $ok_2g0 * good
  set ok_2g0 = "$&both"
end
echo "ok_2g0 = $ok_2g0"

* reset while running at N = 7, release off the clock grid
alterparam bit3 = 0
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
alterparam period = 1n
alterparam reset_at = 20.1n
alterparam release_at = 33.55n
reset
tran 10p 56n
* a failed measure must not read as a low div
let held_max = 99
let release_a = -1
let release_b = -1
meas tran held_max max v(div) from=21n to=33.5n > /dev/null
meas tran release_a when v(div)=$&half rise=1 from=33.6n > /dev/null
meas tran release_b when v(div)=$&half rise=3 from=33.6n > /dev/null
echo "reset_div_v = $&held_max"
let restart_ratio = -1
let first_cycles = -1
if release_a gt 0 & release_b gt 0
  let restart_ratio = (release_b - release_a) / 2 / 1n
  let first_cycles = (release_a - 33.65n) / 1n
end
echo "reset_restart_ratio = $&restart_ratio"
echo "reset_first_cycles = $&first_cycles"
.endc

.end
