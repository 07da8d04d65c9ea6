* outbuf: ring output to the clock tree
.subckt outbuf IN OUT VDD VSS

* four inversions, OUT in phase with IN
nmp1 s1 IN VDD VDD pmos_lvt l=20n nfin=2 $ small load on the ring
nmn1 s1 IN VSS VSS nmos_lvt l=20n nfin=2
nmp2 s2 s1 VDD VDD pmos_lvt l=20n nfin=6
nmn2 s2 s1 VSS VSS nmos_lvt l=20n nfin=6
nmp3 s3 s2 VDD VDD pmos_lvt l=20n nfin=18
nmn3 s3 s2 VSS VSS nmos_lvt l=20n nfin=18
nmp4 OUT s3 VDD VDD pmos_lvt l=20n nfin=48 $ 30 fF clock tree
nmn4 OUT s3 VSS VSS nmos_lvt l=20n nfin=48

cw_s1 s1 VSS {0.15f*wire_scale}
cw_s2 s2 VSS {0.15f*wire_scale}
cw_s3 s3 VSS {0.15f*wire_scale}
cw_OUT OUT VSS {0.15f*wire_scale}
.ends outbuf
