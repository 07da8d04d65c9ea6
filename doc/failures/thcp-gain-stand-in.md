# THCP charge gain read on a stand-in for the V2I

The model's Kp takes the THCP charge gain from a characterisation run. That run drove the
ramp from an ideal current through an 8:8 PMOS mirror and loaded IPROP with a 139-fin diode
carrying a fixed 0.45 mA, the size of the V2I master but not its current at the corner.

## What was seen
With a 0 V probe between the THCP output and IPROP in a shortened copy of the CI settling
deck (loop bench, schematic, wire_scale 1, N = 16, cycles 1 to 29), the charge per picosecond
of error was lower than the characterisation's at every corner, and so was its zero.

| Corner | stand-in | in the loop | real V2I and ring | zero: stand-in, loop, real V2I |
|---|---|---|---|---|
| tt | 78.9 aC/ps | 74.7 aC/ps | 75.2 aC/ps | 1.6, 3.3, 3.9 ps |
| ss | 73.7 aC/ps | 69.6 aC/ps | 71.9 aC/ps | −8.1, 1.0, 1.0 ps |
| ff | 80.6 aC/ps | 75.2 aC/ps | 76.3 aC/ps | 5.3, 11.7, 13.3 ps |

IPROP sat at 0.329, 0.289 and 0.376 V on the stand-in against 0.325, 0.279 and 0.364 V in
the loop, and the ramp ran from the V2I's own 7-fin mirror in the loop.

## Fix
The characterisation now runs the THCP into the V2I and the transistor ring at the point's
band and lock VINT, with the ring's div2 and buffer loads, and takes IRAMP from the V2I. The
charge gain then lands within 0.7% (tt), 3.4% (ss) and 1.4% (ff) of the loop's, and the zero
within 1.6 ps. Each THCP run costs about 100 to 115 s of CPU, against 45 s for the
stand-in deck at ss, because the ring runs through its 50 ns. A 4 ps maximum step stopped with "Timestep too
small" at ff, so the runs stay at 2 ps.

The model bench (schematic, wire_scale 1) with this change:

| Corner | Kp over N = 8 to 16 | Kp at N = 16 | bandwidth | least phase margin | cpu_s |
|---|---|---|---|---|---|
| tt | 0.123 to 0.164 | 0.1490 | 8.28 to 9.80 MHz | 58.3 deg | 592 |
| ss | 0.101 to 0.150 | 0.1014 | 7.22 to 9.26 MHz | 54.4 deg | 451 |
| ff | 0.153 to 0.167 | 0.1587 | 9.42 to 9.92 MHz | 64.4 deg | 526 |

Before the change the same bench read Kp 0.129 to 0.172 (tt), 0.104 to 0.154 (ss) and 0.162
to 0.177 (ff). Kp now falls under the specification's 0.127 at tt too (N = 12), and further
under it at ss. The bandwidth and phase margin rows are still met at every corner.

The loop bench at ff (schematic, wire_scale 1) with this change reads model_kp 0.1587 against
the settling run's fitted 0.1107, 30.3% apart (34.0% before), and Ki is unchanged at 59.7%,
since the settling run itself is the same. The model's agreement with the runs moved the
other way: 31.9% on the settling run (24.0% before), 13.9% on the frequency step (9.7%) and
18.1% on the transistor run (23.7%). The THCP zero at ff is now 13.3 ps instead of 5.3 ps, and
two things in the model then show more. The model's integral path settles near e = 0.5 ps,
from the pump's up and down currents alone, while the pump bench reads a zero of −9.1 ps and
the settling run settles at −9.8 ps. The model's frequency step also starts from the lock
VINT without the standing THCP kick, so its VINT trace carries about +0.13 mV of settling
that the run had finished before its step (the model ends at −1.19 mV, the run at −1.32 mV).

## What is left
At N = 16 the model's Kp is now within 0.3% (tt), 3.4% (ss) and 6.6% (ff) of the kick
measured in the settling run. At ff the THCP explains 1.4% of the gap, and the rest is the
ring's gain on IPROP, 8.32 GHz/mA in the model against 7.92 GHz/mA on the behavioural ring.

The model takes that gain as the IPROP share times the band table's slope, and the share
compares the ring pulled by 10 µA with the table interpolated at the same VINT. Two ring runs
at the lock point of the characterisation, one pulled and one not, give the gain directly
from their frequencies:

| Corner | model, share times slope | two runs at one VINT | share from the two runs |
|---|---|---|---|
| tt | 7.93 GHz/mA (4.49 × 1.77) | 7.99 GHz/mA | 4.40 |
| ss | 5.64 GHz/mA (2.68 × 2.11) | 5.63 GHz/mA | 2.74 |
| ff | 8.32 GHz/mA (5.50 × 1.51) | 7.83 GHz/mA | 5.13 |

At ff the table interpolated at the lock point reads IRING 3.7 µA under the unpulled run,
which moves the share by 7%. With the gain from the two runs the model's Kp at N = 16 would be
0.150 (tt), 0.101 (ss) and 0.149 (ff), within 0.4%, 3.1% and 0.2% of the settling run's kick.
The unpulled run at the lock point costs about 5 s of CPU a point.
