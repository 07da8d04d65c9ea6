# R-2R preset DAC not monotonic with slow transistors and fast passives

## Cause
The first preset DAC was a 6-bit R-2R ladder (R = 550 ohm) driven by CMOS inverters of 64 and 88 fins, with an offset divider on its output. Each 2R leg resistor was cut by 1.1 times the driver resistance at tt, so the leg stayed near 2R at ss and ff. It met the settling row at the three corners, with DNL of 0.12 LSB at tt and 0.17 LSB at ss and ff (vpre bench, schematic, wire_scale 1). The crossing runs moved the driver resistance and the resistors apart, and the leg-to-series ratio went with them. With ss transistors and passives at -20% (0.665 V, 100 C) the DNL reached 1.09 LSB and the smallest step was -0.09 LSB, so the curve was not monotonic. With ff transistors and passives at +20% the DNL was 0.67 LSB. The ladder also drew 1.1 mW at tt while on, because current flows between the legs inside the ladder.

## Fix
The ladder was replaced by binary-weighted legs (1024 ohm for bit 5, doubling for each lower bit) with driver fins scaled by the bit weight, so every leg is the same resistor-plus-driver scaled by its weight and stays binary at any ratio of the two. The same runs give DNL under 0.011 LSB at the three corners and the four crossings, and 0.61 mW at tt while on.
