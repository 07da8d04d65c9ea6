# V2I base noise in the ring's current

The first random-jitter estimate at tt (model bench, schematic block noise through the model, the
noise branch's commit 426a4d8) gave 19.13 ps against 5 ps. The bias share was 16.22 ps and the
V2I's own share 9.97 ps, while the ring's devices gave 0.87 ps.

Cause: the V2I's base current (`nbase`, 26 times the local diode `nloc_d`) copies VBN and the
local mirror straight into the ring's current. VBN carries the flicker and thermal noise of the
bias core's one-fin devices behind a 3.2 MHz filter, and the local copy adds its own, both
multiplied 26 times. Above the loop's bandwidth nothing suppresses it, and between the loop's
zero near 2.6 MHz and its bandwidth little does.

First attempt: a 100 kOhm and 3 pF filter (0.5 MHz) between the local diode and the base's
gate took rj at tt to 5.27 ps (bias 3.32, V2I 3.68 ps, same bench on that commit plus the
filter). At 1 MHz the filter resistor's own thermal noise was then the largest V2I source
(32 nV/rt-Hz referred to VINT, from a `.noise` summary by device), because above its corner
a filter's noise falls as 1/(R C^2), and the corner could go no lower while the base has to
settle within the 4 us bias wait.

Fix: a 1 MOhm and 5 pF filter (32 kHz) with an NMOS switch that shorts it while EN is low, so
the base's gate settles during the bias wait and the filter holds once the ring runs. The same
bench then gave rj = 3.56 ps at tt (V2I 2.95, THCP holds 1.70, ring 0.87, bias 0.24 ps), with
every model row met and within 0.01 of its figure before, except the hop figures, which moved
by the sweep's own spread (hop_min_period 96.70 to 97.88%, hop_settle 0.276 to 0.328 us).
