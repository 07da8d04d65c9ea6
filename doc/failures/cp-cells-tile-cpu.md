# Pump cells in the tile: every whole-tile deck doubles its CPU

## What was tried
The pump with every current-setting leg built from repeated one-fin cells (231 devices instead of
57), with the tile decks holding the pump's bias lines and every leg's mid and sw node from an
operating point of the pump alone (`cp-cells-bias-lines-held.md`).

## What was seen
The whole tile then solved its operating point at every corner, and the hop bench gave both its
rows at ff (99.789%, 0.179 DIV2 periods) and ss (99.808%, 0.196), the same as with one instance a
leg (`signoff sim signoff/tileclk.toml hop --corner X`, schematic, on the machine shared with
other runs). Each hop deck took about 340 to 430 s of CPU, against about 185 s with one instance
a leg, and the hop bench at ss took 1083 s in all against 568 s in the CI run of commit 92c096f.

## Cause
The 174 more BSIM-CMG instances are evaluated at every time step of every whole-tile deck. In the
loop bench's settling run, where ring and dividers are behavioural, the pump becomes the largest
block. The loop bench already takes 2456 to 3293 s a corner in CI, over its 25 minutes, and its
ff settling run sets CI's wall time, so doubling it would take CI near its 120 minutes.

## Fix
The pump keeps one instance a leg, and `pump_offset` stays in `signoff/pending` with the cells'
figures at every corner. The cells come back with fewer, larger devices, or once the loop bench's
settling run has CPU to spare.
