* div2: TSPC divide-by-two clocked by one ring output
.subckt div2 CK Q QB VDD VSS

* clock buffer
nck1_p clkn CK VDD VDD pmos_lvt l=20n nfin=2 $ small load on the ring node
nck1_n clkn CK VSS VSS nmos_lvt l=20n nfin=2
nck2_p clk clkn VDD VDD pmos_lvt l=20n nfin=4
nck2_n clk clkn VSS VSS nmos_lvt l=20n nfin=4

* TSPC stages at nfin 2, enough for the 6.4 GHz top band at ff

* first stage, transparent while clk is low
np1 s1 qn VDD VDD pmos_lvt l=20n nfin=2
np2 x clk s1 VDD pmos_lvt l=20n nfin=2
nn3 x qn VSS VSS nmos_lvt l=20n nfin=2

* precharged second stage
np4 y clk VDD VDD pmos_lvt l=20n nfin=2
nn5 y x s2 VSS nmos_lvt l=20n nfin=2
nn6 s2 clk VSS VSS nmos_lvt l=20n nfin=2

* output stage, fed back as data
np7 qn y VDD VDD pmos_lvt l=20n nfin=2
nn8 qn clk s3 VSS nmos_lvt l=20n nfin=2
nn9 s3 y VSS VSS nmos_lvt l=20n nfin=2

* output inverters
nq_p Q qn VDD VDD pmos_lvt l=20n nfin=2
nq_n Q qn VSS VSS nmos_lvt l=20n nfin=2
nqb_p QB Q VDD VDD pmos_lvt l=20n nfin=2
nqb_n QB Q VSS VSS nmos_lvt l=20n nfin=2

* wire loads
cw_clkn clkn VSS {0.15f*wire_scale}
cw_clk clk VSS {0.15f*wire_scale}
cw_s1 s1 VSS {0.15f*wire_scale}
cw_x x VSS {0.15f*wire_scale}
cw_y y VSS {0.15f*wire_scale}
cw_s2 s2 VSS {0.15f*wire_scale}
cw_s3 s3 VSS {0.15f*wire_scale}
cw_qn qn VSS {0.15f*wire_scale}
cw_Q Q VSS {0.15f*wire_scale}
cw_QB QB VSS {0.15f*wire_scale}
.ends div2
