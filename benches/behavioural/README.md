# Behavioural blocks

This folder holds the behavioural stand-ins that the loop bench and the fallback loop use. Behavioural sources, ideal elements and XSPICE stay here and never go into `spice/`.

## Ring and dividers of the settling run

The loop bench settles the loop on `ringdiv.sp`, which replaces the ring, div2, divm and the output buffer of the top level. Every other block (refbuf, bias, pfd, cp, thcp, v2i) stays transistors, and the deck is the text of `spice/tileclk.sp` with those four instances swapped, so a block that lands in the top level lands in the settling deck too.

The real ring's eight headers and eight footers are kept as one device each (3168 and 2112 fins), so VCP and VCN carry the ring's gate load and the V2I sees its own diode and ramp mirror as in the tile. Their drains sit at VDD/2, and the header current is the sense current I. The frequency is the straight line

    f = f0 + Kvi·(I − I0)

fitted at the operating point of the corner, never through the origin. The bench measures the transistor ring's f(VINT) near 4 GHz by short open-loop runs of the whole tile, reads I at the same VINT values from a run of the settling deck with VINT forced, and sets Kvi to the ratio of the two slopes. f0 is the trimmed transistor frequency and I0 the sense current at the trimmed VINT. At tt this gave Kvi = 0.299 GHz/mA at I0 = 13.66 mA.

There is no 4 GHz waveform in the deck. A phase psi counts DIV periods at f/16 and stands still while EN is low or DIV_RST is high. DIV is high for the two ring cycles (one DIV2 period) after psi passes an integer and DIVE for the two before, each a smooth function of psi with 20 ps edges that drives its net through 200 ohm. A frequency step multiplies f by 1 + fstep from tstep on, with a 20 ps ramp.

| Parameter | Meaning |
|---|---|
| f0, kvi, i0 | the fitted line |
| n | ring cycles a DIV period (16) |
| psi0 | psi at time zero, in DIV periods |
| vhalf | drain voltage of the sense devices, VDD/2 |
| fstep, tstep | relative frequency step and its time |
| tedge, tref | DIV edge time and REF period, which set the edge slope |

### Maximum step

