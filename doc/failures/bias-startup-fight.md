# Start-up circuit stays on in the bias operating point

## Cause
The first start-up sensed the core with an inverter made of a PMOS and an NMOS both gated by the unit diode line. At the operating point that line sits near 0.3 V, where the two devices are about equally strong, so the kick node rested between 0.1 and 0.4 V and kept pulling current out of the PMOS gate line.

## Fix
The kick node is now pulled up through 400 kOhm and pulled down by an NMOS mirror of the unit diode. Once the core carries current the mirror pulls kick to about 25 mV at tt, well below threshold, while a dead core leaves kick at VDD.
