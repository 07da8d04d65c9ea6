# THCP charge gain 40% low with a small input pair

## Cause
The first OTA had a 6-fin PMOS pair (l=40n) at 15 uA a side, which sits in moderate inversion with a gm/Id near 11. The thcp bench (tt, schematic, wire_scale = 1) read 0.097 fC/ps at N = 16 against the 0.155 fC/ps that Kp needs.

## Fix
The pair was widened to 20 fins, which puts it in weak inversion at the same tail current. The same bench now reads 0.153 fC/ps, and the 30 uA tail still bounds the output.
