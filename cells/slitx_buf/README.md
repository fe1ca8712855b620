# slitx_buf

slitx_buf turns the ring nodes into 1.8 V clocks. Each ring node (p1, p2, p3) feeds its own level converter, and the three converters are identical, so the ring sees the same load on every node. Node 1's converter drives the divider clock (divclk) and, through the bypass mux, the output chain into the chip load at out. The converters on p2 and p3 end in dummy copies of node 1's loads, so their delay and duty match node 1's.

The converter is inverting. divclk rises when p1 falls, which is the edge that the injection pulse pulls in.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| p1, p2, p3 | in | ring nodes, 0 to vring (0.6 to 1.3 V) |
| ref | in | 100 MHz reference, passed to out in bypass |
| bypass | in | high selects ref at out |
| en | in | low holds out low and turns the converters off |
| out | out | buffered clock into 100 fF |
| divclk | out | clock for slitx_div, rises when p1 falls |

## Level converter

You will find the converter drawn three times in the schematic, each inside a dashed frame marked LEVEL CONVERTER. The replica path in slitx_inj must use an exact copy of one frame, with the same device sizes, to keep its delay equal to node 1's.

| Device | Size | Connection |
|---|---|---|
| CC | cap_mim_m3_1, 5 x 5 um (about 50 fF) | p to a |
| I1 | nfet_01v8 0.84/0.15, pfet_01v8 2.6/0.15 | a to b |
| RF1 to RF4 | res_high_po_0p35, four 300 um legs in series (about 1.2 MOhm) | b to a |
| MOFF | nfet_01v8 0.42/0.15, gate convoff | a to vss |
| I2 | nfet_01v8 1.68/0.15, pfet_01v8 5.04/0.15 | b to c |
| I3 | nfet_01v8 1.68/0.15, pfet_01v8 5.0/0.15 | c to conv |

The feedback resistor holds the average of a equal to the average of b, because no DC current flows through the coupling capacitor. The first inverter therefore settles near the duty cycle that makes its output average equal to its trip point, and the trip point is set near vdd/2 by the 3.1:1 width ratio. This pulls the duty toward 50% whatever the ring's own duty, but the shape of the ring waveform still moves it by about 2% (ring drive against pulse drive at tt, below). Mismatch of I1 moves the duty by roughly its trip-point shift divided by vdd.

I2 and I3 are wide for their load (I2's NMOS is four times the minimum width) to keep their offset low. Node b has 100 to 140 ps edges at the slow corner, so a trip-point offset of I2 or I3 becomes tens of picoseconds of duty error, and the feedback around I1 does not see it. At the minimum size, I2 alone moved one mismatch sample's duty by 4.7 % of the period. The output driver's pull-down MO2N is drawn at 3 x 2.5/0.15 um, wider than a 3:1 ratio to its pull-up gives, to take out the converter's nominal duty offset with the ring drive.

The large-signal coupling time constant is about 100 ns at tt. With a 100 MHz square wave on p1, node a droops by 50 mV in a 5 ns half period and divclk keeps 49.7% duty, so the replica switches at mid-swing. In the testbench, with p1 started at its average, the duty settled within 30 ns. From other starting points, allow several time constants after en rises before you measure duty.

The converter input loads the ring with about 10 fF on each node (coupling capacitor in series with the gate of I1, Miller effect included).

The converter needs a ring that swings within a few time constants. On a ring under about 5 MHz, which only the bottom of the control window gives at ss and -40 C, p1 rests at each rail for 60 ns or more, node a drifts back to I1's trip point, b rings about I2's trip point, and divclk switches several times a ring cycle (three on band 1, four on band 7 at 0.6 V). The band search runs at vmid, where the slowest band at that corner runs at about 179 MHz (extracted ring, scratch sweep), so the sequencer never counts those edges, but the oscillator bench does. The converters tried against it are recorded in the attempts on the oscillator bench at slow and cold.

## Enable and bypass

| en | bypass | out | divclk | Converters |
|---|---|---|---|---|
| 1 | 0 | node 1 clock | node 1 clock | on |
| 1 | 1 | ref | held high | off |
| 0 | x | low | held high | off |

A converter is turned off by MOFF, which pulls node a to ground. I1's output then sits at vdd and no crowbar current flows. The mux is two NAND2 legs and a NAND2 merge drawn in transistors with equal rise and fall, and the select levels come from kit standard cells.

## Loads and wiring

divclk is sized for the divider's clock input (5 to 10 fF) plus 50 um of route, which is included in the cell as cw_divclk. The dummy divclk stages on nodes 2 and 3 carry the same wire load and an 8 fF MIM capacitor in place of the divider. Every schematic wire load (cw_*) will be replaced by extraction when the cell is drawn.

## Results

The testbench (bench/buf.sp) drives the cell from slitx_ring on band 1 with injection off, loads divclk with slitx_div at N = 10 and out with a 100 fF MIM capacitor, and drives ref, bypass and en through kit buffers. Three short runs first set the ring supply for 1.0 GHz. Duty cycle, delay, input capacitance and power are then taken over 20 or more whole cycles from 38 ns, bypass is checked from 75 to 95 ns and en from 105 to 115 ns. Duty and delay are time fractions of thresholded waveforms, so the transient step is held at 2 ps.

The buffer's schematic with the ring's extracted layout, nominal devices, `signoff sim signoff/slitx.toml buf --corner X` on the tree of commit 60bbe0b (slow on 39ec01d, whose cells are the same):

| Figure | tt | slow | fast |
|---|---|---|---|
| vring_v (tuned for 1.0 GHz) | 1.034 | 1.165 | 0.919 |
| freq_mhz | 1000 | 1007 | 998 |
| duty_pct | 50.3 | 51.1 | 49.3 |
| duty_divclk_pct | 52.5 | 53.5 | 51.3 |
| delay_ps (p1 falling to divclk rising) | 287 | 350 | 231 |
| cin_ff (one converter input) | 10.3 | 11.1 | 9.4 |
| power_uw (vdd of this cell) | 1391 | 1354 | 1439 |
| power_off_uw (en low) | 12.1 | 10.0 | 14.6 |
| bypass_ok | 1 | 1 | 1 |
| en_ok | 1 | 1 | 1 |

At slow and cold the same bench gives vring_v 1.150, 999.8 MHz, duty 49.6 %, divclk duty 52.5 %, delay 392 ps and cin 10.9 fF (`--corner slow --at temp=-40`). The extracted ring runs near 500 MHz at 0.95 V there, so the tuning runs raise the supply by 0.2 V when a run shows too few rises.

freq_mhz shows what the three tuning runs reached. The duty at out lies within 1 % of 50 % at every corner, because MO2N takes out the converter's offset. divclk is taken ahead of the mux and keeps 1.3 to 3.5 % above 50 %.

The duty cycle depends on the shape of the ring waveform. An earlier version of the testbench drove the nodes from pulse sources through inverters on 0.95 V at exactly 1.0 GHz, and gave 49.8% at tt, 50.6% at slow and 49.6% at fast with the first, narrower I2 and I3.

Under mismatch, the duty bench (bench/duty.py, 16 samples at each corner, injection on, `signoff sim signoff/slitx.toml duty --corner X`, schematic) gave worst cycles of 48.06 to 51.30 % at tt, 48.49 to 52.34 % at slow and 47.47 to 50.25 % at fast. With the first I2 and I3 (0.42/1.26 and 0.84/2.5 um) and MO2N at 3 x 1.68/0.15 um it gave up to 55.54 % at slow. The record of these sizings is in the attempts on the buffered duty under mismatch.
