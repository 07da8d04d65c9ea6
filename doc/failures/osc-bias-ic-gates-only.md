# Bias start from the core gates alone runs the start-up again

## What was tried
To skip the 370 ns start-up in the osc bench's bias run, we started the same deck with
`.ic v(xbias.gatep)=0.4 v(xbias.gaten)=0.3` and ran it for 600 ns instead of 1 us (tt,
schematic, wire_scale = 1, 5 ps maximum step). The unit current was averaged over the last
25 REF cycles as before and compared with the 1 us run from power-up (9.9483 uA).

## What was seen
The current fell to about 3 uA in the first 200 ns, the kick node rose to 87 mV, and the cell
then went through its start-up. After 600 ns the average was still 0.19% low, against the
0.1% that the shorter run must hold.

## Cause
The operating point that ngspice solves with only the two gates held leaves the core source
(`xbias.src`) floating on its 2 pF, so it settles near the gate voltage less a threshold and
the 4-fin device carries no current. Released from there, the core falls back towards its
off state.

## Fix
The start also holds the core source at 0 V, with both gates at VDD/2. The core then
conducts from the first step. It rings for a few hundred nanoseconds, so the run stays at
600 ns and the bench checks that the average has settled before it uses it.
