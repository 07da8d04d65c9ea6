* ring: four-stage pseudo-differential current-starved ring oscillator
.subckt ring VCP VCN B3 B2 B1 B0 EN P0 P1 P2 P3 N0 N1 N2 N3 VDD VSS

* enable hold
nen_p ENB EN VDD VDD pmos_lvt l=20n nfin=8 $ drives four hold gates
nen_n ENB EN VSS VSS nmos_lvt l=20n nfin=8
* EN low holds every output, P0 low and N0 high and the rest as a running ring
* would follow them. Holding stage 0 alone is not enough, because VCP is off
* too and the other stages would float and fall back into the P = N latch.
nhold_p0 P0 ENB VSS VSS nmos_lvt l=20n nfin=84 $ beats the starved drive at ff
nhold_n0 N0 EN VDD VDD pmos_lvt l=20n nfin=84
nhold_p1 P1 EN VDD VDD pmos_lvt l=20n nfin=84
nhold_n1 N1 ENB VSS VSS nmos_lvt l=20n nfin=84
nhold_p2 P2 ENB VSS VSS nmos_lvt l=20n nfin=84
nhold_n2 N2 EN VDD VDD pmos_lvt l=20n nfin=84
nhold_p3 P3 EN VDD VDD pmos_lvt l=20n nfin=84
nhold_n3 N3 ENB VSS VSS nmos_lvt l=20n nfin=84

* stage 0, crossover at the wrap
nsp_p0 P0 N3 hp0 VDD pmos_lvt l=20n nfin=264 $ minimum length, the fast bands need the drive at ss
nsn_p0 P0 N3 fp0 VSS nmos_lvt l=20n nfin=185
nhd_p0 hp0 VCP VDD VDD pmos_lvt l=40n nfin=396 $ saturates on each edge, so VCP sets the current
nft_p0 fp0 VCN VSS VSS nmos_lvt l=40n nfin=264 $ matches the header on VCN
nsp_n0 N0 P3 hn0 VDD pmos_lvt l=20n nfin=264
nsn_n0 N0 P3 fn0 VSS nmos_lvt l=20n nfin=185
nhd_n0 hn0 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_n0 fn0 VCN VSS VSS nmos_lvt l=40n nfin=264
nk_p0 P0 N0 fp0 VSS nmos_lvt l=20n nfin=106 $ keeper, starved through the footer
nk_n0 N0 P0 fn0 VSS nmos_lvt l=20n nfin=106

* stage 1
nsp_p1 P1 P0 hp1 VDD pmos_lvt l=20n nfin=264
nsn_p1 P1 P0 fp1 VSS nmos_lvt l=20n nfin=185
nhd_p1 hp1 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_p1 fp1 VCN VSS VSS nmos_lvt l=40n nfin=264
nsp_n1 N1 N0 hn1 VDD pmos_lvt l=20n nfin=264
nsn_n1 N1 N0 fn1 VSS nmos_lvt l=20n nfin=185
nhd_n1 hn1 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_n1 fn1 VCN VSS VSS nmos_lvt l=40n nfin=264
nk_p1 P1 N1 fp1 VSS nmos_lvt l=20n nfin=106
nk_n1 N1 P1 fn1 VSS nmos_lvt l=20n nfin=106

* stage 2
nsp_p2 P2 P1 hp2 VDD pmos_lvt l=20n nfin=264
nsn_p2 P2 P1 fp2 VSS nmos_lvt l=20n nfin=185
nhd_p2 hp2 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_p2 fp2 VCN VSS VSS nmos_lvt l=40n nfin=264
nsp_n2 N2 N1 hn2 VDD pmos_lvt l=20n nfin=264
nsn_n2 N2 N1 fn2 VSS nmos_lvt l=20n nfin=185
nhd_n2 hn2 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_n2 fn2 VCN VSS VSS nmos_lvt l=40n nfin=264
nk_p2 P2 N2 fp2 VSS nmos_lvt l=20n nfin=106
nk_n2 N2 P2 fn2 VSS nmos_lvt l=20n nfin=106

* stage 3
nsp_p3 P3 P2 hp3 VDD pmos_lvt l=20n nfin=264
nsn_p3 P3 P2 fp3 VSS nmos_lvt l=20n nfin=185
nhd_p3 hp3 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_p3 fp3 VCN VSS VSS nmos_lvt l=40n nfin=264
nsp_n3 N3 N2 hn3 VDD pmos_lvt l=20n nfin=264
nsn_n3 N3 N2 fn3 VSS nmos_lvt l=20n nfin=185
nhd_n3 hn3 VCP VDD VDD pmos_lvt l=40n nfin=396
nft_n3 fn3 VCN VSS VSS nmos_lvt l=40n nfin=264
nk_p3 P3 N3 fp3 VSS nmos_lvt l=20n nfin=106
nk_n3 N3 P3 fn3 VSS nmos_lvt l=20n nfin=106

