# Ring barely tunes with oversized headers

## Cause
With 1200-fin headers on VCP the starving devices ran in triode and the switches set the edge rate. A 25% change of the master current moved the frequency by only 5% at band 8, and dIRING/dI(IPROP) was below 1.

## Fix
The headers were cut to about 400 fins so that they saturate during each edge, which gives a fine range of 32 to 37% at tt. The master was then sized for a gain of 4 from IPROP to IRING (4.09 measured at 4 GHz, tt).
