# Behavioural loop started one ring cycle off

## Cause
The first version set the start error through the initial ring phase. For a DIV-late start that phase lies in the first half of a cycle, so P0 began high, and the divide-by-two flip-flop took the initial high level as a rising edge at 4 ps. DIV then came one ring period (250 ps) early for every DIV-late start, while DIV-early starts were right.

## Fix
The ring phase now starts at 0.75 of a cycle (P0 low, N0 high, as the transistor ring holds it with EN low) and stands still until EN rises. The start error is set by the EN release time instead, so the first DIV rise is always the 13th P0 rise after release.
