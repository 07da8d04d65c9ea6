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
* The base device hangs on a local diode, not on VBN. Its gate-drain charge kicked
* the filtered VBN line by about 1 mV at enable, and the ring then drifted 0.7% over 40 ns
* while the bias filter recovered.
* The base follows the bias unit, which is 1.5 times its tt value at ss, so it is
* kept to about 0.26 mA at tt. A larger base left the VINT device near off at ss
* and ran the ring in its unstarved region there.
nloc_n loc_p VBN VSS VSS nmos_lvt l=40n nfin=4 $ same as the VBN diode, 10 uA
nloc_p loc_p loc_p VDD VDD pmos_lvt l=40n nfin=4
nloc_m loc_n loc_p VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 back down
nloc_d loc_n loc_n loc_s VSS nmos_lvt l=40n nfin=4 $ local copy of the VBN diode
rloc loc_s VSS {3900*res_scale} $ 26 times rbase
* The base multiplies the noise of VBN and of the local copy 26 times straight into the
* ring's current, so its gate sits behind a 32 kHz filter, and the loop suppresses what
* is left below it. A switch shorts the filter while the ring is off, so the gate settles
* within the bias wait, and it opens with EN, whose kick on 5 pF is a few microvolts.
rbf loc_n base_g {1meg*res_scale}
cbf base_g VSS {5p*cap_scale}
nbf loc_n ENB base_g VSS nmos_lvt l=20n nfin=2
nbase sum base_g base_s VSS nmos_lvt l=40n nfin=104 $ 26 times the diode
rbase base_s VSS {150*res_scale} $ raises the base's output resistance, so IPROP is not lost in it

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
cw_base_g base_g VSS {0.15f*wire_scale}
cw_deg deg VSS {0.15f*wire_scale}
cw_loc_s loc_s VSS {0.15f*wire_scale}
cw_base_s base_s VSS {0.15f*wire_scale}
cw_IPROP IPROP VSS {0.15f*wire_scale}
cw_VCP VCP VSS {0.15f*wire_scale}
cw_VCN VCN VSS {0.15f*wire_scale}
cw_IRAMP IRAMP VSS {0.15f*wire_scale}
.ends v2i
