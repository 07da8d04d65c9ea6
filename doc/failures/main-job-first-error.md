# Main job closed its loop 180 ps early instead of 100 ps late

## What was seen
`make loop CORNER=X` on commit d16ac68 (schematic, wire_scale 1) places the loop's close from
the DIV edges of an open-loop run so that the first DIV edge lands 100 ps after its REF edge,
but the first errors of the loop runs were −181.04 ps at tt, 84.89 ps at ss and −181.52 ps at
ff. The loop then locked from those errors, in 173, 153 and 161 ns.

## Cause
The two decks did not start alike. The open-loop run started from a solved operating point
with the preset switch open and VINT held on CINT, and the loop deck started with `uic` and
the DAC driving VINT through the closed switch. The ring drifts for hundreds of nanoseconds
after a `uic` start (`ring-enable-drift-uic.md`), so its DIV edges came up to 280 ps away from
those of the open-loop run by the time the loop closed.

## Fix
Both decks now start from a solved operating point with the preset held at its code through
the DAC until the close (`Bench.closing` and `Bench.whole` in `tileclk/loopruns.py`), and the
loop bench and the main job share them. The loop bench (`signoff sim signoff/tileclk.toml loop
--corner X`, commit a1e6dd7 at tt and ss, 45ec4ae at ff) closed with first errors of 100.17,
99.62 and 100.66 ps. The main job has not been run again since.
