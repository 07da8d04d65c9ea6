# Settling run's fitted Kp and Ki read low from three start-up effects

The loop bench fits e[k+1] = (1 − Kp)·e[k] − Ki·(e[0] + … + e[k]) − c to the first 60 cycles
of the settling run. In the CI run of commit 4b97e30 (loop bench, schematic, wire_scale 1,
N = 16) that fit gave Kp 0.140, 0.083 and 0.111 at tt, ss and ff against the model's 0.156,
0.104 and 0.168, and Ki 0.0096, 0.0074 and 0.0038 against 0.0095, 0.0082 and 0.0095.

## What was tried
We copied the CI settling decks, cut them to 30 REF cycles after the loop closes and added a
0 V probe between the THCP output and IPROP. From each cycle we read the THCP charge, the
ring cycles that the proportional pulse adds (from the behavioural ring's sense current), and
the VINT step. This measures each path directly, without the fit.

| Corner | Kp, direct | THCP charge gain in the loop | Ki, direct | model Kp, Ki |
|---|---|---|---|---|
| tt | 0.1495 | 74.7 aC/ps | 0.0096 | 0.1562, 0.0095 |
| ss | 0.0981 | 69.6 aC/ps | 0.0081 | 0.1039, 0.0082 |
| ff | 0.1489 | 75.2 aC/ps | 0.0096 | 0.1677, 0.0095 |

The direct Ki agrees with the model within 2% at every corner, and the direct Kp sits 4 to
11% under it (see the note on the THCP stand-in). The fit reads far lower than either.

Some suspects are ruled out by the same runs. The THCP output stays linear in the error up to
the 100 ps step, where it carries about 4 µA against a limit of 14 to 16 µA. The ring's
frequency follows each pulse within about 0.3 ns at both ends, so the pulse keeps the width
that the model gives it. The behavioural ring's gain on IPROP (8.01, 5.64 and 7.92 GHz/mA at
tt, ss and ff) is within 1.2% of two transistor ring runs at the lock point with and without a
10 µA pull.

## Cause
Three things in the settling run are outside the fitted equation.

1. The ring drifts. With the `uic` start, VBN is kicked on the first step and the ring
   follows it through the V2I base current, as in the note on the ring drift after enable.
   Taking the VINT part out of the ring frequency leaves a drift of −1730 + 1620·exp(−t/54 ns)
   ppm at tt, −595 + 594·exp(−t/127 ns) at ss and −2315 + 2010·exp(−t/37 ns) at ff, with t from
   the loop closing. VBN is still 0.20 mV (tt), 0.16 mV (ss) and 0.25 mV (ff) above its final
   level when the loop closes at 12 ns, and falls by half in 25 to 50 ns. The fit has only a
   constant frequency error.
2. The first THCP sample after the loop closes is void. DIV is held until 1 ns before the
   loop closes, so the THCP never sees its end-of-cycle condition and CRAMP charges to VDD.
   Both holds then sample the rail, and the first pulse moves the DIV edge by −0.25, +0.42
   and −1.87 ps at tt, ss and ff instead of 10 to 15 ps. The model and the fit both count a
   proportional kick in cycle 0.
3. The two paths settle at different zeros. The loop ends at e = −7.4 ps (tt), −6.7 ps (ss)
   and −9.8 ps (ff), the zero of the integral path. The THCP's own zero is +4.4, +2.0 and
   +12.6 ps in the loop. A sum of e[k] with no offset of its own cannot hold a settled error.

A per-cycle loop with the direct gains, the measured drift, the void first cycle and the two
zeros rebuilds the settling run within 2.6 ps (tt), 2.2 ps (ss) and 5.1 ps (ff) over 60
cycles, and the same fit on it reads Kp 0.140, 0.084 and 0.102 and Ki 0.0102, 0.0076 and
0.0024, close to the run's own figures. Without the three effects the fit returns the direct
gains exactly. Removing any one of them alone does not bring the fit back. For example,
at ff without the void cycle but with the drift and the zeros the fit gives Ki −0.005.

## Next step
These are properties of the bench and the fit, not of the loop, and they sit in the loop
bench and `measure.loop_gains`. The settling run should close its loop after the VBN kick
has decayed (or start from an operating point), the fit should skip cycle 0, and the settled
error should be taken out before the fit (see the note on the late-closing settling run).
The THCP leaving CRAMP at VDD while DIV is held also reaches the real tile after every
counter restart, so the first proportional correction after a hop is lost. The THCP could
reset its ramp while EN or the divider reset is low.
