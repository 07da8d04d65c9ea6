* Behavioural stand-ins for the loop blocks, with the transistor blocks' port orders

* Digital primitives. Every delay is given explicitly because the XSPICE defaults
* are 1 ns. Bridge outputs switch in 0.2 ps so that an edge reaches the next
* bridge within a fraction of the 1 ps time step. Internal digital nets carry a
* _d or _q suffix because ngspice ignores case, so a net named ref would be the
* REF port itself.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2p t_fall=0.2p)
.model logic_high d_pullup
.model edge_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model xor_gate d_xor(rise_delay=1p fall_delay=1p)
.model nor_gate d_nor(rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)
.model short_delay d_buffer(rise_delay=5p fall_delay=5p)


* Ring: frequency kvi*IRING, where VCN carries IRING at iscale volts an ampere.
* The phase is kept in cycles on a 1 nF integrator and each output is a steep
* function of it, so an edge falls exactly where the phase crosses its level.
* The phase starts at 0.75 (P0 low, N0 high) and stands still while EN is low,
* so the first P0 rise comes a quarter cycle after release. The band pins are
* not read, because the fitted kvi and V2I line already belong to one band.
.subckt ring VCP VCN B3 B2 B1 B0 EN P0 P1 P2 P3 N0 N1 N2 N3 VDD VSS
+ params: kvi=1e12 iscale=100 sharpness=20
bfrequency VSS phase I = 1n*{kvi}*max(V(VCN), 0)/{iscale}*max(min(V(EN)/V(VDD), 1), 0)
cphase phase VSS 1n ic=0.75

* stage outputs, one eighth of a cycle apart
bp0 P0 VSS V = V(VDD)*(0.5 + 0.5*tanh({sharpness}*sin(2*pi*V(phase))))
bp1 P1 VSS V = V(VDD)*(0.5 + 0.5*tanh({sharpness}*sin(2*pi*(V(phase) - 0.125))))
bp2 P2 VSS V = V(VDD)*(0.5 + 0.5*tanh({sharpness}*sin(2*pi*(V(phase) - 0.25))))
bp3 P3 VSS V = V(VDD)*(0.5 + 0.5*tanh({sharpness}*sin(2*pi*(V(phase) - 0.375))))
bn0 N0 VSS V = V(VDD) - V(P0)
bn1 N1 VSS V = V(VDD) - V(P1)
bn2 N2 VSS V = V(VDD) - V(P2)
bn3 N3 VSS V = V(VDD) - V(P3)
.ends ring


* V2I: IRING from VINT and the current drawn out of IPROP
.subckt v2i VINT IPROP IRAMP VBN EN VCP VCN VDD VSS
+ params: i_low=3.6m gm=3.6m k_prop=4 alpha=0.01 iscale=100
* IPROP sits 0.35 V below VDD, as on the PMOS master
vmaster VDD IPROP 0.35
biring iring VSS V = u(V(EN) - V(VDD)/2)*max({i_low} + {gm}*(V(VINT) - 0.2) + {k_prop}*I(vmaster), 0)

* ring control lines and ramp mirror
bvcn VCN VSS V = {iscale}*V(iring)
bvcp VCP VSS V = V(VDD) - {iscale}*V(iring)
bramp VDD IRAMP I = {alpha}*V(iring)
.ends v2i


* Tri-state PFD
.subckt pfd REF DIV CLR UP UPB DN DNB RST VDD VSS params: reset_delay=20p
abridge [REF DIV CLR] [ref_d div_d clear_d] bridge_in
ahigh high logic_high
aup high ref_d NULL reset up_q NULL edge_flop
adn high div_d NULL reset dn_q NULL edge_flop
aboth [up_q dn_q] both reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay={reset_delay})
areset [both clear_d] reset or_gate
aout [up_q ~up_q dn_q ~dn_q both] [UP UPB DN DNB RST] bridge_out
.ends pfd


* Integral pump, CINT and the VINT preset switch
.subckt cp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 VBN VBP PRE VPRE VINT VDD VSS
+ params: iunit=2u cint=10p gpre=10m
bcode code VSS V = 8*u(V(ICP3) - V(VDD)/2) + 4*u(V(ICP2) - V(VDD)/2)
+ + 2*u(V(ICP1) - V(VDD)/2) + u(V(ICP0) - V(VDD)/2)
bpump VDD VINT I = {iunit}*V(code)*(V(UP) - V(DN))/V(VDD)
bpreset VPRE VINT I = {gpre}*(V(VPRE) - V(VINT))*u(V(PRE) - V(VDD)/2)
cint VINT VSS {cint}
.ends cp


