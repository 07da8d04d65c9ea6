# div2 miscounts on the slow bands

## Cause
The TSPC stages were clocked straight from the ring output. At band 15 (1.2 GHz at tt) the ring edges are slow enough that the first and second stages are transparent together, and Q ran at 4.1 GHz instead of 0.6 GHz.

## Fix
Two inverters now buffer the clock inside div2 and give the TSPC stages sharp edges. The first inverter (nfin 2) is the only load div2 puts on the ring output.
