# Extra down unit idling into vdum

The first build of the dnx path in slitx_cp steered its unit current into vdum while dnx was low, as the up and down currents are steered there while they are off. The cp bench at tt then read a charge offset under slitx_pfd drive of -7.17 ps against +3.26 ps for the same deck with the idle current drawn from vdd (schematic, scratch copies of the cp bench's run folder, fast ngspice).

## Cause

The 1.5 uA that the idle unit draws from vdum all the time is an extra load on the replica amplifier. vdum then settles a few millivolts away from vctrl, and every steering edge of the PFD-driven pump shares charge between the two, which moved the pump's balance by about 10 ps. The pump's balance rests on the 0.62 um pull-up length of its up-side drivers and cannot take a shift of that size.

A second build drew the idle current from vmid, which sits near vctrl's lock point. It kept the balance (+3.26 ps at tt), but the steady load on the vmid buffer lengthened the preset charge of the bias bench at tt from 2.32 to 2.40 us, a row that is already over its budget (scratch copy of the bias bench's run folder with only the idle path changed).

## Fix

The idle current is drawn from vdd, which loads neither the replica amplifier nor the vmid buffer. The unit's drain then rests about 0.2 V above vctrl and gives up that charge into vctrl when dnx rises, so the rising edge's charge grows by about 0.4 fC at tt. That is small against the 10 fC that would move vctrl by 0.1 mV.
