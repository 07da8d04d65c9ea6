* cut-down ring and v2i for the device-name test
.subckt ring VCP VCN P0 N3 VDD VSS
nsp_p0 P0 N3 hp0 VDD pmos_lvt l=20n nfin=264
nhd_p0 hp0 VCP VDD VDD pmos_lvt l=40n nfin=396
cfix_P0 P0 VSS {31f*cap_scale}
* bit 3
nb3_p0 xp0_3 B3 VSS VSS nmos_lvt l=20n nfin=40
nk_p0 P0 N0 fp0 VSS nmos_lvt l=20n nfin=106
.ends ring
.subckt v2i IPROP VCP VDD VSS
nmaster IPROP IPROP VDD VDD pmos_lvt l=40n nfin=139
rcp IPROP VCP {100*res_scale}
.ends v2i
