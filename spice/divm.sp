* divm: divide-by-4-to-8 counter with synchronous load
.subckt divm CK M2 M1 M0 RST DIV DIVE VDD VSS

* A three-bit down counter (c2 c1 c0) loads the code M2 M1 M0 while DIV is high and wraps
* through 0 to 7, so its terminal state 5 comes M = 4 + code clocks after each load.
* DIVE is registered from state 7 and DIV from DIVE. Every flip-flop is a positive-edge
* TSPC stage, with the load multiplexer merged into the first stage of each counter bit.
*
* RST must stay high for at least four CK rising edges. DIV then first rises on the M-th
* CK rising edge after RST falls, or on the one after if RST falls inside the setup window
* of the reset synchronizer.

* local clock buffer
ncb_p ckb CK VDD VDD pmos_lvt l=20n nfin=2       $ one small gate on div2
ncb_n ckb CK VSS VSS nmos_lvt l=20n nfin=2
nck_p clk ckb VDD VDD pmos_lvt l=20n nfin=4      $ drives 24 clocked gates
nck_n clk ckb VSS VSS nmos_lvt l=20n nfin=4

* reset synchronizer
* RST comes from the REF domain, so it is sampled once and only rstn reaches the counter.
* The output is the dynamic node, which is fine while CK runs.
nr_p1 r_p RST VDD VDD pmos_lvt l=20n nfin=2      $ minimum logic devices from here on
nr_p2 r_a clk r_p VDD pmos_lvt l=20n nfin=2
nr_n1 r_a RST VSS VSS nmos_lvt l=20n nfin=2
nr_p3 r_b clk VDD VDD pmos_lvt l=20n nfin=2
nr_n2 r_b r_a r_n VSS nmos_lvt l=20n nfin=2
nr_n3 r_n clk VSS VSS nmos_lvt l=20n nfin=2
nr_p4 rstn r_b VDD VDD pmos_lvt l=20n nfin=2
nr_n4 rstn r_b r_m VSS nmos_lvt l=20n nfin=2
nr_n5 r_m clk VSS VSS nmos_lvt l=20n nfin=2

* load = DIV or reset
nld_p1 load divn VDD VDD pmos_lvt l=20n nfin=2
nld_p2 load rstn VDD VDD pmos_lvt l=20n nfin=2
nld_n1 load divn ld_s VSS nmos_lvt l=20n nfin=2
nld_n2 ld_s rstn VSS VSS nmos_lvt l=20n nfin=2
nlb_p loadb load VDD VDD pmos_lvt l=20n nfin=2
nlb_n loadb load VSS VSS nmos_lvt l=20n nfin=2

* count terms
* x1 = c1 xnor c0
nx1_p1 x1_u c1 VDD VDD pmos_lvt l=20n nfin=2
nx1_p2 x1_u c0n VDD VDD pmos_lvt l=20n nfin=2
nx1_p3 x1 c1n x1_u VDD pmos_lvt l=20n nfin=2
nx1_p4 x1 c0 x1_u VDD pmos_lvt l=20n nfin=2
nx1_n1 x1 c1 x1_l1 VSS nmos_lvt l=20n nfin=2
nx1_n2 x1_l1 c0n VSS VSS nmos_lvt l=20n nfin=2
nx1_n3 x1 c1n x1_l2 VSS nmos_lvt l=20n nfin=2
nx1_n4 x1_l2 c0 VSS VSS nmos_lvt l=20n nfin=2

* x2 = c2 xnor (c1 or c0)
nz_p1 z_s c1 VDD VDD pmos_lvt l=20n nfin=2
nz_p2 zn c0 z_s VDD pmos_lvt l=20n nfin=2
nz_n1 zn c1 VSS VSS nmos_lvt l=20n nfin=2
nz_n2 zn c0 VSS VSS nmos_lvt l=20n nfin=2
nzi_p z zn VDD VDD pmos_lvt l=20n nfin=2
nzi_n z zn VSS VSS nmos_lvt l=20n nfin=2
nx2_p1 x2_u c2 VDD VDD pmos_lvt l=20n nfin=2
nx2_p2 x2_u zn VDD VDD pmos_lvt l=20n nfin=2
nx2_p3 x2 c2n x2_u VDD pmos_lvt l=20n nfin=2
nx2_p4 x2 z x2_u VDD pmos_lvt l=20n nfin=2
nx2_n1 x2 c2 x2_l1 VSS nmos_lvt l=20n nfin=2
nx2_n2 x2_l1 zn VSS VSS nmos_lvt l=20n nfin=2
nx2_n3 x2 c2n x2_l2 VSS nmos_lvt l=20n nfin=2
nx2_n4 x2_l2 z VSS VSS nmos_lvt l=20n nfin=2

