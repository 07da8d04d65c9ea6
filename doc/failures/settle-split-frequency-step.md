# Frequency step split from the settling run

## What was tried
The settling run carries the phase step for 330 ns and then a +0.5% frequency step for 32
cycles, 464 ns in all, and at ff it must run at 2 ps, which makes it the longest run of CI. To
shorten that path we moved the frequency step into a second deck that ran beside the phase
step. It started from the same preset with no phase error, with the behavioural ring's line
moved so that the preset VINT ran at exactly 4 GHz, and took the step 16 cycles after the loop
closed. The phase-step deck then stopped at 330 ns.

## What was seen
Loop bench at ff (schematic, wire_scale 1, commit bcb1ca0 with the split, the machine loaded
to about eleven runs on eight cores). The loop was not in lock when the step came. Its error
climbed from 0.6 to 22.5 ps over the 16 cycles and VINT rose by 0.2 mV, the drift that a `uic`
start leaves on the settling deck for 50 to 130 ns (`settle-fit-start-effects.md`). The VINT
correction after the step read −0.87 mV against the model's −1.32 mV, and
`model_error_step_pct` went from 5.8% to 26.9%. The two decks cost 1385 and 979 CPU seconds, so
the split saved about a quarter of the settling run's wall time for 40% more CPU.

## Fix
The split was taken out. A wait before the step long enough for the start drift to settle (60 cycles or more)
makes the step deck as long as the phase-step deck, so nothing is gained. The frequency step
stays at the end of the one settling run, where the loop has been locked for more than 150 ns.
