# Replica edge late against the injected ring edge

The first alignment runs of the whole core at tt (pump held, injection on, vctrl at the core's 1.0 GHz point, band 1) gave a divider-to-reference skew of -169, -147, -124, -104, -87, -75, -74 and -73 ps for trim codes 0 to 7. The skew never changed sign, so no trim code could align the injection with the loop.

## Cause

The replica path assumes that node 1 falls one ring-stage delay after the leading edge of the injection pulse. In the core the injected edge sits about 85 ps earlier than that, and the replica, with its delay line at the middle code, made refd that much too late. Above code 4 the skew also flattens, because a later pulse no longer moves the edge it locks.

## Fix

The replica's delay line is fixed at code 0 instead of code 4, which makes refd 85 ps earlier. Scratch alignment runs then gave -84, -62, -39 and -19 ps for codes 0 to 3, and the `align` bench of that time reported the whole sweep. The scratch runs were made without signoff's ngspice start-up lines, and without `ngbehavior=hsa` the ring runs about 2.3 % slower at tt (band 0 at 0.95 V: 1449 against 1484 MHz), so they placed the ring edges differently. The design review traced the difference to those lines, not to the corner models, and scratch runs now take the same start-up lines (bench/simrun.py). Under signoff, the loop bench's alignment with the replica at code 0 still gave no sign change at tt (-122 to -81 ps over codes 0 to 7, band 1) or at fast (-340 to -198 ps, band 2), while at slow (band 0) the skew crosses zero between codes 5 and 6. This is not mended: the replica and the injection path disagree by 80 to 340 ps depending on corner and band, which is more than the trim's range, and the cause needs a study of where the injected edge sits against the pulse in each band. The case stays open in signoff/pending.
