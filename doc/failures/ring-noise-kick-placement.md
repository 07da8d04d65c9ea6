# Charge kicks placed on a ring point's period left a gap in the ISF

## Cause
The ISF kicks are placed at even fractions of a period, on a period measured before the kicked run. We first took that period from `ring_point`, which reads three cycles about 1 ns after EN rises, and gave the kicks their phases in order, one slot of three periods each. The ring's period still lengthens after that, from 250.12 ps at 1.5 ns to 250.20 ps at 30 ns at tt, because the floating band-switch nodes and the bias lines are still settling. Over the 129 periods of the kicked run, a period 0.04% short moved the last kicks 12 ps early and left a gap of 19.6 ps (2.5 kick spacings) at the wrap of the ISF.

The first linearity kicks sat at four phases of their own, and their shifts were compared with the ISF interpolated between the main kicks. One of them fell on the steep side of a lobe, where the interpolation was 6.9% off the measured shift. That error came from the interpolation, and the kicks themselves were linear.

## Fix
The kicks start 3 ns after EN, and a probe run of the same deck without kicks measures the period over the 0.75 ns before they start. The phases go round in steps of 13/32 of a period, so phases next to each other are five kicks apart and a period error no longer builds up across the whole run. This also lets a kick follow the one before after 2.4 periods in place of 3, which cut the kicked runs by a fifth. Each linearity kick follows the main kick of the same phase, so it is compared with a measured ISF sample and not with an interpolation, and its error is taken on the ISF's peak. The hand runs were of `ring_noise` at tt (schematic, band 0, VINT 0.3976 V, VBN 0.3227 V) on the code of the commit that adds this note.
