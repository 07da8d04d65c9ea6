* divm: divide-by-4-to-8 counter with synchronous load
.subckt divm CK M2 M1 M0 RST DIV DIVE VDD VSS

* A three-bit Johnson counter (c2 c1 c0) runs 000 001 011 111 110 100 and back to 000.
* DIVE is registered from state 100 and DIV from DIVE. While load is high the counter takes
* the state for the code (codes 0 to 4 give 110 111 011 001 000), which reaches 100 after
* code + 2 clocks, so the period is M = 4 + code. load is DIV, or RST registered once.
*
* Every flip-flop is a TSPC stage with its logic in the precharged middle stage. Those
* stages read only the clocked inverters below and M2..M0. A clocked inverter can fall but
* never rise while clk is high, so a late input cannot discharge a middle stage wrongly.
*
* RST must stay high for at least three CK rising edges. DIV then first rises on the M-th
* CK rising edge after RST falls, or on the one after if RST falls inside the setup window
* of the load register.

* local clock buffer
ncb_p ckb CK VDD VDD pmos_lvt l=20n nfin=2       $ one small gate on div2
ncb_n ckb CK VSS VSS nmos_lvt l=20n nfin=2
nck_p clk ckb VDD VDD pmos_lvt l=20n nfin=4      $ drives 48 clocked fins
nck_n clk ckb VSS VSS nmos_lvt l=20n nfin=4

* clocked inverters, minimum logic devices from here on
nh0_p h0_s c0 VDD VDD pmos_lvt l=20n nfin=2
nh0_c c0n clk h0_s VDD pmos_lvt l=20n nfin=2
nh0_n c0n c0 VSS VSS nmos_lvt l=20n nfin=2
nh1_p h1_s c1n VDD VDD pmos_lvt l=20n nfin=2
nh1_c c1 clk h1_s VDD pmos_lvt l=20n nfin=2
nh1_n c1 c1n VSS VSS nmos_lvt l=20n nfin=2
nh2_p h2_s c2 VDD VDD pmos_lvt l=20n nfin=2
nh2_c c2n clk h2_s VDD pmos_lvt l=20n nfin=2
nh2_n c2n c2 VSS VSS nmos_lvt l=20n nfin=2
nhe_p he_s DIVE VDD VDD pmos_lvt l=20n nfin=2
nhe_c en clk he_s VDD pmos_lvt l=20n nfin=2
nhe_n en DIVE VSS VSS nmos_lvt l=20n nfin=2
nhr_p hr_s RST VDD VDD pmos_lvt l=20n nfin=2
nhr_c rn clk hr_s VDD pmos_lvt l=20n nfin=2
nhr_n rn RST VSS VSS nmos_lvt l=20n nfin=2
nhl_p hl_s loadn VDD VDD pmos_lvt l=20n nfin=2
nhl_c ld clk hl_s VDD pmos_lvt l=20n nfin=2
nhl_n ld loadn VSS VSS nmos_lvt l=20n nfin=2
nhk_p hk_s load VDD VDD pmos_lvt l=20n nfin=2
nhk_c ldn clk hk_s VDD pmos_lvt l=20n nfin=2
nhk_n ldn load VSS VSS nmos_lvt l=20n nfin=2

* static helpers
nlb_p load loadn VDD VDD pmos_lvt l=20n nfin=2
nlb_n load loadn VSS VSS nmos_lvt l=20n nfin=2
* loadn droops during a long clk-low phase at ss, and the clock-edge dip of its output
* latch then passes through the inverter and discharges ldn, so a weak keeper holds it.
nlb_k loadn load VDD VDD pmos_lvt l=40n nfin=1     $ weak, loses to the latch
nm_p1 m_s M1 VDD VDD pmos_lvt l=20n nfin=2
nm_p2 m12n M2 m_s VDD pmos_lvt l=20n nfin=2
nm_n1 m12n M1 VSS VSS nmos_lvt l=20n nfin=2
nm_n2 m12n M2 VSS VSS nmos_lvt l=20n nfin=2

