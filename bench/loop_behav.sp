Slitx behavioural reference loop (behavioural ring, divider, PFD and pump; not product circuitry)
* This is the behavioural reference loop kept for the two-run fallback, not product
* circuitry. Its ring, divider, PFD and pump are B sources, and only the filter
* takes the product's values. Nothing in it may replace a transistor cell in a
* product bench.

.param fref = 100e6
.param ndiv = 10
.param fcenter = 1e9
.param vcenter = 0.95
.param kvco = 2e9
.param icp = 15u
.param r1 = 5.75k
.param c1 = 100p
.param c2 = 0.67p

* Start 50 MHz fast, then step the reference 0.5 ns late once locked
.param fstart = 50e6
.param tstep = 4.008u
.param tstop = 8u
.param phstep = 0.5n

* Trapezoid of a phase in cycles, high for half a cycle, edges of width a cycles
.func wave(x, a) {1.8 * (min(1, (x - floor(x)) / a) - min(1, max(0, (x - floor(x) - 0.5) / a)))}
.func lg(x) {0.5 * (1 + tanh(20 * (x - 0.9)))}

* Reference phase in cycles and its waveform with 100 ps edges
.func refphase() {fref * time - fref * phstep * u(time - tstep)}
Bref ref 0 V = wave(refphase(), 100p * fref)

* Ring as a phase integrator around 1.0 GHz at 0.95 V (thx is the excess phase in cycles)
Bvco 0 thx I = 1p * kvco * (v(vctrl) - vcenter)
Cvco thx 0 1p

* Divide by 10, edges like the reference's
Bdiv div 0 V = wave((fcenter * time + v(thx)) / ndiv, 100p * fref)

* Edge detectors, a 30 ps window after each rising edge
Rrefd ref refd 1k
Crefd refd 0 30f
Rdivd div divd 1k
Cdivd divd 0 30f

* Tri-state PFD as two set-reset latches with a 10 ps time constant
Bup 0 up I = 1m * (1.8 * (1 - lg(v(rst))) * (lg(v(ref)) * (1 - lg(v(refd))) + (1 - lg(v(ref)) * (1 - lg(v(refd)))) * lg(v(up))) - v(up))
Cup up 0 10f
Bdn 0 dn I = 1m * (1.8 * (1 - lg(v(rst))) * (lg(v(div)) * (1 - lg(v(divd))) + (1 - lg(v(div)) * (1 - lg(v(divd)))) * lg(v(dn))) - v(dn))
Cdn dn 0 10f

* Reset after both are set, about 150 ps later
Band both 0 V = 1.8 * lg(v(up)) * lg(v(dn))
Rrst both rst 1k
Crst rst 0 200f

* Pump
Bcp 0 vctrl I = icp * (lg(v(up)) - lg(v(dn)))

* Filter with the product's values
R1 vctrl c1top {r1}
C1 c1top 0 {c1}
C2 vctrl 0 {c2}

* Net up-minus-down time of each reference cycle in ps, cleared halfway between edges
.func clear() {u(refphase() - floor(refphase()) - 0.45) * u(0.55 - refphase() + floor(refphase()))}
Boff 0 offset I = lg(v(up)) - lg(v(dn)) - v(offset) * clear()
Coff offset 0 1p

* Linear phase-domain copy of the loop for the bandwidth, phases in cycles
Vin pin 0 dc 0 ac 1
Gpd 0 lvctrl pin 0 {icp}
Gfb lvctrl 0 ldelayed 0 {icp / ndiv}
Rl1 lvctrl lc1top {r1}
Cl1 lc1top 0 {c1}
Cl2 lvctrl 0 {c2}
Gvco 0 lphase lvctrl 0 {kvco}
Cphase lphase 0 1

* Delay the fed-back phase by half a reference period for the PFD's sampling
Gline 0 lline lphase 0 {2 / 50}
Rline lline 0 50
Tline lline 0 ldelayed 0 z0 = 50 td = {0.5 / fref}
Rterm ldelayed 0 50

.ic v(vctrl) = {vcenter + fstart / kvco} v(c1top) = {vcenter + fstart / kvco}
.option reltol = 1e-5 rshunt = 1e12 method = trap

.csparam fref = {fref}
.csparam ndiv = {ndiv}
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam phstep = {phstep}

.control
set num_threads=1

* Run the transient
tran 10p $&tstop 0 50p uic
if time[length(time) - 1] < tstop * 0.999
  echo error: transient stopped early
  quit 1
end

* Put the net up time on the 10 ps grid of the transient
linearize v(offset)
let grid = 10p
let net = v(offset)

* Sample it once a reference cycle, before it is cleared
let tref = 1 / fref
let ncycle = floor(tstop / tref) - 1
let cycleoff = vector(ncycle)
let k = 0
while k < ncycle
  let ts = (k + 0.4) * tref
  if ts > tstep
    let ts = ts + phstep
  end
  let cycleoff[k] = net[floor(ts / grid + 0.5)]
  let k = k + 1
end

* Find the lock time after the start and after the step
* Lock is the first cycle from which every run of 20 cycles spans at most 5 ps.
let window = 20
let first = 0
let last = floor(tstep / tref) - 1
let pass = 0
while pass < 2
  let lockcycle = -1
  let j = first
  while j <= last - window + 1
    let spread = vecmax(cycleoff[j, j + window - 1]) - vecmin(cycleoff[j, j + window - 1])
    if spread > 5
      let lockcycle = -1
    else
      if lockcycle < 0
        let lockcycle = j
      end
    end
    let j = j + 1
  end
  if lockcycle < 0
    echo error: no lock within 5 ps over 20 cycles
    quit 1
  end
  let lockns = (lockcycle - first) * tref * 1e9
  let residual = vecmax(cycleoff[last - window + 1, last]) - vecmin(cycleoff[last - window + 1, last])
  if pass eq 0
    echo lock_ns = $&lockns
    echo settled_pp_ps = $&residual
  else
    echo step_lock_ns = $&lockns
    echo step_settled_pp_ps = $&residual
  end
  let first = floor(tstep / tref) + 1
  let last = ncycle - 1
  let pass = pass + 1
end

* Find the closed-loop bandwidth of the linear copy
ac dec 100 10k 1g
let gain = db(v(lphase) / ndiv)
let f = real(frequency)
let i = 1
let bw = -1
while i < length(gain)
  if gain[i] < -3
    let bw = f[i - 1] * (f[i] / f[i - 1]) ^ ((-3 - gain[i - 1]) / (gain[i] - gain[i - 1]))
    break
  end
  let i = i + 1
end
if bw < 0
  echo error: closed-loop gain never falls 3 dB
  quit 1
end
let bwmhz = bw / 1e6
let peak = vecmax(gain)
echo bw_mhz = $&bwmhz
echo peaking_db = $&peak
.endc

.end
