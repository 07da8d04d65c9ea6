# THCP NMOS input pair starved of headroom at ss

## Cause
An NMOS pair with a PMOS mirror load was tried so that the load diode would sit at the IPROP level. At ss the IPROP node is only about 0.24 V, and the tail and the pair must share it, so the pair ran with 0.11 V across it at 100 °C and lost half its gm. The thcp bench (ss, schematic, wire_scale = 1) read 0.078 fC/ps at N = 16.

## Fix
We went back to the PMOS pair, whose source sits near VDD, with the NMOS mirror as the only device under the output. The OTA input common mode is now set by a PMOS diode from VDD, so it follows the supply and leaves both the tail and the pair in saturation at every corner.