* shared foot of the precharged stages
nft foot clk VSS VSS nmos_lvt l=20n nfin=10      $ six stages, sets the DIV and DIVE edge match

* c0 = load ? M0 or M1 : not c2
n0_pc b0 clk VDD VDD pmos_lvt l=20n nfin=2
n0_a1 b0 ldn b0_a VSS nmos_lvt l=20n nfin=2
n0_a2 b0_a c2n foot VSS nmos_lvt l=20n nfin=2
n0_b1 b0 ld b0_b VSS nmos_lvt l=20n nfin=2
n0_b2 b0_b M0 foot VSS nmos_lvt l=20n nfin=2
n0_b3 b0_b M1 foot VSS nmos_lvt l=20n nfin=2

* not c1 = load ? M2 or (M1 and M0) : not c0
n1_pc b1 clk VDD VDD pmos_lvt l=20n nfin=2
n1_a1 b1 ldn b1_a VSS nmos_lvt l=20n nfin=2
n1_a2 b1_a c0n foot VSS nmos_lvt l=20n nfin=2
n1_b1 b1 ld b1_b VSS nmos_lvt l=20n nfin=2
n1_b2 b1_b M2 foot VSS nmos_lvt l=20n nfin=2
n1_b3 b1_b M1 b1_c VSS nmos_lvt l=20n nfin=2
n1_b4 b1_c M0 foot VSS nmos_lvt l=20n nfin=2

* c2 = load ? not (M2 or M1) : c1
n2_pc b2 clk VDD VDD pmos_lvt l=20n nfin=2
n2_a1 b2 ldn b2_a VSS nmos_lvt l=20n nfin=2
n2_a2 b2_a c1 foot VSS nmos_lvt l=20n nfin=2
n2_b1 b2 ld b2_b VSS nmos_lvt l=20n nfin=2
n2_b2 b2_b m12n foot VSS nmos_lvt l=20n nfin=2

* not DIVE = c1 or not c2 or load
* The load term stops a stray second DIVE/DIV pair from living on. Without it a disturbed
* counter at M = 4 can settle into DIV every second clock until the next RST.
ne_pc be clk VDD VDD pmos_lvt l=20n nfin=2
ne_a be c1 foot VSS nmos_lvt l=20n nfin=4         $ DIVE fall in step with DIV rise
ne_b be c2n foot VSS nmos_lvt l=20n nfin=4
ne_c be ld foot VSS nmos_lvt l=20n nfin=2

* not DIV = not DIVE
nd_pc bd clk VDD VDD pmos_lvt l=20n nfin=2
nd_a bd en foot VSS nmos_lvt l=20n nfin=4         $ DIV width

* not load = not DIVE and not RST
nl_pc bl clk VDD VDD pmos_lvt l=20n nfin=2
nl_a bl en bl_a VSS nmos_lvt l=20n nfin=2
nl_b bl_a rn foot VSS nmos_lvt l=20n nfin=2

* output latches
nq0_p c0 b0 VDD VDD pmos_lvt l=20n nfin=2
nq0_n c0 b0 q0_s VSS nmos_lvt l=20n nfin=2
nq0_c q0_s clk VSS VSS nmos_lvt l=20n nfin=2
nq1_p c1n b1 VDD VDD pmos_lvt l=20n nfin=2
nq1_n c1n b1 q1_s VSS nmos_lvt l=20n nfin=2
nq1_c q1_s clk VSS VSS nmos_lvt l=20n nfin=2
nq2_p c2 b2 VDD VDD pmos_lvt l=20n nfin=2
nq2_n c2 b2 q2_s VSS nmos_lvt l=20n nfin=2
nq2_c q2_s clk VSS VSS nmos_lvt l=20n nfin=2
nqe_p diven be VDD VDD pmos_lvt l=20n nfin=2
nqe_n diven be qe_s VSS nmos_lvt l=20n nfin=2
nqe_c qe_s clk VSS VSS nmos_lvt l=20n nfin=2
nqd_p divn bd VDD VDD pmos_lvt l=20n nfin=2
nqd_n divn bd qd_s VSS nmos_lvt l=20n nfin=2
nqd_c qd_s clk VSS VSS nmos_lvt l=20n nfin=2
nql_p loadn bl VDD VDD pmos_lvt l=20n nfin=2
nql_n loadn bl ql_s VSS nmos_lvt l=20n nfin=2
nql_c ql_s clk VSS VSS nmos_lvt l=20n nfin=2

