# Model's void first THCP sample after a hop

## What was seen
The hop bench now runs the whole tile through 8 REF cycles of the closed loop after the
divider's release and sets the model's restart so that its first error equals the run's. After
the first cycle the run and the model part by about Kp times the first error, and then run
side by side. On the downward hop at tt (e[0] = −168.9 ps) the run's e[1] is −126.2 ps and the
model's −154.8 ps, and the gap of 28.6 ps stays within 8 ps of that over the next six cycles.
The ring's frequency in the cycle after the release falls from 99.64 to 98.92% of 3.5 GHz. The
PFD's DN pulse of 169 ps at ICP 10 takes 0.16 mV off VINT, which slows the ring by 0.05%, while
Kp (0.155 on the bench's blocks) times e[0] is 26 ps, close to the gap. So the THCP drives a
pulse on its first sample. These are from `signoff sim signoff/tileclk.toml hop --corner tt` on
commit acf6f70 (schematic).

The model was run again on the blocks that each run kept, with the first sample after the
restart counted instead of void. The table gives the largest e[k] difference as a share of
e[0].

| Corner | Hop | e[0] (ps) | as built (%) | first sample counted (%) |
|---|---|---|---|---|
| tt | up | −9.9 | 64.9 | 60.8 |
| tt | down | −168.9 | 17.0 | 8.7 |
| tt | 2.0 to 2.5 GHz | 13.7 | 52.3 | 55.2 |
| ss | up | 56.7 | 12.7 | 17.6 |
| ss | down | 15.3 | 81.3 | 89.2 |
| ss | 2.0 to 2.5 GHz | −385.1 | 9.7 | 2.1 |
| ff | up | −252.4 | 14.6 | 5.5 |
| ff | down | −348.6 | 12.8 | 2.5 |
| ff | 2.0 to 2.5 GHz | 44.0 | 12.6 | 2.1 |

These are `signoff sim signoff/tileclk.toml hop --corner X` runs (schematic) of commit acf6f70
at tt and 5e889c8 at ss and ff, with the model run again from their `hop_blocks.pickle`. At tt
the small first errors of the upward and 2.0 to 2.5 GHz hops leave both shares large, because a
frequency difference of about 0.05% between the ring tables and the run adds 2 ps a cycle.

## Cause
The model holds that the THCP's ramp sits at the rail while the divider is held, so the first
sample after a restart drives no pulse. The run shows a pulse on that sample at ff, with the
first edge early or late, on the downward hop at tt and on the 2.0 to 2.5 GHz hop at ss. On the
other two hops at ss the model as built follows the run more closely, so the pulse there is
smaller or absent. The THCP has not been run on its own through a divider restart, so what sets
the first sample is not known.

## Fix and next
The model is unchanged. Its hop rows sweep the restart phase and the preset error and keep a
void first sample, which takes one proportional correction out of the first cycle. The next
step is a THCP bench case with the divider held for a REF period and released early and late,
and the model's first sample set from it.
