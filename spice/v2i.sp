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
* The base gate sits near the zero-temperature-coefficient point of nmos_lvt
* (about 0.44 V), where a copy of the bias unit into a diode and 22 kohm puts it.
* A base mirrored straight from the bias unit rose 37% from 0 to 100 C with the
* unit and carried the V2I's drift. The base still hangs on a local diode, not on
* VBN, because its gate-drain charge kicked the filtered VBN line at enable.
nloc_n loc_p VBN VSS VSS nmos_lvt l=40n nfin=4 $ same as the VBN diode, 10 uA
nloc_p loc_p loc_p VDD VDD pmos_lvt l=40n nfin=4
nloc_m loc_n loc_p VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 back down
nloc_d loc_n loc_n loc_s VSS nmos_lvt l=40n nfin=4 $ local copy of the VBN diode
rloc loc_s VSS {22000*res_scale} $ lifts the gate to the zero-coefficient point at ss
nbase sum loc_n VSS VSS nmos_lvt l=40n nfin=26 $ about 0.43 mA, most of the band's low end

* VINT part
nvint sum VINT deg VSS nmos_lvt l=40n nfin=260 $ carries the top of the band at ss and 0 C
rdeg deg VSS {250*res_scale}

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
cw_IPROP IPROP VSS {0.15f*wire_scale}
cw_VCP VCP VSS {0.15f*wire_scale}
cw_VCN VCN VSS {0.15f*wire_scale}
cw_IRAMP IRAMP VSS {0.15f*wire_scale}
.ends v2i
