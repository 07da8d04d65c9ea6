# divm: no DC operating point for the TSPC counter

## Cause

The first divider decks started the transient from an operating point, and ngspice failed to find one at every corner (gmin and source stepping both gave up). With the clock at rest, the output node of every TSPC stage sits between two off transistors and is held by leakage alone, which Newton cannot resolve. A 1 GΩ shunt on every node (`rshunt=1e9`) was enough at tt but still failed at ss.

## Fix

The divider bench now starts from zero with `uic` and ramps the supply over 100 ps, with RST held for at least four CK edges, so no operating point is needed and the counter still starts from a known state. Any deck that includes div2 or divm and runs an operating point will meet the same failure, so it should start the same way or set the dividers' nodes with `.ic`.