* THCP: one ramp from DIVE, main hold at REF, replica hold at DIV, and an
* output pulse from the PFD reset to REF fall. The ramp, both holds and the
* gate all release on a 5 ps pulse at REF fall.
.subckt thcp DIVE DIV REF RST EN IRAMP VBN IPROP VDD VSS
+ params: cramp=133.3f gm=0.26m ilim=30u
abridge [DIVE DIV REF RST EN] [dive_d div_d ref_d rst_d enable_d] bridge_in
ahigh high logic_high
alate ref_d ref_late short_delay
aend [~ref_d ref_late] release and_gate
arun high dive_d NULL release run NULL edge_flop
amain high ref_d NULL release main_held NULL edge_flop
areplica high div_d NULL release replica_held NULL edge_flop
agate high rst_d NULL release gate_on NULL edge_flop
adrive [gate_on enable_d] drive and_gate
aout [run main_held replica_held drive] [run_a main_held_a replica_held_a drive_a] bridge_out

* ramp and its reset
cramp IRAMP VSS {cramp}
breset IRAMP VSS I = 0.1*V(IRAMP)*(1 - V(run_a)/V(VDD))

* buffered holds, 2 ps tracking time constant
bmain VSS main I = 50m*(V(IRAMP) - V(main))*(1 - V(main_held_a)/V(VDD))
cmain main VSS 100f
breplica VSS replica I = 50m*(V(IRAMP) - V(replica))*(1 - V(replica_held_a)/V(VDD))
creplica replica VSS 100f

* OTA into IPROP, drawing current out of it when DIV is late
bota IPROP VSS I = max(-{ilim}, min({ilim}, {gm}*(V(replica) - V(main))))*V(drive_a)/V(VDD)
.ends thcp


* Divide by two
.subckt div2 CK Q QB VDD VSS
abridge [CK] [clock_d] bridge_in
atoggle state_b clock_d NULL NULL state state_b edge_flop
aout [state state_b] [Q QB] bridge_out
.ends div2


* Divide by M = 4 + code. A three-bit counter runs up to 7 and loads 4 - code
* at terminal count. DIV is registered from count 6 and DIVE from count 5, so
* both are one CK period long and glitch-free. RST clears the counter, so the
* first DIV rise comes 7 CK periods after RST falls.
.subckt divm CK M2 M1 M0 RST DIV DIVE VDD VSS
abridge [CK M2 M1 M0 RST] [clock_d m2_d m1_d m0_d reset_d] bridge_in

* load value
aload1 [m1_d m0_d] load1 xor_gate
aload2 [m2_d m1_d m0_d] load2 nor_gate

* increment
acarry [count1 count0] carry and_gate
aincrement1 [count1 count0] increment1 xor_gate
aincrement2 [count2 carry] increment2 xor_gate
aterminal [count2 count1 count0] terminal and_gate

* next state
aload_bit0 [terminal m0_d] take_load0 and_gate
acount_bit0 [~terminal ~count0] take_count0 and_gate
anext0 [take_load0 take_count0] next0 or_gate
aload_bit1 [terminal load1] take_load1 and_gate
acount_bit1 [~terminal increment1] take_count1 and_gate
anext1 [take_load1 take_count1] next1 or_gate
aload_bit2 [terminal load2] take_load2 and_gate
acount_bit2 [~terminal increment2] take_count2 and_gate
anext2 [take_load2 take_count2] next2 or_gate

* counter and output registers
acount0 next0 clock_d NULL reset_d count0 NULL edge_flop
acount1 next1 clock_d NULL reset_d count1 NULL edge_flop
acount2 next2 clock_d NULL reset_d count2 NULL edge_flop
adecode6 [count2 count1 ~count0] at6 and_gate
adecode5 [count2 ~count1 count0] at5 and_gate
adiv at6 clock_d NULL reset_d div_q NULL edge_flop
adive at5 clock_d NULL reset_d dive_q NULL edge_flop
aout [div_q dive_q] [DIV DIVE] bridge_out
.ends divm
