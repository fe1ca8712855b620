# Pump steering stack

## Cause

The first cut put the en switch in series with the vctrl path only (psum to Mupen to Mup to vctrl), while the dummy path had a single switch. The switches run near saturation, because their gates swing rail to rail and their sources sit near vctrl, so psum settled about 30 mV lower on the dummy path than on the vctrl path. Each up pulse had to recharge psum before the full current reached vctrl. With both pumps pulsed together for 0.5 ns, the net charge was worth 83 ps of offset at tt (schematic, bench/cp.sp).

## Fix

Both paths now carry an identical en switch (Mupbe, Mdnbe on the dummy side), so psum and nsum stay put when the current changes path. The offset fell to 48 ps. The rest was a window mismatch, described in cp-balance-window.md.
