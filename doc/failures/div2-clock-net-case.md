# div2 clock buffer shorted back onto its input

## Cause
The buffered clock inside div2 was named `ck`, and ngspice reads node names without regard to case, so it was the same net as the port `CK`. The second buffer inverter then drove the ring output, making a latch on P3. At ss, bands 13 to 15 (1.3 to 1.4 GHz) gave Q at twice or four times the expected rate.

## Fix
The internal clock nets were renamed `clkn` and `clk`. div2 now agrees with the ring within 0.06% at every band and corner, and internal names in our blocks never differ from a port by case alone.
