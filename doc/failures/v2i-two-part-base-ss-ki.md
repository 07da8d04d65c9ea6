# Two-part V2I base takes Ki and phase margin out of their windows at ss

## What was tried
The V2I's base was split in two. A 40-fin device on 390 Ω mirrors the bias unit at ten times
the local diode (about 0.1 mA at tt) and rises with it, and a 24-fin device has its gate lifted by
a copy of the unit into a diode and 26 kΩ towards the zero-temperature-coefficient point (about
0.4 mA at tt). The VINT device kept 154 fins on 450 Ω. The part that holds over temperature carries
the slow corner at 0 °C, and the part that follows the unit gives ss the rise it had at 100 °C.
RB of the preset DAC went from 560 to 572 Ω (`model-lock-span-beside-inner-code.md`).

## What was seen
In a DC sweep of the V2I into the ring's headers (hand decks, schematic), the header current at a
fixed VINT from 0.2 to 0.45 V rose +3.5 to +12.4% from 0 to 100 °C at tt, −0.9 to +4.6% at ss and
+14.4 to +32.8% at ff, against +18.5 to +45.1%, +12.1 to +33.8% and +19.9 to +52.8% for the V2I as
built.

| Run (schematic) | Figure | Value |
|---|---|---|
| osc bench, ss | `reach_high` | 4.4272 GHz |
| osc bench, ss and 0 °C (`--at temp=0`) | `reach_high` | 4.5704 GHz |
| model bench, ff | `kp_max`, `kp_min` | 0.1804, 0.1378 |
| model bench, ff | bandwidth, phase margin | 8.949 to 10.465 MHz, 61.06 deg |
| model bench, ss | `ki_min` | 0.00588 (N = 14) |
| model bench, ss | phase margin | 44.42 deg (N = 8) |
| model bench, ss | `kp_min` | 0.0743 (N = 8) |

The drift bench at tt (`signoff sim signoff/tileclk.toml drift --corner tt`, schematic) gave points
found at 0 °C running +4.56 to +5.51% fast at 100 °C, and points found at 100 °C running −3.32 to
−6.44% slow at 0 °C.

Every row of the model bench at ff stayed met. At ss the calibration stored ICP code 15, the top
code, at every N, and Ki still fell under 0.008 at N = 8, 12, 14 and 16. The IPROP share at ss fell
to 2.66 to 3.14.

## Cause
At the upper inner code the V2I at ss carries 14% more current at 100 °C and 33% more at 0 °C
than before (DC sweep), so the master's gate-source voltage leaves 0.164 V on the summing node at ss, against 0.188 V before (DC, VINT at
code 55). The VINT device keeps only 71 mV across it and leaves saturation. Its gain on VINT,
taken against the larger current, falls, so Ki does too, and the devices on the summing node take
more of IPROP, so Kp falls and the phase margin with it.

## What stands
The V2I and the preset DAC went back to the sizes they had before, so every row met before stays met
and `reach_high` stays a measured miss.

## Next step
The slow corner needs its current from VINT rather than from the base. Two ways are open: more
headroom on the summing node (a wider master, with the ring's headers, the VCN mirror and the
ramp mirror scaled with it so the mirror ratios hold), or a preset DAC whose window follows a
reference rather than VDD, which raises the inner codes at ss and lowers them at ff.
