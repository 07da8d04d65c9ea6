# THCP offset and gain at ss with the real bias

## What was tried
The OTA had a 20-fin PMOS pair, 16-fin NMOS loads at l=80n, a 3-fin common-mode diode and a 12-fin dump diode. The thcp bench was changed to make VBN from the bias cell's own unit current, which is 14.9 µA at ss instead of 10 µA.

## What was seen
The thcp bench at ss (schematic, wire_scale = 1) read a zero offset of 29.2 ps at N = 16, against 14.0 ps with the ideal 10 µA. The ratio of charge gain to ramp slope, which is G times the pulse width, was only 0.95 of its tt value, while a pair in weak inversion on a 1.5 times larger tail would give about 1.19 of it.

## Cause
The larger tail at ss lifts the NMOS mirror diode to 0.32 V, 40 mV above the IPROP level, and the denser common-mode diode pulls the pair's gates down to 0.15 V. The pair is then left with about 0.12 V across it and runs close to triode, which lowers its gm and turns the level difference into a standing current of 1.8 µA.

## Fix
The common-mode diode has 5 fins, which lifts the gates to 0.22 V at ss, the pair has 80 fins and the loads 28. This brought G at ss to 0.99 of tt in a DC run of the OTA, but the thcp bench then read offsets of −15.7 ps at tt and −23.5 ps at ss. The larger pair adds capacitance on the output node, and the dump diode sat well below the IPROP level of the master near 0.45 mA, so the output node carried a charge step into IPROP at every gate. With the dump diode at 18 fins short thcp runs of ±100 ps read −6.4 ps at tt and −11.4 ps at ss, and at 26 fins +0.9 ps and −1.6 ps, which was kept. With the 18-fin tail and the bench's ramp current lowered to 25 µA, near the V2I's IRAMP at 4 GHz, the thcp bench reads 0.77 ps at tt, −7.31 ps at ss and 4.30 ps at ff at N = 16.
