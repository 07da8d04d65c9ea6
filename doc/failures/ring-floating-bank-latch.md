# Ring settles in the common-mode latch with a floating band bank

## Cause
The first band bank put each capacitor pair in series between P and N of a stage, with the switch in the middle. That capacitance only loads the differential mode, so the common mode ran faster than the differential mode and the ring fell into the P = N latch about 1 ns after EN rose.

## Fix
Every band capacitor now goes from its own output to a switch to VSS, so both modes see the same load. The ring starts differential from EN at every band and corner in the osc bench.
