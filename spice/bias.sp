* bias: constant-gm bias with a switched-capacitor resistor
.subckt bias PHI1 PHI2 EN VBN VBP VDD VSS

* enable
nmpen enb EN VDD VDD pmos_lvt l=20n nfin=1
nmnen enb EN VSS VSS nmos_lvt l=20n nfin=1

* non-overlapping phases, both low while disabled
nmp1a ph1a PHI2 VDD VDD pmos_lvt l=20n nfin=2 $ NOR3, slow edges are fine at 250 MHz
nmp1b ph1b ph2d ph1a VDD pmos_lvt l=20n nfin=2
nmp1c ph1 enb ph1b VDD pmos_lvt l=20n nfin=2
nmn1a ph1 PHI2 VSS VSS nmos_lvt l=20n nfin=2
nmn1b ph1 ph2d VSS VSS nmos_lvt l=20n nfin=2
nmn1c ph1 enb VSS VSS nmos_lvt l=20n nfin=2
nmp1x ph1x ph1 VDD VDD pmos_lvt l=20n nfin=2
nmn1x ph1x ph1 VSS VSS nmos_lvt l=20n nfin=2
nmp1d ph1d ph1x VDD VDD pmos_lvt l=20n nfin=2
nmn1d ph1d ph1x VSS VSS nmos_lvt l=20n nfin=2

nmp2a ph2a PHI1 VDD VDD pmos_lvt l=20n nfin=2
nmp2b ph2b ph1d ph2a VDD pmos_lvt l=20n nfin=2
nmp2c ph2 enb ph2b VDD pmos_lvt l=20n nfin=2
nmn2a ph2 PHI1 VSS VSS nmos_lvt l=20n nfin=2
nmn2b ph2 ph1d VSS VSS nmos_lvt l=20n nfin=2
nmn2c ph2 enb VSS VSS nmos_lvt l=20n nfin=2
nmp2x ph2x ph2 VDD VDD pmos_lvt l=20n nfin=2
nmn2x ph2x ph2 VSS VSS nmos_lvt l=20n nfin=2
nmp2d ph2d ph2x VDD VDD pmos_lvt l=20n nfin=2
nmn2d ph2d ph2x VSS VSS nmos_lvt l=20n nfin=2

* beta multiplier core, K = 4
nmc1 gaten gaten VSS VSS nmos_lvt l=40n nfin=1 $ unit diode, IUNIT/4 keeps Cs small
nmc2 gatep gaten src VSS nmos_lvt l=40n nfin=4 $ K = 4
nmc3 gaten gatep VDD VDD pmos_lvt l=40n nfin=1
nmc4 gatep gatep VDD VDD pmos_lvt l=40n nfin=1

* switched-capacitor resistor, R = 1/(Cs*fREF)
nmsw1 share ph1d src VSS nmos_lvt l=20n nfin=4 $ settles Cs well inside a phase
nmsw2 share ph2d VSS VSS nmos_lvt l=20n nfin=4
cs share VSS {160f*cap_scale} $ sets IUNIT = 10 uA at tt
csrc src VSS {2p*cap_scale} $ holds the source between transfers

* start-up
nmst1 kick gaten VSS VSS nmos_lvt l=40n nfin=2 $ holds kick low once the core conducts
rst sta kick {400k*res_scale}
nmst2 sta enb VDD VDD pmos_lvt l=40n nfin=1
nmst3 kick enb VSS VSS nmos_lvt l=20n nfin=1
nmst4 gatep kick VSS VSS nmos_lvt l=40n nfin=1

* dominant pole
* The source cap bypasses the SC resistor at high frequency, where the
* mirror loop gain then exceeds one. This cap makes gatep the dominant
* pole so the loop rolls off first.
cgp gatep VDD {1p*cap_scale}

* disable clamps
nmoffn gaten enb VSS VSS nmos_lvt l=20n nfin=1
nmoffp gatep EN VDD VDD pmos_lvt l=20n nfin=1

* output diodes, 1:4 from the core
nmon1 rawn gatep VDD VDD pmos_lvt l=40n nfin=4
nmon2 rawn rawn VSS VSS nmos_lvt l=40n nfin=4 $ contract diode
nmop1 rawp gaten VSS VSS nmos_lvt l=40n nfin=4
nmop2 rawp rawp VDD VDD pmos_lvt l=40n nfin=4 $ contract diode
nmoffrn rawn enb VSS VSS nmos_lvt l=20n nfin=1
nmoffrp rawp EN VDD VDD pmos_lvt l=20n nfin=1

* ripple filters
rfn rawn VBN {50k*res_scale}
cfn VBN VSS {1p*cap_scale}
rfp rawp VBP {50k*res_scale}
cfp VBP VDD {1p*cap_scale}

cw_enb enb VSS {0.15f*wire_scale}
cw_ph1a ph1a VSS {0.15f*wire_scale}
cw_ph1b ph1b VSS {0.15f*wire_scale}
cw_ph1 ph1 VSS {0.15f*wire_scale}
cw_ph1x ph1x VSS {0.15f*wire_scale}
cw_ph1d ph1d VSS {0.15f*wire_scale}
cw_ph2a ph2a VSS {0.15f*wire_scale}
cw_ph2b ph2b VSS {0.15f*wire_scale}
cw_ph2 ph2 VSS {0.15f*wire_scale}
cw_ph2x ph2x VSS {0.15f*wire_scale}
cw_ph2d ph2d VSS {0.15f*wire_scale}
cw_gaten gaten VSS {0.15f*wire_scale}
cw_gatep gatep VSS {0.15f*wire_scale}
cw_src src VSS {0.15f*wire_scale}
cw_share share VSS {0.15f*wire_scale}
cw_sta sta VSS {0.15f*wire_scale}
cw_kick kick VSS {0.15f*wire_scale}
cw_rawn rawn VSS {0.15f*wire_scale}
cw_rawp rawp VSS {0.15f*wire_scale}
cw_VBN VBN VSS {0.15f*wire_scale}
cw_VBP VBP VSS {0.15f*wire_scale}
.ends bias
