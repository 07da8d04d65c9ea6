# THCP zero offset from the output and mirror levels

## Cause
The NMOS mirror diode of the OTA sits at an NMOS gate voltage, while the output sits at the IPROP level, which is VDD less a PMOS gate voltage. The two move apart with supply and temperature (50 mV at ss, -50 mV at ff), and the pair and the mirror turn that into a standing output current. At ss the tail sat only 0.1 V above the mirror diode, so the mirror side of the pair was near triode and the thcp bench (ss, schematic, wire_scale = 1) read a 23 ps zero offset.

## Fix
The common-mode diode was made less dense, which lifts the tail and gives the pair about 0.15 V at ss, and the mirror devices were made 80 nm long. The offset at ss fell from 23 ps to 14 ps at N = 16, while tt stays under 1 ps. The remainder is a standing OTA offset, which the autozero will store while the output is on the dump node, because the dump node is built to sit at the IPROP level.
