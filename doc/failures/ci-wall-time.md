# CI over its 30 minutes on 8 cores

## What is seen
Every whole run of `.ci/run` on a clean clone has taken longer than the 30-minute aim, and
most have spent more than the 200 CPU minutes that the budget allows. The benches run side by
side, so the loop bench at ff, whose settling run must use a 2 ps step, sets the wall time of
the rows, and the planted faults rerun the model, osc and logic benches after the rows.

| Run | Wall time | CPU (benches' `cpu_s`) | What changed before it |
|---|---|---|---|
| commit 4b97e30 | 54 min 19 s | 217 min | first run with the model, the logic and the split loop bench |
| commit 91e80eb | 53 min 18 s | 201 min | tile decks from a solved operating point, pump and THCP runs side by side, osc bench 2.5 times cheaper |
| commit 66ef50c | 40 min 55 s | 208 min | settling run on the ring line through the preset and started beside the trim, codes returned before the THCP and pump runs end, bands, lock points, THCP halves and cocotb cases side by side, operating points without gmin steps, THCP characterised into the ring's headers and footers |
| commit 92c096f | 54 min 59 s | 317 min | the transistor run covers a 35 ps step and its locked part, the calibration makes an idle and a pumped run, the hop bench is new, the osc bench reads the reach through the DAC |
| commit c6a3daf | 73 min 59 s | 351 min (441 of user time) | the hop bench's third hop (2.0 to 2.5 GHz) and the two-step band change, a logic case more; circuits and loop code as in 92c096f |
| commit e6bcf06 | 69 min 58 s | 340 min (429 of user time) | pump with unit legs and split UP and DN switches; the settling run at tt also runs at 2 ps |
| commit d16ac68 | 71 min 29 s | 350 min (432 of user time) | preset released late with dummies on VINT, the vpre settling decks release PRE; the main job at nice 10 beside the last four minutes |
| commit cb11d58, alone on the machine | 29 min 21 s | 180 min of user time | as d16ac68; the runs above it were taken beside other runs and cost 30 to 140% more |
| commit d5e1ab3, alone on the machine | 43 min 27 s | 211 min (255 of user time) | the whole transistor loop in the loop bench at every corner, the hop through its closing, the pump zero at every point, the leak in lock |

## Attempts since
- The osc bench measures the two ends of the tuning window as two sweeps side by side, with the
  latch run beside them (2.6 instead of 4 to 7 minutes at tt), and the loop bench runs what its
  settling run does not wait on at a lower priority (loop at ff in 22.6 minutes beside one
  other bench).
- The frequency step moved into a deck of its own beside the settling run
  (`settle-split-frequency-step.md`). It was not in lock when the step came, so the split was
  taken out.

- The run of commit c6a3daf took 57.9 minutes for the rows and 14.4 for the faults. The loop
  bench took 3425, 3600 and 4640 s of CPU at tt, ss and ff against 2456, 2544 and 3293 s in the
  run of 92c096f on the same circuits and loop code, and its ff settling run 2184 s against
  1468 s, while the hop bench beside it took about 1150 s a corner against about 585 s. The
  rows' CPU rose from 249 to 351 minutes. The hop bench and the logic bench account for about
  32 minutes of that, and the loop bench for 56 minutes on unchanged code, which is the cost of
  each of its runs with every core busy beside the heavier hop bench.

## Cause
With every core busy a run costs 30 to 45% more CPU than alone, so the rows need about 20
minutes for their CPU alone, and the ff settling run (330 ns of lock and a 32-cycle frequency
step at 2 ps) sets them near 30. The faults add about 10 minutes after the rows. Each matched
leg built from repeated devices and each new bench adds to both, and neither can be taken out
without weakening the design or the checks.

The run of commit d5e1ab3 took 35.1 minutes for the rows and 7.6 for the faults. Its three
loop bench corners set the rows' wall time (1907 to 1971 s of CPU each, of which 1404 to 1437 s
is the closed loop), and the hop bench through its closing took 1190 to 1238 s a corner.

## The run of commit e13e0e3
With the loop bench's closed loop stopped once it has settled and its ICP code taken from the
blocks, `.ci/run` on a clean clone of commit e13e0e3, alone on the machine with an empty HOME,
passed in 39 min 20 s (rows 30.7 minutes, faults 7.8) and 245 CPU minutes of user time, read
from the machine's counters over the run. The loop bench took 1521 to 1604 s a corner and the
hop bench 1392 to 1406 s, both above what they took one corner at a time beside other jobs
(1301 to 1460 s and 1182 to 1287 s), because the run's own benches kept 9 to 15 processes on
the 8 cores in its first minutes.

## The run of commit aa7d084
The mismatch bench joined the rows. `.ci/run` on a clean clone of commit aa7d084, alone on the
machine with an empty HOME, ended `SIGNOFF OPEN` in 40 min 21 s (rows 32.2 minutes, faults 7.3)
and 266 CPU minutes of user time. By the benches' `cpu_s` the rows took 222 CPU minutes, of
which the mismatch bench took 24 (478 to 492 s a corner), the loop bench 78 (1486 to 1611 s)
and the hop bench 70 (1373 to 1431 s). The loop bench still sets the wall time of the rows, so
the mismatch bench, whose corners end within ten minutes, added CPU but little wall time.

## The run of commit 01179b2
The flow bench and its fault, the random-jitter runs in the model bench and the range rows at 0
and 100 °C joined. `.ci/run` on a clean clone of commit 01179b2, alone on the machine with an
empty HOME, ended `SIGNOFF OPEN` in 44 min 25 s (rows 32.7 minutes, faults 10.8) and 311 CPU
minutes of user time. By the benches' `cpu_s` the rows took 239 CPU minutes: loop 72 (1416 to
1480 s a corner, now within its 25 minutes), hop 63 (1230 to 1289 s), model 26, mismatch 25,
osc 22 over nine runs, logic 10 and flow 10. The faults grew from 7.3 to 10.8 minutes, because
the band-bit fault now reruns the osc bench at both temperatures of every corner and the flow's
fault runs the whole flow again. An earlier run of commit f0b7002 took 40 min 39 s and 289 CPU
minutes, and failed only because the CRAMP slip's model bench at ff stopped in its THCP noise
deck (note "THCP noise deck without a unique operating point").

## The run of commit 996f7ec
The `loop_n14` bench joined, the whole transistor loop at 3.5 GHz for the phase margin of the
loop's own gains, and the calibration's lower Ki made the 4 GHz run at tt settle later (69 REF
cycles). `.ci/run` on a clean clone of commit 996f7ec, alone on the machine with an empty HOME,
ended `SIGNOFF OPEN` in 59 min 4 s (rows 45.5 minutes, faults 12.6) and 392 CPU minutes of user
time. By the benches' `cpu_s` the rows took 310 CPU minutes: loop 73 (1403 to 1522 s a corner,
tt over its 25 minutes), loop_n14 66 (1314 to 1339 s), hop 55, model 29, mismatch 27, osc 25,
flow 13, logic 10, vpre 8 and bias 4. The two whole-loop benches of a corner run side by side
with the hop bench, so the rows' wall time grew by about 13 minutes.
