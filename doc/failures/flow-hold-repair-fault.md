# Flow: a script without hold repair is not caught

## What was seen
The verification plan planted a flow script without hold repair, to fail hold slack at the fast
corner. With HOLD_SLACK_MARGIN = −10000 ps in a copy of the script (commit f4d73f5, `flow/run.sh`),
the flow built a routed database with the same checksum as the clean run, and the worst hold
slack at the fast corner stayed at 21.92 ps. The fault would pass every row.

## Cause
The clean flow finds no hold violation to repair at its 20 ps margin, after the clock tree or
after global routing (RSZ-0033 in both logs). Every short path of the logic is one flop into
another on the same tree, whose clock-to-output delay at the fast corner covers the hold time,
the skew and the 5% derate.

## Fix
The planted fault is a constraint slip instead: the DIV to REF crossing as a two-cycle path
without its hold multiplier (`tests/faults/crossing_multicycle_hold.patch`). Hold repair cannot
give the count bus 4 ns of delay, and the flow bench reads −3.97 ns of hold slack at the fast
corner (the flow document, Hold repair and the planted fault).
