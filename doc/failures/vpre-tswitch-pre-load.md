# Preset T-switch gates loading PRE directly

## Cause
The first T-switch put the NMOS gates of both halves (136 fins) straight on PRE, next to the
DAC's enable gates. In the vpre bench at ff the settling run from 0.2 V to code 63 stopped at
1.017 ns, just as PRE rose, with "Timestep too small" on the DAC's bit node `vpre5` (ngspice
exit 1, schematic, wire_scale 1), so the bench printed no figure at ff. The single switch it
replaced had 34 NMOS fins on PRE. The same deck had already needed `trtol=1` at ff for the
bit inputs as EN rises.

## Fix
PRE now drives one 4-fin inverter inside the pump, and a second 8-fin inverter drives the NMOS
gates, so PRE carries the same four fins as before the change. The same settling run then ends
normally at ff (27 s of CPU).
