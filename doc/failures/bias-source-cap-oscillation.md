# Bias core oscillates with the hold capacitor on the SC resistor

## Cause
The switched-capacitor resistor needs a hold capacitor (2 pF) on the source of the wide core device to smooth the charge transfers. Above about 1/(R·C) that capacitor shorts the degeneration, so the loop through the PMOS mirror sees the full gm of the wide device, more than the gm of the unit diode. The positive-feedback loop gain then exceeds one and the core relaxed between about 2 uA and 10 uA a branch instead of settling.

## Fix
A 1 pF capacitor from the PMOS gate line to VDD makes that node the dominant pole, so the loop gain has rolled off well below one before the source capacitor lifts it. It also filters the REF-rate ripple ahead of the output mirrors.