* bit 0, next = load ? M0 : not c0
n0_p1 b0_u load VDD VDD pmos_lvt l=20n nfin=2
n0_p2 b0_u M0 VDD VDD pmos_lvt l=20n nfin=2
n0_p3 b0_p loadb b0_u VDD pmos_lvt l=20n nfin=2
n0_p4 b0_p c0n b0_u VDD pmos_lvt l=20n nfin=2
n0_p5 b0_a clk b0_p VDD pmos_lvt l=20n nfin=2
n0_n1 b0_a load b0_l1 VSS nmos_lvt l=20n nfin=2
n0_n2 b0_l1 M0 VSS VSS nmos_lvt l=20n nfin=2
n0_n3 b0_a loadb b0_l2 VSS nmos_lvt l=20n nfin=2
n0_n4 b0_l2 c0n VSS VSS nmos_lvt l=20n nfin=2
n0_p6 b0_b clk VDD VDD pmos_lvt l=20n nfin=2
n0_n5 b0_b b0_a b0_n VSS nmos_lvt l=20n nfin=2
n0_n6 b0_n clk VSS VSS nmos_lvt l=20n nfin=2
n0_p7 c0n b0_b VDD VDD pmos_lvt l=20n nfin=2
n0_n7 c0n b0_b b0_m VSS nmos_lvt l=20n nfin=2
n0_n8 b0_m clk VSS VSS nmos_lvt l=20n nfin=2
n0_p8 c0 c0n VDD VDD pmos_lvt l=20n nfin=2
n0_n9 c0 c0n VSS VSS nmos_lvt l=20n nfin=2

* bit 1, next = load ? M1 : x1
n1_p1 b1_u load VDD VDD pmos_lvt l=20n nfin=2
n1_p2 b1_u M1 VDD VDD pmos_lvt l=20n nfin=2
n1_p3 b1_p loadb b1_u VDD pmos_lvt l=20n nfin=2
n1_p4 b1_p x1 b1_u VDD pmos_lvt l=20n nfin=2
n1_p5 b1_a clk b1_p VDD pmos_lvt l=20n nfin=2
n1_n1 b1_a load b1_l1 VSS nmos_lvt l=20n nfin=2
n1_n2 b1_l1 M1 VSS VSS nmos_lvt l=20n nfin=2
n1_n3 b1_a loadb b1_l2 VSS nmos_lvt l=20n nfin=2
n1_n4 b1_l2 x1 VSS VSS nmos_lvt l=20n nfin=2
n1_p6 b1_b clk VDD VDD pmos_lvt l=20n nfin=2
n1_n5 b1_b b1_a b1_n VSS nmos_lvt l=20n nfin=2
n1_n6 b1_n clk VSS VSS nmos_lvt l=20n nfin=2
n1_p7 c1n b1_b VDD VDD pmos_lvt l=20n nfin=2
n1_n7 c1n b1_b b1_m VSS nmos_lvt l=20n nfin=2
n1_n8 b1_m clk VSS VSS nmos_lvt l=20n nfin=2
n1_p8 c1 c1n VDD VDD pmos_lvt l=20n nfin=2
n1_n9 c1 c1n VSS VSS nmos_lvt l=20n nfin=2

