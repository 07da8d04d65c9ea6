# Settling fit without a unique answer at ff

The loop bench reads the settling run's Kp and Ki by a least-squares fit of
e[k+1] = (1 − Kp)·e[k] − Ki·(e[0] − z + … + e[k] − z) − c over 60 cycles from cycle 1. With the
THCP autozero, the ff run (loop bench, schematic, wire_scale 1, commit 4968aac) gave Kp 1.018
and Ki 0.102 against the model's 0.180 and 0.0094, while the model followed the same run
within 8.5% of the step and the run locked in 85 ns.

## What was seen
After a rise to 108 ps at cycle 2 the error falls as one smooth decay, about 11% a cycle, to
−3 ps at cycle 38. A single decay is fitted equally well by many pairs of Kp and Ki once the
integral path has its own zero z and an offset c, so the fit lands on a pair far from the
loop's. Before the autozero the same corner gave Kp 0.223, and at ss and tt the fit stays
within 20% of the model.

## Next step
The fit needs the two paths apart: either the direct reading of the note on the settling
fit's start-up effects (THCP charge and VINT step a cycle, through probes on the settling
deck) or a second, smaller phase step late in the run, so that the integral sum and the error
are no longer in a fixed ratio. The rows settle_kp_agreement and settle_ki_agreement stay in
`signoff/pending`.
