# Settling run closed after the bias has settled

The note on the settling fit's start-up effects traces the low Kp and Ki of the settling run
to the ring drift after the `uic` start, the void first THCP sample and the two paths' zeros.
Here we check that the fit agrees with the model once the drift is gone.

## What was tried
We took the CI settling decks (loop bench, schematic, wire_scale 1, N = 16) and moved DIV_RST,
PRE, PFD_CLR and EN_LOOP 75 REF periods (300 ns) later, so the loop closes after the VBN kick
has decayed, and ran 80 cycles. The tt deck stopped with "Timestep too small" at 473 ns at a
4 ps step and was run again at 3 ps, as the bench does. The ring part that does not follow
VINT then moves by 31 ppm (tt), at most 45 ppm (ss) and 24 ppm (ff) over the 60 fitted
cycles, against 1600 ppm (tt) and 2400 ppm (ff) over the first 30 cycles when the loop
closes at 12 ns.

The fit was run three ways: as the bench runs it, from cycle 1 with the error of cycles 60 to
79 taken off first, and from cycle 1 with a fourth term that gives the integral path its own
zero. The direct figures are the ring cycles added by each proportional pulse and the VINT
step of each cycle at the corner's measured gain on VINT, against the error.

| Corner | bench fit Kp, Ki | cycle 1 on, settled error off | with an integral zero | direct | model bench, N = 16 |
|---|---|---|---|---|---|
| tt | 0.115, 0.0067 | 0.146, 0.0095 | 0.147, 0.0099 | 0.147, 0.0096 | 0.149, 0.0095 |
| ss | 0.074, 0.0068 | 0.093, 0.0075 | 0.101, 0.0095 | 0.097, 0.0081 | 0.101, 0.0082 |
| ff | 0.084, 0.0079 | 0.151, 0.0114 | 0.146, 0.0108 | 0.146, 0.0098 | 0.159, 0.0095 |

The model column has the THCP characterised on the real V2I and ring.

## What was seen
At tt the fit from cycle 1 with the settled error off is within 1.8% (Kp) and 0.4% (Ki) of
the model bench. At ss the error is still moving by 0.16 ps a cycle at cycle 79, so the
settled error is not known well enough, and Kp and Ki read 8% low. At ff Kp reads 4.6% low
and Ki 20% high, and the fit with an integral zero moves Ki by 5% and Kp by 3%, so Ki is
poorly held by 60 cycles of this shape. The bench's own fit reads lower than before (0.084
at ff), because the preset code now starts a ring that has already drifted by 0.04 to 0.22%,
and that larger frequency error enters through the void first cycle.

## Next step
Closing late removes the largest effect, but the fit still depends on where the settled
error is taken and on Ki, which 60 cycles hold poorly. The loop bench could read Kp and Ki of
the settling run per path, from the proportional kick and the VINT step of each cycle, which
agree with the model within 2% at tt, 4.4% at ss and 8.2% at ff. At ff the remainder is the
ring's gain on IPROP (see the note on the THCP stand-in). A run 300 ns longer costs about
330 to 440 s of CPU a corner, so it needs the operating-point start of the tile deck rather
than a longer run.