* bit 2, next = load ? M2 : x2
n2_p1 b2_u load VDD VDD pmos_lvt l=20n nfin=2
n2_p2 b2_u M2 VDD VDD pmos_lvt l=20n nfin=2
n2_p3 b2_p loadb b2_u VDD pmos_lvt l=20n nfin=2
n2_p4 b2_p x2 b2_u VDD pmos_lvt l=20n nfin=2
n2_p5 b2_a clk b2_p VDD pmos_lvt l=20n nfin=2
n2_n1 b2_a load b2_l1 VSS nmos_lvt l=20n nfin=2
n2_n2 b2_l1 M2 VSS VSS nmos_lvt l=20n nfin=2
n2_n3 b2_a loadb b2_l2 VSS nmos_lvt l=20n nfin=2
n2_n4 b2_l2 x2 VSS VSS nmos_lvt l=20n nfin=2
n2_p6 b2_b clk VDD VDD pmos_lvt l=20n nfin=2
n2_n5 b2_b b2_a b2_n VSS nmos_lvt l=20n nfin=2
n2_n6 b2_n clk VSS VSS nmos_lvt l=20n nfin=2
n2_p7 c2n b2_b VDD VDD pmos_lvt l=20n nfin=2
n2_n7 c2n b2_b b2_m VSS nmos_lvt l=20n nfin=2
n2_n8 b2_m clk VSS VSS nmos_lvt l=20n nfin=2
n2_p8 c2 c2n VDD VDD pmos_lvt l=20n nfin=2
n2_n9 c2 c2n VSS VSS nmos_lvt l=20n nfin=2

* DIVE, next = state 7
ne_p1 e_p c2 VDD VDD pmos_lvt l=20n nfin=2
ne_p2 e_p c1 VDD VDD pmos_lvt l=20n nfin=2
ne_p3 e_p c0 VDD VDD pmos_lvt l=20n nfin=2
ne_p4 e_a clk e_p VDD pmos_lvt l=20n nfin=2
ne_n1 e_a c2 e_l1 VSS nmos_lvt l=20n nfin=2
ne_n2 e_l1 c1 e_l2 VSS nmos_lvt l=20n nfin=2
ne_n3 e_l2 c0 VSS VSS nmos_lvt l=20n nfin=2
ne_p5 e_b clk VDD VDD pmos_lvt l=20n nfin=2
ne_n4 e_b e_a e_n VSS nmos_lvt l=20n nfin=2
ne_n5 e_n clk VSS VSS nmos_lvt l=20n nfin=2
ne_p6 diven e_b VDD VDD pmos_lvt l=20n nfin=2
ne_n6 diven e_b e_m VSS nmos_lvt l=20n nfin=2
ne_n7 e_m clk VSS VSS nmos_lvt l=20n nfin=2
ne_p7 DIVE diven VDD VDD pmos_lvt l=20n nfin=4   $ PFD, THCP and wire, about 5 fF
ne_n8 DIVE diven VSS VSS nmos_lvt l=20n nfin=4

* DIV, next = DIVE
nd_p1 d_p DIVE VDD VDD pmos_lvt l=20n nfin=2
nd_p2 d_a clk d_p VDD pmos_lvt l=20n nfin=2
nd_n1 d_a DIVE VSS VSS nmos_lvt l=20n nfin=2
nd_p3 d_b clk VDD VDD pmos_lvt l=20n nfin=2
nd_n2 d_b d_a d_n VSS nmos_lvt l=20n nfin=2
nd_n3 d_n clk VSS VSS nmos_lvt l=20n nfin=2
nd_p4 divn d_b VDD VDD pmos_lvt l=20n nfin=2
nd_n4 divn d_b d_m VSS nmos_lvt l=20n nfin=2
nd_n5 d_m clk VSS VSS nmos_lvt l=20n nfin=2
nd_p5 DIV divn VDD VDD pmos_lvt l=20n nfin=4     $ PFD, THCP and wire, about 5 fF
nd_n6 DIV divn VSS VSS nmos_lvt l=20n nfin=4

