# Pump offset under PFD drive

## Cause

Driven by slitx_pfd at zero skew (100 MHz, icp = 10, vctrl held at 0.95 V), the pump delivered a net -62.6 nA, the charge of -42 ps of Icp per cycle at tt, and -52 ps at fast (schematic, scratch PFD-driven testbench). The bench with kit buffers had shown -1.1 ps at tt, so the fault only appeared with the real driver.

The local dn inverters had a weak PMOS, so the gates of Mdn and Mdnb crossed low. Both NMOS switches were off for tens of picoseconds at each edge, and the sink pulled nsum down by about 50 mV. After the turn-on edge that charge was restored from vctrl, which added down charge. psum rose by about 18 mV in the same way. The result depended on the edge rates of the driver and on the switch sizes. With Mdn and Mdnb driven straight from dn and dnb, the offset at tt was -13 ps with 0.5 um switches, -27 ps with 1 um and -39 ps with 2 um.

Holding the summing nodes alone did not help. A 1 pF capacitor on nsum alone gave +66 ps, on psum alone -55 ps, and on both +38 ps (tt, switches driven straight from the PFD).

## Fix

Every steering switch now has its own local inverter, and the two gates of each pair overlap:

- Mdn and Mdnb are driven from dnb and dn by inverters with a strong PMOS (2/0.15 um) and a weak NMOS (0.42/1 um), so the on-coming NMOS switch turns on before the other one turns off.
- Mup and Mupb are driven from up and upb by inverters with a strong NMOS (1/0.15 um) and a weak PMOS (0.42/0.62 um), which does the same for the PMOS pair.
- A 1 pF MIM capacitor on psum (to vdd) and on nsum (to vss) holds those nodes through the edges.

Without the capacitors, and with a 0.5 um up-side PMOS, the overlapping drivers gave +3 ps at tt but -6 ps at slow and +10 ps at fast (scratch testbench). With the capacitors and a 0.6 um PMOS the scratch testbench gave -0.5, -2.9 and -4.3 ps, and the cp testbench -0.24, -5.2 and +0.32 ps at tt, slow and fast. The PMOS length was then set to 0.62 um, and the cp testbench gives +3.3, -0.6 and +3.5 ps.

The balance is sensitive to the weak device lengths. An up-side PMOS length of 0.5 um gives -18 ps at tt, and 1 um gives +83 ps. Any change to these inverters or to the PFD output stage must be followed by a new run of the cp testbench at every corner.

## Still open

The fix holds at the middle of the window and at icp = 10 only. At tt the offset is +35 ps at vctrl = 0.775 V and -41 ps at 1.125 V, and -26 ps at icp = 5. The icp = 5 result points to a fixed charge of about -0.38 fC per cycle that, at icp = 10, is cancelled by a window difference of about +25 ps. Doubling Mdn and Mdnb to 2 um cut the 1.125 V figure to -18 ps but moved the 0.95 V figure to +18 ps, so the drivers would have to be trimmed again.

A later study with the PFD of the present cell (doc/attempts/pump_balance_offset.md) found that the replica amplifier holds vdum 3 to 14 mV below vctrl, that shorter weak driver devices remove most of the slope below 0.95 V, and that the summing-node capacitors add a fixed down charge. No change tried there met every case at tt and slow.
