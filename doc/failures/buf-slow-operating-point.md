# Operating point at the slow corner

At the slow corner the buf testbench never left its first operating point. Gmin and source stepping failed, and the transient ramp that ngspice falls back on ran for 15 minutes without finishing.

## Cause

Not traced. The operating point holds the ring nodes at their .ic values while every converter sits at its trip point, so the divclk chain and the divider's clock input rest at mid-supply, where the TSPC stages have high-impedance nodes.

## Fix

The deck sets rshunt to 1 TOhm, and the operating point now converges in a few seconds. The shunts carry 1 pA per volt.