* fixed load
cfix_P0 P0 VSS {31f*cap_scale}
cfix_P1 P1 VSS {31f*cap_scale}
cfix_P2 P2 VSS {31f*cap_scale}
cfix_P3 P3 VSS {31f*cap_scale}
cfix_N0 N0 VSS {31f*cap_scale}
cfix_N1 N1 VSS {31f*cap_scale}
cfix_N2 N2 VSS {31f*cap_scale}
cfix_N3 N3 VSS {31f*cap_scale}

* Band bank, B high switches the capacitor in. The switch fins grow with
* the capacitor so every bit has the same RC.
* bit 3
cb3_p0 P0 xp0_3 {91.2f*cap_scale}
nb3_p0 xp0_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_n0 N0 xn0_3 {91.2f*cap_scale}
nb3_n0 xn0_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_p1 P1 xp1_3 {91.2f*cap_scale}
nb3_p1 xp1_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_n1 N1 xn1_3 {91.2f*cap_scale}
nb3_n1 xn1_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_p2 P2 xp2_3 {91.2f*cap_scale}
nb3_p2 xp2_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_n2 N2 xn2_3 {91.2f*cap_scale}
nb3_n2 xn2_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_p3 P3 xp3_3 {91.2f*cap_scale}
nb3_p3 xp3_3 B3 VSS VSS nmos_lvt l=20n nfin=40
cb3_n3 N3 xn3_3 {91.2f*cap_scale}
nb3_n3 xn3_3 B3 VSS VSS nmos_lvt l=20n nfin=40
* bit 2
cb2_p0 P0 xp0_2 {45.6f*cap_scale}
nb2_p0 xp0_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_n0 N0 xn0_2 {45.6f*cap_scale}
nb2_n0 xn0_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_p1 P1 xp1_2 {45.6f*cap_scale}
nb2_p1 xp1_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_n1 N1 xn1_2 {45.6f*cap_scale}
nb2_n1 xn1_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_p2 P2 xp2_2 {45.6f*cap_scale}
nb2_p2 xp2_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_n2 N2 xn2_2 {45.6f*cap_scale}
nb2_n2 xn2_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_p3 P3 xp3_2 {45.6f*cap_scale}
nb2_p3 xp3_2 B2 VSS VSS nmos_lvt l=20n nfin=20
cb2_n3 N3 xn3_2 {45.6f*cap_scale}
nb2_n3 xn3_2 B2 VSS VSS nmos_lvt l=20n nfin=20
* bit 1
cb1_p0 P0 xp0_1 {22.8f*cap_scale}
nb1_p0 xp0_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_n0 N0 xn0_1 {22.8f*cap_scale}
nb1_n0 xn0_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_p1 P1 xp1_1 {22.8f*cap_scale}
nb1_p1 xp1_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_n1 N1 xn1_1 {22.8f*cap_scale}
nb1_n1 xn1_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_p2 P2 xp2_1 {22.8f*cap_scale}
nb1_p2 xp2_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_n2 N2 xn2_1 {22.8f*cap_scale}
nb1_n2 xn2_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_p3 P3 xp3_1 {22.8f*cap_scale}
nb1_p3 xp3_1 B1 VSS VSS nmos_lvt l=20n nfin=10
cb1_n3 N3 xn3_1 {22.8f*cap_scale}
nb1_n3 xn3_1 B1 VSS VSS nmos_lvt l=20n nfin=10
* bit 0
cb0_p0 P0 xp0_0 {11.4f*cap_scale}
nb0_p0 xp0_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_n0 N0 xn0_0 {11.4f*cap_scale}
nb0_n0 xn0_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_p1 P1 xp1_0 {11.4f*cap_scale}
nb0_p1 xp1_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_n1 N1 xn1_0 {11.4f*cap_scale}
nb0_n1 xn1_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_p2 P2 xp2_0 {11.4f*cap_scale}
nb0_p2 xp2_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_n2 N2 xn2_0 {11.4f*cap_scale}
nb0_n2 xn2_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_p3 P3 xp3_0 {11.4f*cap_scale}
nb0_p3 xp3_0 B0 VSS VSS nmos_lvt l=20n nfin=5
cb0_n3 N3 xn3_0 {11.4f*cap_scale}
nb0_n3 xn3_0 B0 VSS VSS nmos_lvt l=20n nfin=5

