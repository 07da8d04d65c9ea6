# Ring noise deck stalls on the divider's operating point

## Cause
The device-noise deck holds the eight ring outputs at their levels from one instant of the cycle and runs `.noise` on each output's forcing current. With the divider in the deck, an instant that puts P3 near mid-supply leaves the TSPC stage without a single operating point. Source stepping fails there, ngspice falls back to a transient operating point, and one instant at tt took more than two minutes before we stopped it. The same deck without the divider solved that instant by source stepping in 0.05 s.

## Fix
The noise deck leaves out the divider and the inverter on its Q output. P3 is held by its forcing source, so the divider changes nothing in what the deck measures, and its own noise could reach P3 only through a gate. The buffer inverter on N3 stays. The hand runs were of `ring_noise` at tt (schematic, band 0, VINT 0.3976 V, VBN 0.3227 V) on the code of the commit that adds this note.
