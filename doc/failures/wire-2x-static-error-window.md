# Static error at tt and ff read before the loop settles with doubled wire loads

## What was seen
In `make margins` on commit 73783b7 (loop bench, schematic, tt, wire_scale 2) `static_error`
read 2.592 ps against 2 ps. The run's settled window (193 to 237 ns, REF cycles 48 to 59) has
a mean error of 6.031 ps, and the model's error 1000 cycles after a start in lock is 3.438 ps.
In the CI run of commit e13e0e3 (wire_scale 1) the same figures were 1.773 and 1.212 ps, so the
row read 0.561 ps.

The errors in `loop_errors.csv` and the model from the same start in `model_loop.csv` show what
the window holds:

| REF cycle | 48 | 51 | 54 | 57 | 59 |
|---|---|---|---|---|---|
| whole transistor loop (ps) | 5.17 | 6.07 | 6.34 | 6.20 | 5.98 |
| model from the same start (ps) | 4.41 | 5.79 | 6.47 | 6.65 | 6.59 |

The loop crosses zero at cycle 42 and the integral path carries it over its final value. The
window lies on the top of that overshoot, where the errors stay within 1.17 ps of each other
for 44 ns, and the error is still falling by 0.09 ps a cycle at the end. Over the same twelve
cycles the model's mean is 6.042 ps, 0.012 ps from the loop's, and no cycle differs by more than
0.76 ps.

At ff the rerun of `make margins` on commit 3c0638a (10 µs leak hold, so the ff benches ran)
read 3.635 ps against 2 ps. The loop locked in 173 ns and its window (217 to 257 ns, cycles 54 to
63) had a mean of 2.914 ps, still rising by about 0.25 ps a cycle, where the model's settled
error is −0.721 ps. There the model from the same start reads 5.70 and 5.91 ps at cycles 54 and
57 against the loop's 2.15 and 2.87 ps, so at ff the two also part on the slow tail. The tt
figures of that rerun are those above.

## Cause
The row compares two different things. The loop bench stops the closed loop once its errors
have stayed within 1 ps of their mean for 40 ns, which the slow return of the integral path
meets at the top of its overshoot, and the model's figure is its fully settled error. The model
and the transistors agree on that stretch. With doubled wire loads the pump's zero offset at the
4 GHz point rises from 1.21 to 3.44 ps (model bench, tt). The errors of the CI run at wire_scale 1
were not read here, so how far its window sat from its final value is not known.

## Fix
The fix belongs in the bench, not the circuit: either compare the run's window mean with the
model's mean over the same cycles from the same start (0.012 ps here), or accept a window only
when its errors show no trend, which runs the loop longer. Both change a CI bench and the row's
definition, and the loop bench's CPU is already over its budget after three attempts
(`loop_cpu`), so neither was made here. The loop itself locks in 149 ns and gives −50.73 dBc,
0.530 ps of DJ and 2.475 mW at this corner.
