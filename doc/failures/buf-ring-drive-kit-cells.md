# Ring-like drive from kit standard cells

The first buf testbench drove p1, p2 and p3 through sky130_fd_sc_hd__inv_2 cells powered from the 0.95 V ring supply. The nodes moved only 0 to 0.06 V, so the converters saw no clock.

## Cause

The hd standard cells use high-threshold PMOS (pfet_01v8_hvt), which barely turns on at 0.95 V.

## Fix

The ring-like stages were rebuilt from nfet_01v8 and pfet_01v8_lvt, sized so that p1 swung the full ring supply with about 50% duty at 1.0 GHz. The testbench now uses slitx_ring itself. Any stage on vring (the ring, the replica inverter in slitx_inj) must avoid hd cells for the same reason.
