# Hop from 4.0 to 3.5 GHz runs above 3.5 GHz on transistors at ss and ff

## What was seen
The hop bench (`signoff sim signoff/tileclk.toml hop --corner ss`, schematic) reads every CLK
period of the open-loop tile from the running 4 GHz point to the divider's release. At ss the
4 GHz point sits in band 0 at VPRE 55 and the 3.5 GHz point in band 1 at VPRE 45. The first
period after the band change is 94.53% of the 3.5 GHz period. The periods then lengthen
smoothly as VINT falls to the new code (96.1% after 8 periods, 99.0% after 40) and settle at
99.84%. Nothing in the run looks like a glitch. Bit 0 closes with VINT 10 codes above the new
preset, and no period falls below its neighbours.

## Cause
The logic takes the slower band in the first hop cycle, before VINT moves (design review
DR-13), so the ring never runs faster than the old point. At ss the 3.5 GHz code is 10 codes
below the 4 GHz one, so band 1 at the old preset still runs 5.8% above 3.5 GHz until the DAC
has pulled VINT down. Against the faster point's period those periods are 108%.

| Corner | 4 GHz band, VPRE | 3.5 GHz band, VPRE | against 3.5 GHz | against 4 GHz |
|---|---|---|---|---|
| tt | 0, 50 | 2, 53 | 100.36% | 105.44% |
| ss | 0, 55 | 1, 45 | 94.53% | 102.19% |
| ff | 1, 54 | 2, 51 | 95.96% | 102.01% |

The last two columns are the shortest periods in the same bench runs, against 3.5 GHz from the
band change to the release, and against 4 GHz from the old point's last period on. At tt the new code is the higher one, so the hop down never runs above
3.5 GHz.

## Fix
None in the circuit. A hop down starts from the faster point, so its first periods always lie
between the two points' periods, and the logic's order keeps them there. The hop bench holds
every hop against the faster point's period, as the model bench and the logic bench do, and
prints the shortest period against the new point's period beside it. On the hop up to 3.5 GHz
the two are the same.
