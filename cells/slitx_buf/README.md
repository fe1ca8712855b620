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
| I2 | nfet_01v8 0.42/0.15, pfet_01v8 1.26/0.15 | b to c |
| I3 | nfet_01v8 0.84/0.15, pfet_01v8 2.5/0.15 | c to conv |

The feedback resistor holds the average of a equal to the average of b, because no DC current flows through the coupling capacitor. The first inverter therefore settles near the duty cycle that makes its output average equal to its trip point, and the trip point is set near vdd/2 by the 3.1:1 width ratio. This pulls the duty toward 50% whatever the ring's own duty, but the shape of the ring waveform still moves it by about 2% (ring drive against pulse drive at tt, below). Mismatch of I1 moves the duty by roughly its trip-point shift divided by vdd.

The large-signal coupling time constant is about 100 ns at tt. With a 100 MHz square wave on p1, node a droops by 50 mV in a 5 ns half period and divclk keeps 49.7% duty, so the replica switches at mid-swing. In the testbench, with p1 started at its average, the duty settled within 30 ns. From other starting points, allow several time constants after en rises before you measure duty.

The converter input loads the ring with about 10 fF on each node (coupling capacitor in series with the gate of I1, Miller effect included).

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

Schematic, nominal devices, signoff sim of bench buf:

| Figure | tt | slow | fast |
|---|---|---|---|
| vring_v (tuned for 1.0 GHz) | 0.955 | 1.064 | 0.851 |
| freq_mhz | 1002 | 1003 | 984 |
| duty_pct | 51.7 | 52.8 | 50.4 |
| duty_divclk_pct | 51.6 | 52.0 | 50.8 |
| delay_ps (p1 falling to divclk rising) | 293 | 375 | 230 |
| cin_ff (one converter input) | 10.3 | 11.3 | 9.4 |
| power_uw (vdd of this cell) | 1214 | 1180 | 1237 |
| power_off_uw (en low) | 12.0 | 10.1 | 14.8 |
| bypass_ok | 1 | 1 | 1 |
| en_ok | 1 | 1 | 1 |

The fast column was run before the deck gained its rshunt option, and is otherwise from the same deck. freq_mhz shows what the three tuning runs reached.

With the ring drive the duty sits above 50% at every corner, by 2.8% at slow. A mismatch spread like the one below would leave little margin to the 54% limit at slow, so the offset should come down before the duty bench is run with mismatch.

The duty cycle depends on the shape of the ring waveform. An earlier version of the testbench drove the nodes from pulse sources through inverters on 0.95 V at exactly 1.0 GHz, and gave 49.8% at tt, 50.6% at slow and 49.6% at fast. With mismatch on (scratch runs of that version, 5 ps step, 3 samples at tt and fast and 8 at slow) the duty stayed between 49.0% and 52.0%. Mismatch has not been run with the ring drive. The duty bench, with injection on, is the one that the limit applies to.

