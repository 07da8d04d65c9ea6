# Model misses the whole loop at ss by 31% of its step

## What was seen
`signoff sim signoff/tileclk.toml loop --corner ss` on commit a1e6dd7 (schematic, wire_scale 1)
ran the whole transistor loop from the preset code with a first error of 99.62 ps. The model
from the same VINT and first error missed it by 30.97% of that error over the first 60 cycles,
against the 20% of `model_agreement`. On transistors the error fell by 8.8 ps a cycle, nearly
constant, over the first ten cycles, and reached its least, −27.7 ps, at cycle 25. The model
fell by 16.8 ps a cycle and reached −43.7 ps at cycle 21. After that both rose at about the same
rate. The model's settled error is 0.69 ps and the run's mean over its settled window 6.01 ps
(`static_error` 5.3 ps against 2 ps).

At tt (commit 39c6bd6 with the 20% margin, 75 cycles) the same comparison read 12.27%, and
the transistor loop fell by 15 to 20 ps a cycle over its first four cycles against the model's
17 to 22 after its void first cycle.

## Cause
Not found yet. A proportional correction that stays constant over the first ten cycles is what
a clipped THCP gives, and on transistors it is about half the model's, where the model clips the
THCP at 13.89 µA, the limit measured into the stand-in of the ring's headers and footers. The
split runs at ss, whose settling run has the transistor V2I and a behavioural ring, followed
the model within 15.3% (CI run of commit d16ac68), so the large-signal share of IPROP that
reaches the transistor ring at ss is the first suspect. The static error is the pump's zero
offset (10.5 ps at ss in the model bench), which the model does not hold yet (design review
DR-32).

## Next step
Read the THCP's clipped charge and the ring's period change for a 100 ps error on the whole
transistor deck at ss, and compare them with the model's limit and share.
