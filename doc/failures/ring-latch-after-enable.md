# Enable pulse does not break the common-mode latch

## Cause
The first enable hold only parted stage 0. While EN is low the V2I is off too, so the other stages float, and once EN returned high the ring fell back into the P = N latch it started from. With EN high the latch is stable, because the keepers draw their current through the starved footers and have little gain.

## Fix
EN low now holds all eight outputs in the pattern a running ring would take from P0 low and N0 high. An enable pulse of 200 ps breaks the latch and the ring oscillates within about 0.9 ns of release. The control logic must pulse the enable when it counts no DIV edges, because the ring will not leave the latch by itself.
