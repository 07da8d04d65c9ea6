# Band change from 9 to 6 shortens a ring period to 91%

## What was seen
A band code change that closes some bits and opens others in the same edge gives one ring
period well below the new band's own. We ran the ring, V2I and div2 with their next-stage loads
(the deck of the ring characterisation) at tt, with VINT held at 0.41015 V (the 2.5 GHz preset,
code 53) and VBN at 0.3227 V. The band inputs moved from 9 to 6 through 1 kΩ with 20 ps edges,
at eight switch times 62.5 ps apart across an eighth of a REF period. These were hand runs of
the schematic outside the benches.

| Change | Shortest period against the new band's own, worst of eight switch times |
|---|---|
| 9 to 6 in one edge | 91.09% (band 6 runs 401.4 ps) |
| 9 to 15, closing bits 2 and 1 only | never shorter than band 9's period, 95.2% of band 15's in the period after |
| 15 to 6, opening bits 3 and 0 only | 99.71% |
| 9 to 15, then 15 to 6 one REF period later | 99.76% |

At tt the logic stores band 9 for 2.0 GHz and band 6 for 2.5 GHz (model bench), so the hop
from 2.0 to 2.5 GHz makes exactly this change in its ninth cycle. The hop bench's deck run by
hand through that hop at tt (same codes, 491 s of CPU) gave 100.27% at its one switch time.
Half of the eight switch times above stay at 99.9% or more, so one hop run can miss the short
period. Of the hop bench's two hops at the time (tt 6 to 2 and 0 to 2, ss 5 to 1 and 0 to 1,
ff 7 to 2 and 1 to 2), only the ff hop from band 1 to band 2 closed one bit and opened another,
and none of them gave a period under 95% (that hop's shortest came to 95.96% of the 3.5 GHz
period, and 99.24% once the band moved in two steps).

## Cause
An open bank capacitor's bottom plate floats with its ring node and rests between about 0 V and
the node's high level. When its switch closes, the plate is pulled to VSS at once and drags
every ring node that is high at that moment down by part of the capacitor's share, which
advances that node's next falling edge. Closing bits 2 and 1 alone shortens the next period by
up to 5% of the slow band's, which is harmless there. In one edge with bits 3 and 0 opening,
the same kick lands on a ring that is already running at band 6.

## What was tried
Gate resistors on the bank bits, sized for about 1 ns on every bit (100 kΩ on bit 3 up to
800 kΩ on bit 0, put in the deck's bit drive), turn the switches slowly. The shortest period
then came to 93.6% and the ring ran up to 6% fast for several nanoseconds while the plates
settled, so the ring was left as it is.

## Fix
The band code must move in two steps: the bits that close first, with the code at the OR of the
old and new codes, and the bits that open one REF period later. The intermediate band is slower
than both, so the kick lands where the periods are long. That is a change to the logic's band
output wherever the band moves while CLK is in use, and the logic bench and the model hop would
follow it. The logic, the model's hop and the hop bench now move the band this way, and the
hop bench's third hop, 2.0 to 2.5 GHz, makes a mixed change at every corner (9, 15, 6 at tt)
(`doc/control.md`, Band changes).