* P3 clocks div2 and N3 drives outbuf, each through an nfin=2 inverter.
* The other outputs carry that gate load here.
ctrim_P0 P0 VSS {0.3f*cap_scale}
ctrim_P1 P1 VSS {0.3f*cap_scale}
ctrim_P2 P2 VSS {0.3f*cap_scale}
ctrim_N0 N0 VSS {0.3f*cap_scale}
ctrim_N1 N1 VSS {0.3f*cap_scale}
ctrim_N2 N2 VSS {0.3f*cap_scale}

* wire loads
cw_ENB ENB VSS {0.15f*wire_scale}
cw_P0 P0 VSS {0.15f*wire_scale}
cw_N0 N0 VSS {0.15f*wire_scale}
cw_P1 P1 VSS {0.15f*wire_scale}
cw_N1 N1 VSS {0.15f*wire_scale}
cw_P2 P2 VSS {0.15f*wire_scale}
cw_N2 N2 VSS {0.15f*wire_scale}
cw_P3 P3 VSS {0.15f*wire_scale}
cw_N3 N3 VSS {0.15f*wire_scale}
cw_hp0 hp0 VSS {0.15f*wire_scale}
cw_fp0 fp0 VSS {0.15f*wire_scale}
cw_hn0 hn0 VSS {0.15f*wire_scale}
cw_fn0 fn0 VSS {0.15f*wire_scale}
cw_hp1 hp1 VSS {0.15f*wire_scale}
cw_fp1 fp1 VSS {0.15f*wire_scale}
cw_hn1 hn1 VSS {0.15f*wire_scale}
cw_fn1 fn1 VSS {0.15f*wire_scale}
cw_hp2 hp2 VSS {0.15f*wire_scale}
cw_fp2 fp2 VSS {0.15f*wire_scale}
cw_hn2 hn2 VSS {0.15f*wire_scale}
cw_fn2 fn2 VSS {0.15f*wire_scale}
cw_hp3 hp3 VSS {0.15f*wire_scale}
cw_fp3 fp3 VSS {0.15f*wire_scale}
cw_hn3 hn3 VSS {0.15f*wire_scale}
cw_fn3 fn3 VSS {0.15f*wire_scale}
cw_xp0_0 xp0_0 VSS {0.15f*wire_scale}
cw_xp0_1 xp0_1 VSS {0.15f*wire_scale}
cw_xp0_2 xp0_2 VSS {0.15f*wire_scale}
cw_xp0_3 xp0_3 VSS {0.15f*wire_scale}
cw_xn0_0 xn0_0 VSS {0.15f*wire_scale}
cw_xn0_1 xn0_1 VSS {0.15f*wire_scale}
cw_xn0_2 xn0_2 VSS {0.15f*wire_scale}
cw_xn0_3 xn0_3 VSS {0.15f*wire_scale}
cw_xp1_0 xp1_0 VSS {0.15f*wire_scale}
cw_xp1_1 xp1_1 VSS {0.15f*wire_scale}
cw_xp1_2 xp1_2 VSS {0.15f*wire_scale}
cw_xp1_3 xp1_3 VSS {0.15f*wire_scale}
cw_xn1_0 xn1_0 VSS {0.15f*wire_scale}
cw_xn1_1 xn1_1 VSS {0.15f*wire_scale}
cw_xn1_2 xn1_2 VSS {0.15f*wire_scale}
cw_xn1_3 xn1_3 VSS {0.15f*wire_scale}
cw_xp2_0 xp2_0 VSS {0.15f*wire_scale}
cw_xp2_1 xp2_1 VSS {0.15f*wire_scale}
cw_xp2_2 xp2_2 VSS {0.15f*wire_scale}
cw_xp2_3 xp2_3 VSS {0.15f*wire_scale}
cw_xn2_0 xn2_0 VSS {0.15f*wire_scale}
cw_xn2_1 xn2_1 VSS {0.15f*wire_scale}
cw_xn2_2 xn2_2 VSS {0.15f*wire_scale}
cw_xn2_3 xn2_3 VSS {0.15f*wire_scale}
cw_xp3_0 xp3_0 VSS {0.15f*wire_scale}
cw_xp3_1 xp3_1 VSS {0.15f*wire_scale}
cw_xp3_2 xp3_2 VSS {0.15f*wire_scale}
cw_xp3_3 xp3_3 VSS {0.15f*wire_scale}
cw_xn3_0 xn3_0 VSS {0.15f*wire_scale}
cw_xn3_1 xn3_1 VSS {0.15f*wire_scale}
cw_xn3_2 xn3_2 VSS {0.15f*wire_scale}
cw_xn3_3 xn3_3 VSS {0.15f*wire_scale}
.ends ring
