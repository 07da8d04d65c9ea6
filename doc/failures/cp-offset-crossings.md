# PFD-and-pump zero offset at the four crossings

## What was seen
The vpre bench stands for the PFD and pump in `make crossings`, so the pump bench was run by hand
at the same four crossings (`signoff sim signoff/tileclk.toml pump` with the crossing's
`--corner` and `--at` settings, commit 3c5c989, circuit as in 084a94a, schematic). Its zero
offset is read at code 8 and VINT 0.325 V, over seeds 1 to 10 of 15 mV on every transistor of
cp and pfd.

| Figure | ss, 0 °C, R and C +20% | ff, 100 °C, 0.665 V, R and C −20% | ss, 100 °C, R and C −20% | ff, 0 °C, 0.735 V, R and C +20% |
|---|---|---|---|---|
| PFD reset pulse, least to greatest (ps) | 19.19 to 21.03 | 19.38 to 20.63 | 24.34 to 26.28 | 15.30 to 16.43 |
| up/down mismatch (%) | 1.36 | 4.25 | 4.91 | 1.83 |
| unit current (µA) | 1.066 | 0.921 | 0.922 | 1.066 |
| code-15 ratio | 14.99 | 14.06 | 14.45 | 14.99 |
| zero offset, no mismatch (ps) | −4.81 | −3.73 | −2.50 | −5.23 |
| zero offset, worst of ten seeds (ps) | −11.40 | −7.94 | 9.75 | −11.10 |
| sigma over the seeds (ps) | 5.70 | 4.60 | 5.02 | 4.54 |
| cpu_s, beside other jobs | 737.6 | 693.5 | 675.8 | 717.0 |

The reset pulse stays inside its 15 to 30 ps and the up/down mismatch under its 5% at every
crossing, the mismatch with 0.09% to spare at ss with fast passives. The zero offset on the
worst seed misses the 5 ps budget at every crossing, as it does at the corners (−9.66 ps at tt,
8.55 ps at ss and −14.79 ps at ff). Without mismatch it misses by 0.23 ps with fast
transistors and slow passives, against −6.51 ps at the ff corner.

## Cause
The one described in `pump_offset` of the pending list and in "Pump legs from bit-weighted
units: zero offset still over its budget": one 15 mV threshold shift on an instance moves its
leg, and the mirror and NMOS diode legs and bit 3 are still too few units to average it out.
The crossings move the spread over the seeds little (sigma 4.5 to 5.7 ps against 4.8 to 6.1 ps
at the corners). The two 100 °C crossings have the smallest unit current and the largest
up/down mismatch, which these runs do not split further.

## Not mended
The pump offset has three recorded attempts (one-fin cells, units with single switches and split
switches), so no new attempt is made. The next step stays more units in the mirror and NMOS diode
legs and in bit 3.
