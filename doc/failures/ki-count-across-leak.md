# Ki calibration: a c0 counted with the preset on reads the CINT leak as a smaller pump step

## Cause
The Ki calibration counted c0 with the preset on, then pumped for 4 TREF and counted c1 with the preset off. With PRE low the DAC rests at 0 V, and the preset switch leaks CINT by 10.4 nA at ss, 3.6 nA at tt and 2.2 nA at ff over 0.2 to 0.45 V (vpre bench, schematic). At ss VINT droops about 1.7 mV during the c1 count against the 14.5 mV pump step, so the step read about 12% low and the ICP code about 13% high, clamped at 15 (design review, DR-28). The loop model had no leak, so the model bench could not see it.

## What was seen
The logic bench case `leak_ten_times` was run with cocotb on the earlier logic and on the block figures that `signoff sim signoff/tileclk.toml logic --corner tt` had measured (schematic), with ten times their CINT leak (34.1 nA). Every point stored ICP 15, the clamp, and Ki came to 0.0157 to 0.0169 against the 0.012 limit. On the new logic the same case stores Ki 0.0094 to 0.0101.

The model shows the same at the measured leak. On block figures characterised at ss as the model bench does (a run of `blocks.characterise` with the ss header, schematic, leak 7.70 nA), the earlier count in the model's `calibrate` gives ICP 15, 14, 15, 15 and 15 at N = 8 to 16 and Ki up to 0.01164, against 15, 13, 14, 14 and 15 without the leak. The new count gives 15, 14, 14, 14 and 15 (Ki 0.00854 to 0.01090) with and without the leak. On the tt figures of the logic bench (3.41 nA) the earlier count moves ICP up by one at N = 10 to 16, and the new count moves it by one at N = 16 only, where its exact code is 9.37 without the leak and 9.63 with it, a count of the 1024-cycle window apart.

## Fix
c0 is now counted like c1, with the preset open and on the same timeline from the preset's release, only without the pulse. The droop and the charge that the opening switch leaves on CINT are the same in both counts and cancel in c1 − c0, and the ICP rule (0.32·c0/(c1 − c0)) is unchanged because both windows stay 1024 cycles long. The model's `calibrate` and the loop bench's pump-up calibration use the same two counts, and the model's tile drains CINT by the leak that the model bench measures at its corner (`cint_leak_na`).