* wire loads
cw_ckb ckb VSS {0.15f*wire_scale}
cw_clk clk VSS {0.15f*wire_scale}
cw_r_p r_p VSS {0.15f*wire_scale}
cw_r_a r_a VSS {0.15f*wire_scale}
cw_r_b r_b VSS {0.15f*wire_scale}
cw_r_n r_n VSS {0.15f*wire_scale}
cw_r_m r_m VSS {0.15f*wire_scale}
cw_rstn rstn VSS {0.15f*wire_scale}
cw_load load VSS {0.15f*wire_scale}
cw_ld_s ld_s VSS {0.15f*wire_scale}
cw_loadb loadb VSS {0.15f*wire_scale}
cw_x1_u x1_u VSS {0.15f*wire_scale}
cw_x1_l1 x1_l1 VSS {0.15f*wire_scale}
cw_x1_l2 x1_l2 VSS {0.15f*wire_scale}
cw_x1 x1 VSS {0.15f*wire_scale}
cw_z_s z_s VSS {0.15f*wire_scale}
cw_zn zn VSS {0.15f*wire_scale}
cw_z z VSS {0.15f*wire_scale}
cw_x2_u x2_u VSS {0.15f*wire_scale}
cw_x2_l1 x2_l1 VSS {0.15f*wire_scale}
cw_x2_l2 x2_l2 VSS {0.15f*wire_scale}
cw_x2 x2 VSS {0.15f*wire_scale}
cw_b0_u b0_u VSS {0.15f*wire_scale}
cw_b0_p b0_p VSS {0.15f*wire_scale}
cw_b0_a b0_a VSS {0.15f*wire_scale}
cw_b0_l1 b0_l1 VSS {0.15f*wire_scale}
cw_b0_l2 b0_l2 VSS {0.15f*wire_scale}
cw_b0_b b0_b VSS {0.15f*wire_scale}
cw_b0_n b0_n VSS {0.15f*wire_scale}
cw_b0_m b0_m VSS {0.15f*wire_scale}
cw_c0n c0n VSS {0.15f*wire_scale}
cw_c0 c0 VSS {0.15f*wire_scale}
cw_b1_u b1_u VSS {0.15f*wire_scale}
cw_b1_p b1_p VSS {0.15f*wire_scale}
cw_b1_a b1_a VSS {0.15f*wire_scale}
cw_b1_l1 b1_l1 VSS {0.15f*wire_scale}
cw_b1_l2 b1_l2 VSS {0.15f*wire_scale}
cw_b1_b b1_b VSS {0.15f*wire_scale}
cw_b1_n b1_n VSS {0.15f*wire_scale}
cw_b1_m b1_m VSS {0.15f*wire_scale}
cw_c1n c1n VSS {0.15f*wire_scale}
cw_c1 c1 VSS {0.15f*wire_scale}
cw_b2_u b2_u VSS {0.15f*wire_scale}
cw_b2_p b2_p VSS {0.15f*wire_scale}
cw_b2_a b2_a VSS {0.15f*wire_scale}
cw_b2_l1 b2_l1 VSS {0.15f*wire_scale}
cw_b2_l2 b2_l2 VSS {0.15f*wire_scale}
cw_b2_b b2_b VSS {0.15f*wire_scale}
cw_b2_n b2_n VSS {0.15f*wire_scale}
cw_b2_m b2_m VSS {0.15f*wire_scale}
cw_c2n c2n VSS {0.15f*wire_scale}
cw_c2 c2 VSS {0.15f*wire_scale}
cw_e_p e_p VSS {0.15f*wire_scale}
cw_e_a e_a VSS {0.15f*wire_scale}
cw_e_l1 e_l1 VSS {0.15f*wire_scale}
cw_e_l2 e_l2 VSS {0.15f*wire_scale}
cw_e_b e_b VSS {0.15f*wire_scale}
cw_e_n e_n VSS {0.15f*wire_scale}
cw_e_m e_m VSS {0.15f*wire_scale}
cw_diven diven VSS {0.15f*wire_scale}
cw_DIVE DIVE VSS {0.15f*wire_scale}
cw_d_p d_p VSS {0.15f*wire_scale}
cw_d_a d_a VSS {0.15f*wire_scale}
cw_d_b d_b VSS {0.15f*wire_scale}
cw_d_n d_n VSS {0.15f*wire_scale}
cw_d_m d_m VSS {0.15f*wire_scale}
cw_divn divn VSS {0.15f*wire_scale}
cw_DIV DIV VSS {0.15f*wire_scale}
.ends divm
