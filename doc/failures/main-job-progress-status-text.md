# Main job printed no progress during its run

## What was seen
`make loop CORNER=ff` and `make loop CORNER=tt` on commit ed07009 wrote their first two lines
to the progress file (bias, codes and the loop's close) and then nothing for more than ten CPU
minutes of the loop run, although the deck echoes a progress line every 25 ns of simulated time.

## Cause
ngspice writes its "Reference value" status in batch mode with carriage returns and no line
feed, so each progress echo reached the bench on the same line as the status text before it.
The reader took only lines that begin with "progress" and dropped every one of them. A test
deck with a stop point showed that the echo itself is flushed when it is made (5.5 s into an
11 s run), so nothing else held the lines back.

## Fix
The reader splits each line at carriage returns and hands on every part that begins with
"progress". A test runs a stand-in ngspice that prints status text before two progress lines.
