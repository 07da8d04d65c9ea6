# Random jitter

We estimate the tile's random jitter at the 4 GHz point (N = 16, with the band and codes that the calibration rule picks), integrated from 10 kHz to 125 MHz, half the reference. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from simulated sensitivities and device noise. Each source's noise comes from a `.noise` run or a sampled capacitor on the schematic at the corner, and reaches the output through the sampled loop model on the block figures that the same bench measured. The model bench prints the result as `rj_ps`, which row `rj` holds to 5 ps.

## How a source reaches the output

Every source is turned into a one-sided PSD of the output's excess time (s²/Hz) and summed on a log grid of 100 points a decade. Sources are taken as uncorrelated, so rj is the root of the summed variances.

The transfers come from the model's own tile (`tileclk/noise.py`). We lock the tile at the point, disturb it once and subtract a run that was not disturbed, as `model.response` already does for a phase step:

| Disturbance of the locked tile | Transfer to the output's excess time | Carries |
|---|---|---|
| DIV edge stepped by 0.2 ps | closed loop H, and the error transfer 1 − H | the reference's time (H), the ring's excess time (1 − H) |
| the charge of 0.2 ps of pump current put on CINT in one cycle | output time per coulomb on CINT | the integral pump |
| the THCP's zero moved by 0.2 ps for one cycle | output time per second of error that the THCP alone sees | the OTA and the THCP's sampled capacitors |

For the nominal blocks all four agree with the textbook dual-path loop L(z) = (Kp + Ki z/(z − 1))/(z − 1) within 0.1%. The loop samples once a REF cycle, so the output's time is read at REF edges and the band ends at half the reference. A fractional frequency noise S_y of the ring becomes excess time as S_x = S_y/(2πf)². A white time error of variance σ² a REF cycle has the PSD 2σ²·Tref. As an example, with the proportional path alone such an error reaches the output at Kp/(2 − Kp) of its variance, about 8% at Kp = 0.15.

## Sources

| Source | What is simulated | How it reaches the output |
|---|---|---|
| ring | its ISF from charge kicks and the `.noise` of its devices at instants of the cycle (`tileclk/ringnoise.py`), as the white and flicker parts of S_y | S_y/(2πf)² through 1 − H |
| V2I | `.noise` of the V2I at the point's VINT and VBN into the ring's headers and footers, referred to VINT | through the ring table's df/dVINT to S_y, then as the ring |
| integral pump | `.noise` of the pump at its code and VINT with UP and DN both on, as in the PFD's reset overlap, and with both off | the on-state noise counts for the reset delay plus the static error each cycle, the off-state noise for the rest, as charge on CINT |
| THCP OTA | `.noise` of the OTA's output current into IPROP in the pulse, into the loaded V2I | counted for the pulse, less what the autozero cancels, as time on the proportional path |
| THCP holds | kT/C of each 20 fF hold, the two independent, so 2kT/C for their difference | through the ramp's slope at the sample to time on the proportional path |
| THCP autozero | kT/C of the 30 fF autozero capacitor | times the output loads' gm, over the OTA's gain (A per second of error), to time on the proportional path |
| bias | `.noise` of the bias cell at VBN | through each deck's gain from VBN: the V2I's base (as VINT), the pump's legs and the OTA's tail |
| reference buffer | `.noise` of refbuf at its switching point, referred to its input, and one edge into REF's load | the input-referred noise up to 1/(2 × 20 ps) over the input's slew, a time error of each REF edge, through H |

A current noise that flows only for a part d of each REF period is counted in two parts. Its white floor is sampled for the on time, so its PSD is multiplied by d. What lies above the floor is slow against the on time, so it is multiplied by d². The OTA is autozeroed about 1 ns before the middle of its pulse, which is a correlated double sampling, so its slow noise is also multiplied by |1 − e^(−jωΔ)|² with Δ from the autozero's end to the middle of the pulse. Its output PSD below 1 MHz, which is large because the OTA's inputs float behind off switches, is taken out by that factor.

The V2I's current into the ring is read as the headers' and footers' gm times their gate voltages, so the noise of those devices, which belongs to the ring, stays out of the V2I's share. The ring's ISF run also sees the V2I's noise, and it is counted only on the loop side. The two routes agree within a factor of 1.6 to 1.8 in S_y, the loop side being the higher (both are in the table below).

The THCP's holds and autozero capacitor are taken at their drawn values times cap_scale, without the parasitics beside them, which errs towards more noise. The ramp's slope is read in the same deck, over the 40 ps before the REF edge while both holds track. The OTA's operating point for `.noise` is its pulse. We hold REF, RST, DIVE and DIV high, which sets each of the cell's latches to its state in the pulse, and those inputs reach nothing else in the cell. In the pulse the OTA's inputs, its load gate and the two holds float behind off switches, so the deck gives each the level that the autozero and the tracking leave on it (the inputs at the common-mode level, the load gate at the OTA's output, the holds at the ramp) through a noiseless 1 GΩ resistor, whose corner with the node's capacitor lies at 5 to 8 kHz, under the band. Without them the operating point has no unique solution (design failure note "THCP noise deck without a unique operating point").

