# Trim step and pulse width against temperature

## Case

The inj bench gives these trim steps and pulse widths at the crossings, against 20 to 25 ps for every step and 80 to 150 ps for the width:

| Crossing | lsb_ps (smallest to largest) | width_ps |
|---|---|---|
| slow_cold (ss, 1.71 V, -40 C) | 35.1 (30.4 to 39.0) | 166.5 |
| fast_hot_low (ff, 1.71 V, 105 C) | 16.4 (14.5 to 19.5) | 98.1 |
| ss_rclow (ss, 1.71 V, 105 C, res and cap low) | 21.4 (19.7 to 25.5) | 134.0 |
| ff_rchigh (ff, 1.89 V, -40 C, res and cap high) | 22.4 (20.8 to 24.1) | 100.9 |

The passives crossings repeat the slow and fast corners' steps to 0.01 ps, because the delay line holds no kit resistor or capacitor. Only the replica delay moves there.

## Cause

The step is larger in the cold runs for both processes: 35.1 ps cold against 21.4 ps hot at ss, and 22.4 ps cold against 16.4 ps hot at ff. Process moves it the other way, larger at ss. At the slow corner (ss, hot) and the fast corner (ff, cold) the two effects cancel, and the sizing of A3 and the banks was made on those corners alone. At slow_cold and fast_hot_low they add. The supply was 1.71 V in three of the four runs, so it does not explain the spread by itself. The pulse width comes from a chain of three minimum inverters and is longest at ss, cold and low supply, which no CI corner covers.

## Fix

None is applied, because slitx_inj is not changed in this work. The step needs a compensation that holds against temperature as well as process. The width spreads by 1.70 to 1 over the four crossings, inside the 1.875 to 1 of its budget, so a width chain about 12 % faster would fit (about 147 ps at slow_cold and 86 ps at fast_hot_low, scaled from these runs, not simulated). Both changes must then be run at every corner and at these crossings.
