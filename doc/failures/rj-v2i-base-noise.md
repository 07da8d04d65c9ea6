# Random jitter set by VBN and the V2I's base, not by the ring

## Cause
The first random-jitter estimate (model bench at tt, ss and ff, whose figures stand in the document Random jitter, section Results) misses the 5 ps of row `rj` at every corner, with the ring itself under 1 ps. Two sources make over 98% of the variance, and both reach the ring's current through the V2I.

- The V2I's own noise referred to VINT is about 45 nV/√Hz white at tt (band 0, VINT 0.3976 V). Its resistors are not the cause: with rloc, rbase and rdeg made noiseless in a hand run of the same deck the figure fell by 5%. The base is a 26-to-1 mirror (nbase, 104 fins) of a local 10 µA chain of four 4-fin devices, so the chain's channel noise reaches the summing node 26 times over.
- VBN carries about 56 nV/√Hz at 1 MHz at tt, falling above the 3.2 MHz pole of the bias's 50 kΩ and 1 pF filter. The same mirror makes a millivolt on VBN move the ring's current 2.78 times as far as a millivolt on VINT (`.noise` gain, an AC run and a DC step agree within 1%), and the ring's gain on VINT at the 4 GHz point is 11.4 GHz/V at tt.

The loop's bandwidth (7 to 10 MHz) sits above the VBN filter's pole, so the loop does not take out the band where VBN's noise is largest.

## Fix
First attempt: a 100 kOhm and 3 pF filter (0.5 MHz) between the local diode and the base's
gate took rj at tt to 5.27 ps (bias 3.32, V2I 3.68 ps, model bench on commit 426a4d8 with the
filter added). At 1 MHz the filter resistor's own thermal noise was then the largest V2I source
(32 nV/rt-Hz referred to VINT, from a `.noise` summary by device), because above its corner
a filter's noise falls as 1/(R C^2), and the corner could go no lower while the base has to
settle within the 4 us bias wait.

Kept: a 1 MOhm and 5 pF filter (32 kHz) with an NMOS switch that shorts it while EN is low, so
the base's gate settles during the bias wait and the filter holds once the ring runs. The model
bench on commit 79f6fee then gave rj = 3.56 ps at tt (V2I 2.95, THCP holds 1.70, ring 0.87, bias
0.24 ps), 2.89 ps at ss and 3.47 ps at ff, with
every model row met and within 0.01 of its figure before, except the hop figures, which moved
by the sweep's own spread (hop_min_period 96.70 to 97.88%, hop_settle 0.276 to 0.328 us).
