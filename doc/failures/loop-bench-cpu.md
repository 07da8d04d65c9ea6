# Loop bench over its 25 CPU minutes

## What was seen
The loop bench runs the whole transistor tile at 4 GHz from the logic's preset codes with a
100 ps phase error and reads every loop row from that one run. In the CI run of commit d5e1ab3
(schematic, benches side by side on 8 cores) it took 1928.9, 1907.2 and 1970.7 s of CPU at tt,
ss and ff, against the 1500 s a corner that a bench may take, and its three corners set most of
the rows' 35 minutes of wall time.

| Part (CI, commit d5e1ab3) | tt | ss | ff |
|---|---|---|---|
| bias run (s) | 58.7 | 60.0 | 59.2 |
| blocks for the codes and the model (s) | 159.4 | 156.0 | 155.9 |
| whole-tile Ki calibration, idle and pumped runs (s) | 247.4 | 229.1 | 257.4 |
| open-loop run that places the close (s) | 59.5 | 57.8 | 61.1 |
| closed loop (s) | 1403.8 | 1404.3 | 1436.7 |
| length of the closed loop (ns), settled window from (ns) | 283, 193 | 299, 225 | 283, 201 |

The closed loop ran for a length planned from the model, at least 70 REF cycles, so it went on
for 34 to 50 ns after its settled window had reached the 40 ns that the readings need. The
calibration costs a sixth of the bench and gave the same ICP codes (10, 15 and 9) as the logic's
rule on the model of the blocks at the same corners.

## What was changed
The closed loop now ends once it has settled. The deck saves only the five waves that the
readings need and has no control block, so ngspice in batch mode writes them to its rawfile as
it runs. The bench reads that file every few seconds and stops ngspice at the first REF fall by
which the run holds the 60 errors of the model comparison and a settled window of at least
40 ns. The waves are cut at that time, which gives exactly the waves of a run planned to end
there, because a transient never looks ahead of its own step. A run that has not settled after
100 REF cycles ends there and prints no lock, spur, DJ or power, as before. The model's run
length and the 70-cycle floor (note "Whole loop at ff ended before its settled window") are no
longer used.

The ICP code comes from the logic's calibration rule, the two Ki counts without and with four
REF periods of pump-up at code 8, run on the model of the blocks measured at the corner (the
pump units, CINT and its leak, and the ring tables around the lock VINT). The bench waits for
those blocks instead of running the two whole-tile calibration runs. The open-loop run holds the
pump idle, so it runs at code 8 beside the blocks.

The streamed deck gives the waves of the deck that writes them with `wrdata` at the end. We ran
the first 80 ns of the ff closed-loop deck of commit 16022d8 both ways, with ngspice outside the
bench, side by side on a busy machine. Both gave the same 40268 time points and DIV edges within 1e-7 fs, and took 382.6 and
381.5 s of CPU. Saving only the five waves cut the memory from 521 MB to 20 MB but saved no CPU.

## Figures
`signoff sim signoff/tileclk.toml loop --corner X` on commit 16022d8 (schematic, wire_scale 1),
one corner at a time on a machine that other benches kept busy (load 2 to 7 on 8 cores), so the
CPU figures are not CI's.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, VPRE code, ICP code | 0, 50, 10 | 0, 55, 15 | 1, 54, 9 |
| first error (ps) | 100.17 | 99.62 | 100.66 |
| closed loop: REF cycles, length (ns) | 59, 239 | 66, 267 | 59, 239 |
| settled window: from, length (ns) | 193, 44 | 225, 40 | 193, 44 |
| lock (ns) | 141 | 165 | 77 |
| spur (dBc) | −57.20 | −46.11 | −48.74 |
| DJ (ps) | 0.235 | 0.842 | 0.734 |
| power (mW) | 2.4499 | 2.2598 | 3.0519 |
| model error (% of the first error, 60 cycles) | 12.28 | 29.56 | 12.17 |
| static error (ps) | 0.561 | 1.317 | 0.716 |
| CPU: bias, blocks, open loop, closed loop (s) | 51.4, 145.2, 63.0, 1041.0 | 56.5, 141.0, 54.6, 1116.4 | 60.7, 133.4, 59.5, 1206.2 |
| CPU of the bench (s) | 1300.8 | 1368.6 | 1460.0 |

Lock, the first error, the model error, the codes, the cycle counts and both path signs are
those of the CI run of commit d5e1ab3, and power is within 0.0001 mW. The readings over the
settled window now come from 40 to 44 ns instead of 72 to 88 ns. The spur moved by 0.35, 0.00
and 0.90 dB at tt, ss and ff and DJ by 0.003, 0.009 and 0.057 ps. The window's mean error,
which the static error compares with the model, moved by 0.07, 0.19 and 0.55 ps, because the
loop is still settling by a few tenths of a picosecond inside its 1 ps tolerance. The static
error now reads 0.561, 1.317 and 0.716 ps against 0.627, 1.127 and 1.268 ps. At ff the shorter
run's window starts at 193 ns instead of 201 ns, since the tail's mean follows the tail.

## Still open
The closed loop still costs about 4 CPU seconds a nanosecond at the 2 ps step (note "Whole
transistor loop aborts at a 4 ps step"), and at tt and ff its length is now set by the 60
cycles of the model comparison, at ss by the 40 ns window. The loop closes about 12 ns into
each deck. At the CI run's own rate for each part, the new lengths (251, 279 and 251 ns of
deck against 295, 311 and 295 ns) and the parts that remain put the bench at about 1470, 1530
and 1500 s at tt, ss and ff, so ss may stay over 1500 s in a CI run as busy as that of commit
d5e1ab3. The open-loop run cannot end much earlier, because its second DIV edge comes at
11.9 ns of its 13 ns. The figures above come from a busy machine, and CI's figure a corner
must come from a CI run.

## After the calibration's lower Ki
With the calibration aiming at a DC Ki of 0.008 (note "Phase margin at ss on the whole loop's
own gains"), the 4 GHz run at tt settles after 69 REF cycles and locks in 173 ns, against 60
cycles and 145 ns before, and the bench took 1522.0 s at tt in the CI run of commit 996f7ec,
22 s over its 25 minutes (1426.0 s at ss and 1402.8 s at ff). No attempt on it yet.
