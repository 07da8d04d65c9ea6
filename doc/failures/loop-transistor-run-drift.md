# Transistor run started in lock drifts out of the lock tolerance

## What was tried
The loop bench trims VINT on the whole transistor deck until the open-loop ring frequency,
read over the 4.5 ns before the loop would close, is within 100 ppm of 4 GHz. It then closes
the loop with DIV about 12 ps late and runs for 12 REF cycles, and reads spur, DJ and power
from the part where every REF edge is within 10 ps of its DIV edge.

## What was seen
At tt (loop bench, schematic, wire_scale = 1) the trim needed two runs and ended 18 ppm low.
The loop closed with e[0] = 10.9 ps. The error fell to 7.9 ps by the fourth cycle and then
grew by about 1 ps a cycle to 15.4 ps at the end, so the run has no locked part and prints
no spur, DJ or power. The ring ran at 3.99997 GHz just before the loop closed, and at
3.99907 GHz 40 ns later, although VINT had risen by 0.3 mV (about +470 ppm at the measured
6.19 GHz/V). With VINT held the ring slows by roughly 700 ppm over the run.

The count and both signs are right in this run: 16 ring cycles in every one of the 12 DIV
periods, VINT rises by 1.76 uV for each picosecond of late DIV (ICP code 8 on CINT gives
about 1.6 uV/ps), and the ring period is 25 fs shorter while the proportional pulse is on
for each picosecond of late DIV.

The ss and ff runs of the same bench show the same shape. At ss e[k] went from 13.1 ps to
21.4 ps over 11 cycles, and at ff from -0.9 ps to 28.5 ps. Every run counted 16 ring cycles
in each DIV period and moved both paths the right way.

## Cause
The ring is still slowing from its enable, as in design review item DR-25. The trim reads
the frequency a few nanoseconds after enable, and the integral path cannot follow a drift of
this size within 48 ns.

The enable bench later showed that the drift is no property of the ring. The decks start with
`uic`, so the internal drain nodes of every BSIM-CMG device start at 0 V, and their charge
kicks VBN by about 0.2 mV on the first step. VBN recovers through the bias filter in about
50 ns, with a tail of about 400 ns, and the ring follows it at about 1.2% a millivolt
(doc/failures/ring-enable-drift-uic.md).

A start from the operating point with the `.ic` nodes held, which removes the kick in the
enable bench, was tried on the whole tile deck at tt. The operating point did not converge:
dynamic and true gmin stepping failed on singular internal nodes of the pump and THCP
devices, and source stepping followed.

## Fix
The operating point of the whole tile does converge with a 10 GΩ shunt on every node
(`.options rshunt=1e10`): dynamic and true gmin stepping still fail, and source stepping then
completes at ss, tt and ff. The shunt puts at most about 40 pA on VINT, which the loop
answers with well under a picosecond of static phase. Every whole-tile deck of the loop bench
(ring characterisation, pump-up calibration, trim and the run started in lock) now starts
from that operating point with the `.ic` nodes held, and the settling deck, whose operating
point still fails on the PFD's clear node, keeps `uic`.

With the solved start the tt run (loop bench, schematic, wire_scale = 1, trim and run on the
same start) closed with e[0] = 12.1 ps and decayed steadily to 1.2 ps after 12 cycles, with
no sign of drift, and the model's phase step agreed with it to 1.3% (against 13.0% with the
`uic` start). It was then 38 ns within 10 ps, short of the 40 ns. With 13 REF cycles from 10 ps off, ss
decayed from 10.4 ps to -0.7 ps, but ff rose to 11.0 ps over four cycles before it turned
(the ring still creeps by some tens of ppm after the trim at ff), which left 22 ns locked.
The run now starts 6 ps off and lasts 13 REF cycles.

## After the PFD's REF delay
The PFD's REF delay (note on the ff settling run outside the lock window) moves the zero of
the integral path by about 5 ps at ff. In the CI run of commit 91e80eb the ff transistor
run, started 6 ps late, rose to 10.95 ps by cycle 8 and was back to 9.7 ps at the end, so it
held 10 ps for less than 40 ns and printed no spur or DJ. tt and ss held it for the whole
54 ns. A copy of the ff deck started 4 ps early instead rose steadily to 11.2 ps and stayed
there, which says that the transistor loop at ff settles near +11 ps, where the settling run
with its behavioural divider settles near −5 ps. The two runs differ in the DIV edge that the
PFD and THCP see. In the same CI run DIV rises from 20 to 80% in 4.1 to 4.3 ps (ff) and 5.3
to 5.4 ps (tt) in the transistor run, against 12.7 to 13.1 ps from the behavioural divider
through 200 Ω, which moves a threshold crossing by a few picoseconds at most, so the edge
rate alone does not explain 16 ps.

The model explains the ff run. Its phase step from the same 6.3 ps start rises to 10.1 ps by
cycle 7 and falls to 8.9 ps by cycle 13 (`model_transistor.csv` of that run), within 1 ps of
the transistor run, because the THCP's zero offset at ff, 13.3 ps without autozero, pulls the
proportional path towards it until the slower integral path takes the phase back to the pump's
zero. The settling run shows the same pull only as the tail of its much longer run. The THCP
autozero of design review DR-1 (`thcp_autozero` in the pending list) is the fix.
