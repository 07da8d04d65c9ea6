* v2i: VINT to ring current, with the IPROP summing node and the ramp mirror
.subckt v2i VINT IPROP IRAMP VBN EN VCP VCN VDD VSS

* enable
nen_p ENB EN VDD VDD pmos_lvt l=20n nfin=2
nen_n ENB EN VSS VSS nmos_lvt l=20n nfin=2
nsw sum EN IPROP VSS nmos_lvt l=20n nfin=64 $ small drop at full current
noff_prop IPROP EN VDD VDD pmos_lvt l=20n nfin=4 $ off state only, no current to carry
noff_cp VCP EN VDD VDD pmos_lvt l=20n nfin=4
noff_cn VCN ENB VSS VSS nmos_lvt l=20n nfin=4

* base current
* The base has two parts. One is mirrored from the bias unit and rises with it,
* 37% from 0 to 100 C, which the slow corner needs at 100 C. The other has its
* gate lifted by a diode and 26 kohm towards the zero-temperature-coefficient
* point of nmos_lvt (about 0.44 V), so it holds within a few percent over
* temperature and carries the slow corner at 0 C. Both hang on local diodes, not
* on VBN, because a base gate on VBN kicked the filtered line at enable.
nloc_n loc_p VBN VSS VSS nmos_lvt l=40n nfin=4 $ same as the VBN diode, 10 uA
nloc_p loc_p loc_p VDD VDD pmos_lvt l=40n nfin=4
nloc_m loc_n loc_p VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 back down
nloc_d loc_n loc_n loc_s VSS nmos_lvt l=40n nfin=4 $ local copy of the VBN diode
rloc loc_s VSS {3900*res_scale} $ 10 times rbase
nbase sum loc_n base_s VSS nmos_lvt l=40n nfin=40 $ 10 times the diode, about 0.1 mA at tt
rbase base_s VSS {390*res_scale} $ raises the base's output resistance, so IPROP is not lost in it
nflat_m flat_n loc_p VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 back down
nflat_d flat_n flat_n flat_s VSS nmos_lvt l=40n nfin=4
rflat flat_s VSS {26000*res_scale} $ lifts the gate towards 0.44 V
nflat sum flat_n VSS VSS nmos_lvt l=40n nfin=24 $ about 0.4 mA at tt

* VINT part
nvint sum VINT deg VSS nmos_lvt l=40n nfin=154 $ about half the master current at mid window
rdeg deg VSS {450*res_scale}

* master and gate lines
* The master is sized for dIRING/dI(IPROP) = 4. The ring is not fully
* starved, so it carries about IRING/5.5 rather than IRING/4, and the share
* falls to about 2.7 at ss in band 0.
nmaster IPROP IPROP VDD VDD pmos_lvt l=40n nfin=139
rcp IPROP VCP {100*res_scale} $ keeps ring edges on VCP off IPROP
ncn_p VCN VCP VDD VDD pmos_lvt l=40n nfin=39 $ about 0.2 mA so VCN settles in 0.5 ns
ncn_n VCN VCN VSS VSS nmos_lvt l=40n nfin=26 $ sets VCN near 0.4 V

* ramp mirror
nramp IRAMP VCP VDD VDD pmos_lvt l=40n nfin=7 $ about IRING/100

* wire loads
cw_ENB ENB VSS {0.15f*wire_scale}
cw_sum sum VSS {0.15f*wire_scale}
cw_loc_p loc_p VSS {0.15f*wire_scale}
cw_loc_n loc_n VSS {0.15f*wire_scale}
cw_deg deg VSS {0.15f*wire_scale}
cw_loc_s loc_s VSS {0.15f*wire_scale}
cw_base_s base_s VSS {0.15f*wire_scale}
cw_flat_n flat_n VSS {0.15f*wire_scale}
cw_flat_s flat_s VSS {0.15f*wire_scale}
cw_IPROP IPROP VSS {0.15f*wire_scale}
cw_VCP VCP VSS {0.15f*wire_scale}
cw_VCN VCN VSS {0.15f*wire_scale}
cw_IRAMP IRAMP VSS {0.15f*wire_scale}
.ends v2i
