# Random jitter set by VBN and the V2I's base, not by the ring

## Cause
The first random-jitter estimate (model bench at tt, ss and ff, whose figures stand in the document Random jitter, section Results) misses the 5 ps of row `rj` at every corner, with the ring itself under 1 ps. Two sources make over 98% of the variance, and both reach the ring's current through the V2I.

- The V2I's own noise referred to VINT is about 45 nV/√Hz white at tt (band 0, VINT 0.3976 V). Its resistors are not the cause: with rloc, rbase and rdeg made noiseless in a hand run of the same deck the figure fell by 5%. The base is a 26-to-1 mirror (nbase, 104 fins) of a local 10 µA chain of four 4-fin devices, so the chain's channel noise reaches the summing node 26 times over.
- VBN carries about 56 nV/√Hz at 1 MHz at tt, falling above the 3.2 MHz pole of the bias's 50 kΩ and 1 pF filter. The same mirror makes a millivolt on VBN move the ring's current 2.78 times as far as a millivolt on VINT (`.noise` gain, an AC run and a DC step agree within 1%), and the ring's gain on VINT at the 4 GHz point is 11.4 GHz/V at tt.

The loop's bandwidth (7 to 10 MHz) sits above the VBN filter's pole, so the loop does not take out the band where VBN's noise is largest.

## Fix
Not made yet. The base's gate (loc_n) needs a filter well below the loop's bandwidth, or the base a lower mirror ratio from a wider chain at a higher current, and VBN a filter pole well under 1 MHz where it feeds the V2I. The THCP's holds (1.2 to 1.5 ps) would then lead, as the design review expected (DR-40).
