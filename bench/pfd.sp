Slitx PFD bench

.param skew=0

* Reference and divider clocks through kit buffers
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vdiv divs 0 pulse(0 {vdd} {1n + skew*1p} 100p 100p 4.9n 10n)
xbref refs 0 0 vdd vdd refd sky130_fd_sc_hd__buf_4
xbdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_4
cw_refd refd 0 30f
cw_div div 0 30f

xdut vdd 0 refd div up upb dn dnb lead slitx_pfd

* Copies of the pump's input devices: steering PMOS on up and upb, gating inverters on dn and dnb
vmid vmid 0 0.95
vtop top 0 1.4
xsup1 vmid upb top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsup2 vmid up top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdnp dng dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdnn dng dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xgdbp dnbg dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdbn dnbg dn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xsdn1 vmid dng 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn2 vmid dnbg 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stand-in for the logic input on lead
xlead lead 0 0 vdd vdd lead_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let nstep = 41
let skews = 2*vector(nstep) - 40
let leads = vector(nstep)
let failed = 0
let crossings = 0
let upper = -1
let low = 0
let high = 0
let middle = 0
let threshold = 0
let i = 0
let k = 1
let n = 0
let s = 0

* Measure lines go to /dev/null, so that only the figures print as name = value.
* Vectors made above live in the const plot, so they survive each reset and tran.

* Sweep div against refd in 2 ps steps
* The first reference cycle only clears the flops, so every figure is read on the second.
while i < nstep
  let s = skews[i]
  alterparam skew = $&s
  reset
  tran 5p 13n
  let half = 0.5*v(vdd)[0]
  let leadv = -1
  meas tran tsample when v(xdut.sample)=$&half rise=1 td=10n > /dev/null
  meas tran leadv find v(lead) at=12.8n > /dev/null
  let leads[i] = leadv/v(vdd)[0]
  echo "skew $&s ps: lead $&leadv V"
  let i = i + 1
end

* Check every sample is a clean logic level
let bad = (leads gt 0.2) and (leads lt 0.8)
if mean(bad) gt 0
  echo "error: lead is not a logic level in $&bad"
  let failed = 1
end
let bits = leads gt 0.5

* Find the single switching step
while k < nstep
  if bits[k] ne bits[k-1]
    let crossings = crossings + 1
    let upper = k
  end
  let k = k + 1
end
if crossings ne 1
  echo "error: lead switches $&crossings times over the sweep"
  let failed = 1
end
if bits[0] ne 0
  echo "error: lead is high when div leads by 40 ps"
  let failed = 1
end

* Bisect the switching step down to 0.25 ps
if failed eq 0
  let low = skews[upper-1]
  let high = skews[upper]
  while n < 3
    let middle = 0.5*(low + high)
    alterparam skew = $&middle
    reset
    tran 5p 13n
    let half = 0.5*v(vdd)[0]
    let leadv = -1
    meas tran tsample when v(xdut.sample)=$&half rise=1 td=10n > /dev/null
    meas tran leadv find v(lead) at=12.8n > /dev/null
    echo "skew $&middle ps: lead $&leadv V"
    if leadv gt half
      let high = middle
    else
      let low = middle
    end
    let n = n + 1
  end
  let threshold = 0.5*(low + high)
  echo "lead_threshold_ps = $&threshold"
end

* Read pulse widths and reset delay at zero skew
alterparam skew = 0
reset
tran 5p 13n
let half = 0.5*v(vdd)[0]
meas tran wup trig v(up) val=$&half td=10n rise=1 targ v(up) val=$&half td=10n fall=1 > /dev/null
meas tran wdn trig v(dn) val=$&half td=10n rise=1 targ v(dn) val=$&half td=10n fall=1 > /dev/null
meas tran tupq when v(xdut.upq)=$&half rise=1 td=10n > /dev/null
meas tran tdnq when v(xdut.dnq)=$&half rise=1 td=10n > /dev/null
meas tran trstb when v(xdut.rstb)=$&half fall=1 td=10n > /dev/null
meas tran sur trig v(up) val=$&half td=10n rise=1 targ v(upb) val=$&half td=10n fall=1 > /dev/null
meas tran suf trig v(up) val=$&half td=10n fall=1 targ v(upb) val=$&half td=10n rise=1 > /dev/null
meas tran sdr trig v(dn) val=$&half td=10n rise=1 targ v(dnb) val=$&half td=10n fall=1 > /dev/null
meas tran sdf trig v(dn) val=$&half td=10n fall=1 targ v(dnb) val=$&half td=10n rise=1 > /dev/null
let widths = vector(2)
let widths[0] = wup
let widths[1] = wdn
let edges = vector(4)
let edges[0] = sur
let edges[1] = suf
let edges[2] = sdr
let edges[3] = sdf
let ton_min = 1e12*vecmin(widths)
let ton_max = 1e12*vecmax(widths)
let sets = vector(2)
let sets[0] = tupq
let sets[1] = tdnq
let reset_delay = 1e12*(trstb - vecmax(sets))
let complement_skew = 1e12*vecmax(abs(edges))
echo "ton_min_ps = $&ton_min"
echo "ton_max_ps = $&ton_max"
echo "reset_delay_ps = $&reset_delay"
echo "complement_skew_ps = $&complement_skew"

* Check the widths follow a 10 ps skew
let net_on0 = wup - wdn
set net_on0 = "$&net_on0"
alterparam skew = 10
reset
tran 5p 13n
let half = 0.5*v(vdd)[0]
meas tran wup10 trig v(up) val=$&half td=10n rise=1 targ v(up) val=$&half td=10n fall=1 > /dev/null
meas tran wdn10 trig v(dn) val=$&half td=10n rise=1 targ v(dn) val=$&half td=10n fall=1 > /dev/null
let deadzone_gain = ((wup10 - wdn10) - $net_on0)/10p
echo "deadzone_gain = $&deadzone_gain"
.endc

.end
