* refbuf: reference receiver
.subckt refbuf REFIN REF REFB VDD VSS

* input stage, drives REFB
nmp1 REFB REFIN VDD VDD pmos_lvt l=20n nfin=3 $ light load on the 200 ohm source
nmn1 REFB REFIN VSS VSS nmos_lvt l=20n nfin=3

* output stage, drives REF
nmp2 REF REFB VDD VDD pmos_lvt l=20n nfin=8 $ about 10 fF of PFD, THCP and bias switches
nmn2 REF REFB VSS VSS nmos_lvt l=20n nfin=8

cw_REFB REFB VSS {0.15f*wire_scale}
cw_REF REF VSS {0.15f*wire_scale}
.ends refbuf
