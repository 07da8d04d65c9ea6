# V2I base device kicked the filtered VBN line

In the closed-loop decks the ring slowed by about 0.7% over the first 40 ns with VINT held
constant, so a loop started from a 100 ps phase step ran away before the integral path caught
up.

## Cause

The V2I's 208-fin base device had its gate on VBN, which the bias drives through a 50 kΩ and
1 pF filter. When the V2I is enabled its drain node rises by about 0.23 V, and the gate-drain
charge lifted VBN by about 1 mV. The filter then took some 50 ns to pull VBN back, and with
the base current scaled 52 times and the master mirror behind it, the ring followed.

## Fix

The base device now hangs on a local copy of the VBN diode (a 4-fin device on VBN, a 1:1
PMOS mirror and a 4-fin diode), so VBN sees one small gate. The ring frequency then moved by
0.06% over the same 16 ns of open-loop run at tt.
