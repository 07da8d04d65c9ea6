# Main job printed no progress during its run

## What was seen
`make loop CORNER=ff` and `make loop CORNER=tt` on commit ed07009 wrote their first two lines
to the progress file (bias, codes and the loop's close) and then nothing until the loop run had
ended, 3204 and 3069 s of CPU later, although the deck echoes a progress line every 25 ns of
simulated time. The ss run, with the reader split at carriage returns, showed nothing until its end either.

## Cause
There were two. ngspice writes its "Reference value" status in batch mode with carriage returns
and no line feed, so a progress line that followed it reached the bench on the same line and the
reader, which took only lines beginning with "progress", dropped it. And ngspice's own `echo`
stays in its output buffer while a run goes on. A 30 ns cut of the ss loop deck with two stop
points logged "condition met" on stderr after 60 and 136 s, while both progress lines came only
when the run ended after 228 s.

## Fix
The deck prints each progress line with `shell echo`, whose shell writes it at once, and the
reader splits each line at carriage returns. Tests run a stand-in ngspice that prints status
text before two progress lines, and ngspice itself on a small RC deck with three stop points.
