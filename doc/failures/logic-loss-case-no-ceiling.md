# Logic bench: a ring step alone does not break lock in the model

## Cause
The first loss-of-lock case slowed the ring by 10% at once at point 3 and waited for locked to fall. It never did within 3000 cycles (logic bench, nominal model figures). The model has no limit on VINT, so the loop simply settled at a VINT above the window, which the real pump cannot reach, and the total never moved by more than two.

## Fix
The case now limits VINT to 0.5 V, where the integral pump runs out of headroom below the supply, and slows the ring until its stored band runs 3% short of the target at that limit. The loop slips, locked falls, one band search runs at the same point and the loop locks again on a faster band.