The bias cell has no DC operating point while its switched capacitor is frozen, so its noise deck holds both phases off and puts the capacitor's mean conductance, 1/(Cs·fREF), from the core's source node to ground. The thermal noise of that conductance equals the capacitor's kT/C charge noise, sampled twice a REF cycle, below half the reference, so the switched capacitor's own noise is part of the bias share. Every run checks that VBN with the conductance in place lies within 1% of the running cell's mean (0.15% at tt). VBP reaches no block, because the pump leaves it unconnected, so it has no share.

A slow noise at the reference buffer's input moves a REF edge by the noise over the input's slew. Faster noise does not act over a whole edge, so the buffer's input-referred noise is integrated only up to 1/(2 × 20 ps) for the 20 ps edges that the benches give REFIN. The reference's own 200 Ω source resistance is kept noiseless.

## What is left out

- The divider's edge noise is not in the estimate, since the specification's estimate names the oscillator, the pumps and the bias. It would reach the output through H, as the reference buffer's does, and the buffer's share is about 0.01 ps.
- The external reference's own noise is outside the IP.
- The PFD's reset delay noise and the output buffer are not in the estimate. The preset DAC is off in lock, and its only path to CINT, the off preset switch, is in the pump's off-state noise.
- The OTA's own noise that the autozero stores on its capacitor beyond kT/C, and the ramp current's noise between the two samples, which fall together in lock. The ramp's reset noise is common to both holds and cancels.
- Correlation between the bias's three paths, whose PSDs are summed.
- Ring noise above half the reference that the sampled detector folds into the band.

## Results

The figures below come from the model bench of the CI run of commit 01179b2 (`signoff run` inside `.ci/run` on a clean clone, alone on the machine, with the benches side by side). They are the model on the schematic's block figures, measured by the same run at each corner with wire_scale 1, and every one is an estimate from simulated sensitivities and device noise. Each share is the source's part of the output variance.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj (ps rms) | **3.37** | **2.76** | **3.39** |
| V2I (ps, share of variance) | 2.95 (76%) | 2.33 (72%) | 3.06 (81%) |
| THCP holds (ps, share of variance) | 1.27 (14%) | 1.13 (17%) | 0.97 (8.2%) |
| ring (ps, share of variance) | 0.87 (6.6%) | 0.84 (9.3%) | 0.85 (6.3%) |
| THCP autozero (ps, share of variance) | 0.33 (0.93%) | 0.22 (0.62%) | 0.42 (1.6%) |
| THCP OTA (ps, share of variance) | 0.32 (0.9%) | 0.32 (1.4%) | 0.31 (0.84%) |
| bias (ps, share of variance) | 0.24 (0.5%) | 0.068 (0.06%) | 0.35 (1%) |
| integral pump (ps, share of variance) | 0.23 (0.47%) | 0.18 (0.44%) | 0.31 (0.82%) |
| reference buffer (ps) | 0.008 | 0.011 | 0.006 |
| THCP together (ps) | 1.35 | 1.19 | 1.10 |
| free-running ring, L at 1 MHz (dBc/Hz) | −90.6 | −91.1 | −90.6 |
| ring FoM (dB) | −159.1 | −160.1 | −158.1 |
| ring and V2I power in the ring run (mW) | 2.25 | 2.04 | 2.87 |
| V2I's S_y, loop side (1/Hz) | 1.15e−15 | 6.62e−16 | 1.28e−15 |
| V2I's S_y seen by the ring's ISF run (1/Hz) | 6.78e−16 | 3.62e−16 | 7.84e−16 |
| ramp slope at the sample (V/ns) | 0.143 | 0.128 | 0.204 |
| CPU of the noise part (s) | 96 | 94 | 98 |
| CPU of the whole bench (s) | 515 | 510 | 506 |
| Kp, bandwidth at N = 16 | 0.149, 9.34 MHz | 0.096, 6.97 MHz | 0.154, 9.57 MHz |

The row is met at every corner. The V2I sets most of what is left. At 1 MHz its noise referred to VINT is 15 nV/√Hz at tt, in about equal parts from the base filter's resistor, the VCN mirror (ncn_n, ncn_p), the master and the 100 Ω line to VCP, by a `.noise` summary by device of the tt deck of that run. All but the first carry the ring's current and cannot be filtered. The THCP's holds come next, as the design review expected (DR-40). The V2I's base (a 26-to-1 mirror of a 10 µA chain on VBN) first put 19.1, 9.4 and 20.8 ps on the output (commit 4253091), because it copied the noise of VBN and of its own chain straight into the ring's current. Its gate now sits behind a 32 kHz filter that a switch shorts while the ring is off, so that it settles within the bias wait. The note "Random jitter set by VBN and the V2I's base, not by the ring" has both attempts.

![Output phase noise by source](img/phase_noise.png)

The plot is generated by `tools/plot_noise.py` (`make plots`) from `phase_noise_tt.csv` of the tt run above.
