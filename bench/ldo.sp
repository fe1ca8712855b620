Slitx LDO bench

* Supply
vsup vdd 0 dc {vdd} ac 0

* Bias cells, one for each regulator, with the pump and buffer inputs copied as diodes
xbias_a vdd 0 vdd ibcp_a ibldo_a ibbuf_a vmid_a slitx_bias
xcp_a ibcp_a ibcp_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xbuf_a ibbuf_a ibbuf_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xbias_b vdd 0 vdd ibcp_b ibldo_b ibbuf_b vmid_b slitx_bias
xcp_b ibcp_b ibcp_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xbuf_b ibbuf_b ibbuf_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1

* Filter node, held at vmid through R1 at N = 5
vref_a ref_a 0 dc 0.95 ac 0
xr1_a ref_a vctrl_a 0 sky130_fd_pr__res_high_po W=1 L=35 mult=1 m=1
vref_b ref_b 0 dc 0.95 ac 0
xr1_b ref_b vctrl_b 0 sky130_fd_pr__res_high_po W=1 L=35 mult=1 m=1

* Regulators at light and heavy ring current, enabled
xldo_a vdd 0 vdd ibldo_a vctrl_a vring_a slitx_ldo
xldo_b vdd 0 vdd ibldo_b vctrl_b vring_b slitx_ldo

* Ring load stand-in until slitx_ring exists: a mirrored sink and 0.46 pF of node capacitance.
* The sink gate is filtered so the rail ripple does not reach it. vtrim is a DC offset that the
* control block sets so the sink draws exactly 0.2 or 3 mA, because the mirror alone drifts by
* 20% over the corners.
xrs_a vdd dsink_a 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
xds_a dsink_a dsink_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
xrf_a dsink_a gsink_a 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xcf_a gsink_a 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=10 m=10
vtrim_a gtrim_a gsink_a dc 0
xsink_a vring_a gtrim_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=10
xcring_a vring_a 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

xrs_b vdd dsink_b 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
xds_b dsink_b dsink_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
xrf_b dsink_b gsink_b 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xcf_b gsink_b 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=10 m=10
vtrim_b gtrim_b gsink_b dc 0
xsink_b vring_b gtrim_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=150
xcring_b vring_b 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

.control
set num_threads=1

* Trim the ring loads to 0.2 and 3 mA
let trim_a = 0
let trim_b = 0
let pass = 0
while pass < 8
  op
  let id_a = @m.xsink_a.msky130_fd_pr__nfet_01v8[id]
  let id_b = @m.xsink_b.msky130_fd_pr__nfet_01v8[id]
  let trim_a = trim_a + (0.2e-3 - id_a) / @m.xsink_a.msky130_fd_pr__nfet_01v8[gm]
  let trim_b = trim_b + (3e-3 - id_b) / @m.xsink_b.msky130_fd_pr__nfet_01v8[gm]
  alter vtrim_a dc = trim_a
  alter vtrim_b dc = trim_b
  let pass = pass + 1
end
op
let iload_a = @m.xsink_a.msky130_fd_pr__nfet_01v8[id] * 1e3
let iload_b = @m.xsink_b.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "ldo: ring loads of $&iload_a mA and $&iload_b mA at vctrl 0.95 V"
if abs(iload_a - 0.2) > 0.002 or abs(iload_b - 3) > 0.03
  echo "ldo: error, the ring loads did not settle to 0.2 and 3 mA"
  quit 1
end

* Loop gain from the closed-loop response
* The feedback input is inside the cell, so the loop is not broken. For a unity-gain follower
* the closed-loop gain is H = T / (1 + T), so T = H / (1 - H).
alter vref_a ac = 1
alter vref_b ac = 1
echo "ldo: loop gain sweep"
ac dec 50 100k 3g
let h_a = v(vring_a) / v(vctrl_a)
let h_b = v(vring_b) / v(vctrl_b)
let t_a = h_a / (1 - h_a)
let t_b = h_b / (1 - h_b)
let tdb_a = db(t_a)
let tdb_b = db(t_b)
let margin_a = 180 + 180 / pi * cph(t_a)
let margin_b = 180 + 180 / pi * cph(t_b)

* Find the first fall of the light-load loop gain through 0 dB
let ugb_a = -1
let pm_a = -999
let k = 1
let n = length(tdb_a)
while k < n
  let d0 = tdb_a[$&k - 1]
  let d1 = tdb_a[$&k]
  if d0 >= 0 and d1 < 0
    let x = d0 / (d0 - d1)
    let f0 = real(frequency[$&k - 1])
    let f1 = real(frequency[$&k])
    let ugb_a = f0 * (f1 / f0) ^ x
    let p0 = margin_a[$&k - 1]
    let p1 = margin_a[$&k]
    let pm_a = p0 + x * (p1 - p0)
    break
  end
  let k = k + 1
end

* Find the first fall of the heavy-load loop gain through 0 dB
let ugb_b = -1
let pm_b = -999
let k = 1
let n = length(tdb_b)
while k < n
  let d0 = tdb_b[$&k - 1]
  let d1 = tdb_b[$&k]
  if d0 >= 0 and d1 < 0
    let x = d0 / (d0 - d1)
    let f0 = real(frequency[$&k - 1])
    let f1 = real(frequency[$&k])
    let ugb_b = f0 * (f1 / f0) ^ x
    let p0 = margin_b[$&k - 1]
    let p1 = margin_b[$&k]
    let pm_b = p0 + x * (p1 - p0)
    break
  end
  let k = k + 1
end

* Print the crossovers that were found
if ugb_a > 0
  let ugb_0p2 = ugb_a / 1e6
  echo "ugb_mhz_0p2ma = $&ugb_0p2"
  echo "pm_deg_0p2ma = $&pm_a"
else
  echo "ldo: error, no crossover found at 0.2 mA"
  quit 1
end
if ugb_b > 0
  let ugb_3 = ugb_b / 1e6
  echo "ugb_mhz_3ma = $&ugb_3"
  echo "pm_deg_3ma = $&pm_b"
else
  echo "ldo: error, no crossover found at 3 mA"
  quit 1
end

* Rail to ring rejection at 1 MHz
alter vref_a ac = 0
alter vref_b ac = 0
alter vsup ac = 1
echo "ldo: supply rejection at 1 MHz"
ac lin 1 1meg 1meg
let psrr_a = -db(v(vring_a) / v(vdd))
let psrr_b = -db(v(vring_b) / v(vdd))
echo "psrr_db_1mhz_0p2ma = $&psrr_a"
echo "psrr_db_1mhz_3ma = $&psrr_b"

* Dropout, where the follower error has grown 20 mV past its value at vmid
echo "ldo: dropout sweep at 3 mA"
dc vref_b 0.95 1.95 2m
let err = v(vctrl_b) - v(vring_b)
let excess = err - err[0] - 0.02
let vsupply = v(vdd)
let vlast = -1
let k = 1
let n = length(excess)
while k < n
  let e0 = excess[$&k - 1]
  let e1 = excess[$&k]
  if e0 < 0 and e1 >= 0
    let x = e0 / (e0 - e1)
    let r0 = v(vring_b)[$&k - 1]
    let r1 = v(vring_b)[$&k]
    let vlast = r0 + x * (r1 - r0)
    break
  end
  let k = k + 1
end
if vlast > 0
  let drop = (vsupply[0] - vlast) * 1e3
  echo "dropout_mv = $&drop"
else
  echo "ldo: error, the follower held to the top of the sweep"
  quit 1
end
.endc
.end
