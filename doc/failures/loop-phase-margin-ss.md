# Phase margin at ss on the whole loop's own gains

## What was seen
The loop benches fit the sampled dual-path loop, e[k+1] = (1 − Kp)(e[k] − z) + z − u[k] with
u[k] = u[k−1] + Ki·(e[k] − z), to every DIV minus REF error of the whole transistor loop, with
the zero and the first frequency error free, and take the bandwidth and phase margin of the
fitted Kp and Ki. On the design of commit b47740b at ss (schematic, wire_scale 1,
`signoff sim signoff/tileclk.toml loop --corner ss` and the same for `loop_n14`):

| Point | ICP code | First error | Fitted Kp, Ki | Model's Kp, Ki | Bandwidth | Phase margin |
|---|---|---|---|---|---|---|
| N = 16, from the preset's phase step | 15 | +99.68 ps | 0.1005, 0.00994 | 0.0961, 0.00848 | 7.70 MHz | 50.42° |
| N = 14, closed on one REF edge | 14 | +39.69 ps | 0.1094, 0.01177 | 0.1093, 0.01039 | 8.44 MHz | 50.26° |
| N = 14, same, ring started anywhere | 14 | −344.71 ps | 0.1035, 0.01164 | 0.1093, 0.01039 | 8.25 MHz | 48.46° |

Both rows were met by less than half a degree, and the run that closed 345 ps early missed by
1.5°. The same fit started at the fourth, seventh or eleventh error of the first two runs read
49.3 to 51.5°. The model bench at ss (same commit) put the margin at 60.18° at N = 16 and 53.08°
at N = 14, and read Ki 12 to 15% under the loop.

## Cause
The margin of this loop follows Ki/Kp². At ss Kp is about 0.10 (`kp_low`), so Ki must stay
under about 0.0096 for 50°. Two things put it above that.

Near its zero the PFD's reset moves with the separation of the REF and DIV edges, so the charge
grows faster with the error than the DC unit gives. A hand run of the 4 GHz point's pump-zero
deck at ss (code 15, VINT 0.3919 V, schematic) swept from −60 to +100 ps gave 1.35 µA a code
per second of error beyond 20 ps from the zero, which is the DC unit, and 1.49 µA a code from
−20 to 0 ps and 1.66 µA a code from 0 to +20 ps, where UP widens and DN narrows at once. The
calibration's count and the model both read the DC unit, while the locked loop works within
a few picoseconds of its zero.

At 4 GHz and ss the code sits at its top, 15, because the ring's gain on VINT is lowest there,
so no calibration constant can lower that point's Ki.

## What was tried
One attempt, kept (commit 25fd461):

- The pump's reference leg has six units in place of five and a half, so the unit is 5/6 µA at
  tt and the top code gives 7.7% less charge at ss (1.2473 against 1.3509 µA a code).
- The calibration's DC count aims at Ki 0.008 (constant 0.256 in place of 0.32). The loop's
  own Ki lands 7 to 23% above that.
- The model reads each point's pump gain as the chord of its charge over ±20 ps, from two more
  cycles of its pump-zero deck (the zero is still read from the first four), and drives the
  closed PFD cycles at that gain within 20 ps of the zero and at the DC units beyond.

Same benches and commands on commit 25fd461:

| Corner, point | ICP code | Fitted Kp, Ki | Model's Kp, Ki | Bandwidth | Phase margin |
|---|---|---|---|---|---|
| ss, N = 16 | 15 | 0.1006, 0.00928 | 0.0961, 0.00920 | 7.52 MHz | 51.79° |
| ss, N = 14 | 12 | 0.1089, 0.00927 | 0.1093, 0.00921 | 7.75 MHz | 54.72° |
| tt, N = 16 | 8 | 0.1465, 0.00837 | 0.1490, 0.00872 | 8.73 MHz | 66.28° |
| tt, N = 14 | 8 | 0.1415, 0.00845 | 0.1593, 0.00889 | 8.57 MHz | 65.14° |
| ff, N = 16 | 8 | 0.1664, 0.01287 | 0.1543, 0.01055 | 10.52 MHz | 62.94° |
| ff, N = 14 | 7 | 0.1554, 0.00945 | 0.1569, 0.01035 | 9.32 MHz | 66.00° |

At ss the model's Ki now agrees with the fit within 1%. The loop bench's other rows at ss moved
from lock 149 to 153 ns, spur −45.93 to −46.44 dBc, DJ 0.856 to 0.823 ps, static error 1.852 to
1.304 ps and `model_agreement` 44.73 to 45.80% (a listed miss, 2.4% worse).

## What is left
At ff and 4 GHz the fitted Ki is 0.01287, above the 0.012 of the Ki window, while the model
reads 0.01055 (0.01537 against 0.01063 before the change, at code 9). The fit at ff runs from
the preset's +100 ps step with a first frequency error of −10.6 ps a cycle, and the other five
points agree with the model within 4 to 10%. It stands in `signoff/pending` as `loop_ki_ff`.