The deck runs at a maximum step of 4 ps. A run that ngspice aborts with "Timestep too small" is repeated at 3 ps, and then at 2 ps (at ff the 4 ps run aborts 150 ps after the first DIV edge). Over the first 25 REF cycles of the tt deck (schematic, wire_scale = 1) e[k] at 4 ps was within 0.23 ps of a 2 ps run, and at 3 ps within 0.43 ps. At 5 ps and above ngspice aborts just after a PFD reset (see the design failure note on the settling deck's step). On a loaded machine a 112 ns run cost 114 CPU seconds at 4 ps against 159 s at 2 ps. The loop bench prints the measured cost of its own run as `settle_cpu_s_per_ns`.

## Fallback loop

The rest of this folder is the dual-path loop at 4 GHz (N = 16) closed on behavioural blocks only. `blocks.sp` keeps the port orders of the transistor blocks, so `loop.sp` wires them the way the top level does.

### Blocks

| Block | Model |
|---|---|
| ring | Phase integrator in cycles at f = kvi·IRING. P0..P3 and N0..N3 are steep functions of the phase, one eighth of a cycle apart. EN low holds the phase at 0.75 of a cycle (P0 low, N0 high). |
| v2i | IRING = i_low + gm_v2i·(VINT − 0.2 V) + K·I(IPROP), where I(IPROP) is the current drawn out of IPROP, which sits 0.35 V below VDD. VCN carries IRING at 100 V/A, and IRAMP sources α·IRING. |
| pfd | Two XSPICE flip-flops reset through an AND gate of 20 ps delay. RST is the output of that gate. |
| cp | ICP = 2 µA times the ICP code, into CINT. PRE connects VINT to VPRE through 10 mS. |
| thcp | Ramp on CRAMP from DIVE rise, main hold at REF rise, replica hold at DIV rise, all released at REF fall. The OTA current G·(replica − main) is limited to ±ilim and reaches IPROP from RST rise to REF fall. |
| div2, divm | XSPICE toggle flip-flop, and a three-bit counter that loads 4 − code at terminal count with DIV and DIVE registered. |

XSPICE delays are all set in the models (1 ps for gates and flip-flops), because the defaults are 1 ns.

### Parameters

The values in `loop.sp` are the plan's budget figures. Before this run stands in for a corner, they are replaced by what the transistor benches measured at that corner.

| Parameter | Value | Taken from |
|---|---|---|
| f_low, f_high | 3.6 GHz, 4.5 GHz | osc bench, chosen band at VINT 0.2 V and 0.45 V |
| f_target, iring_target | 4 GHz, 4 mA | osc bench, ring current at the target |
| k_prop, alpha | 4, 0.01 | V2I mirror ratios |
| icp_unit | 2 µA (code 8 is used) | pump bench |
| cint | 10 pF | CP |
| cramp, gm_ota, ilim_ota | 133.3 fF, 0.26 mS, 30 µA | thcp bench |
| t_reset | 20 ps | pump bench, PFD reset |
| t_divider | 8 ps | divider bench, P0 rise to DIV rise |

The deck derives kvi = f_target/iring_target, i_low = f_low/kvi, gm_v2i = (f_high − f_low)/(kvi·0.25 V) and the VINT preset that puts the ring on f_target (0.3111 V here).

### Loop gains

The deck computes and prints

    Kp = TPW·G·K·S·Kvi/f        Ki = Tref·ICP·gm_v2i·Kvi/(CINT·f)

with TPW = Tref/2 − t_reset (the pulse width at lock) and S = α·IRING/CRAMP (0.3 V/ns). The values above give Kp = 0.1545 and Ki = 0.00576. For example, a 100 ps start error leaves 30 mV between the holds, and the OTA draws 7.8 µA from IPROP. The 30 µA limit is reached only at about 385 ps.

### Running

    python3 benches/behavioural/run.py [folder] [--phase-step PS]

The folder defaults to `/tmp/run_behav` and the step to 100 ps (DIV late). The script writes the deck with that step into the folder, with a start-up file for one ngspice thread, and runs it. `loop.sp` also runs by itself (`ngspice -b loop.sp`) in any folder that holds a copy of `blocks.sp`, and writes `loop.wrdata` there.

| Output | Meaning |
|---|---|
| start_error_ps | e[0] as measured |
| kp, ki | loop gains printed by the deck |
| cpu_s | CPU seconds of the ngspice run |
| lock_ns | time of the first REF edge from which every REF edge is within 10 ps of its DIV edge, with at least 150 ns of run after it |
| phase_errors.csv | e[k] for the first 60 cycles, beside the sampled-loop model e[k+1] = (1 − Kp)·e[k] − Ki·(e[0] + ... + e[k]) started from the same e[0] |

Times are from the start of the run, and the first REF rise is at 3.3 ns. The script exits non-zero when ngspice fails, an edge cannot be paired, or the loop never locks.

### Results

From the model (`run.py`, behavioural blocks, tt, the plan's parameters, no wire loads so wire_scale does not apply), 350 ns at a 1 ps maximum step:

| Start | e[0] | lock_ns | cpu_s |
|---|---|---|---|
| DIV late | 100.0 ps | 159.3 | 21.7 |
| DIV early | −99.2 ps | 159.3 | 23.0 |

From the DIV-late start, e[k] runs 100.0, 84.7, 72.0, 59.7, 48.7, 38.7, 30.7, 23.7, 17.3, 12.2 ps, so the first steps follow (1 − Kp)^k. The integral path then takes over. e[k] crosses zero after cycle 12, undershoots to −14.5 ps near cycle 24 and returns at the integral rate, so lock is set by this tail passing 10 ps at cycle 39 and not by the proportional decay. Over the 60 cycles the run stays within 2.1 ps of the sampled-loop model.

### Limits

An XSPICE bridge reads an analog edge at the first time point after the crossing, so edges are resolved to the 1 ps step. e[k] carries up to about 1 ps of dither from this, and the loop rests within about 1 ps of zero. Supply and temperature enter only through the fitted parameters. The band pins, VBN and VBP are not read.