* outputs
noe_p DIVE diven VDD VDD pmos_lvt l=20n nfin=4   $ PFD, THCP and wire, about 5 fF
noe_n DIVE diven VSS VSS nmos_lvt l=20n nfin=4
nod_p DIV divn VDD VDD pmos_lvt l=20n nfin=4     $ PFD, THCP and wire, about 5 fF
nod_n DIV divn VSS VSS nmos_lvt l=20n nfin=4

* wire loads
cw_ckb ckb VSS {0.15f*wire_scale}
cw_clk clk VSS {0.15f*wire_scale}
cw_h0_s h0_s VSS {0.15f*wire_scale}
cw_h1_s h1_s VSS {0.15f*wire_scale}
cw_h2_s h2_s VSS {0.15f*wire_scale}
cw_he_s he_s VSS {0.15f*wire_scale}
cw_hr_s hr_s VSS {0.15f*wire_scale}
cw_hl_s hl_s VSS {0.15f*wire_scale}
cw_hk_s hk_s VSS {0.15f*wire_scale}
cw_c0n c0n VSS {0.15f*wire_scale}
cw_c1 c1 VSS {0.15f*wire_scale}
cw_c2n c2n VSS {0.15f*wire_scale}
cw_en en VSS {0.15f*wire_scale}
cw_rn rn VSS {0.15f*wire_scale}
cw_ld ld VSS {0.15f*wire_scale}
cw_ldn ldn VSS {0.15f*wire_scale}
cw_load load VSS {0.15f*wire_scale}
cw_m_s m_s VSS {0.15f*wire_scale}
cw_m12n m12n VSS {0.15f*wire_scale}
cw_foot foot VSS {0.15f*wire_scale}
cw_b0 b0 VSS {0.15f*wire_scale}
cw_b0_a b0_a VSS {0.15f*wire_scale}
cw_b0_b b0_b VSS {0.15f*wire_scale}
cw_b1 b1 VSS {0.15f*wire_scale}
cw_b1_a b1_a VSS {0.15f*wire_scale}
cw_b1_b b1_b VSS {0.15f*wire_scale}
cw_b1_c b1_c VSS {0.15f*wire_scale}
cw_b2 b2 VSS {0.15f*wire_scale}
cw_b2_a b2_a VSS {0.15f*wire_scale}
cw_b2_b b2_b VSS {0.15f*wire_scale}
cw_be be VSS {0.15f*wire_scale}
cw_bd bd VSS {0.15f*wire_scale}
cw_bl bl VSS {0.15f*wire_scale}
cw_bl_a bl_a VSS {0.15f*wire_scale}
cw_q0_s q0_s VSS {0.15f*wire_scale}
cw_q1_s q1_s VSS {0.15f*wire_scale}
cw_q2_s q2_s VSS {0.15f*wire_scale}
cw_qe_s qe_s VSS {0.15f*wire_scale}
cw_qd_s qd_s VSS {0.15f*wire_scale}
cw_ql_s ql_s VSS {0.15f*wire_scale}
cw_c0 c0 VSS {0.15f*wire_scale}
cw_c1n c1n VSS {0.15f*wire_scale}
cw_c2 c2 VSS {0.15f*wire_scale}
cw_diven diven VSS {0.15f*wire_scale}
cw_divn divn VSS {0.15f*wire_scale}
cw_loadn loadn VSS {0.15f*wire_scale}
cw_DIVE DIVE VSS {0.15f*wire_scale}
cw_DIV DIV VSS {0.15f*wire_scale}
.ends divm
