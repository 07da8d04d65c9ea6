* cp: integral charge pump with CINT and VINT preset
.subckt cp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 VBN VBP PRE VPRE VINT VDD VSS

* Every source is a self-cascode (l=40n bottom device under a 4x wider top device)
* because a single l=40n device loses 10% of its current over the VINT window and
* a longer l does not help in this kit. Up and down both follow VBN, so VBP is
* left unconnected and the two directions never depend on two bias lines.
*
* Every leg that sets a current is built from cells of one bottom fin, 0.45 uA at tt,
* repeated as separate devices with one 8-fin top device for each two cells. Mismatch
* comes as one threshold shift for each device whatever its size, and 15 mV on a
* leg's bottom device moved its current by about 21%, so the up/down ratio behind
* the zero offset improves with the number of devices each leg averages. The
* switches sit in triode and move the current by 0.1% for 15 mV, so each stays one
* device sized for its bit.

* reference leg, 10 uA from VBN into the local PMOS diode
nref0 pbias VBN VSS VSS nmos_lvt l=40n nfin=1 $ one fin each, like the bias cell's 4-fin diode
nref1 pbias VBN VSS VSS nmos_lvt l=40n nfin=1
nref2 pbias VBN VSS VSS nmos_lvt l=40n nfin=1
nref3 pbias VBN VSS VSS nmos_lvt l=40n nfin=1
nrpt0 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8 $ 22 cells
nrpt1 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt2 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt3 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt4 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt5 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt6 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt7 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt8 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt9 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpt10 pbias pbias pref_mid VDD pmos_lvt l=40n nfin=8
nrpb0 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb1 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb2 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb3 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb4 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb5 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb6 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb7 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb8 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb9 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb10 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb11 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb12 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb13 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb14 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb15 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb16 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb17 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb18 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb19 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb20 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrpb21 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=1
nrps pref_sw VSS pref_code VDD pmos_lvt l=20n nfin=22 $ stands in for the UP switch
nrpc pref_code VSS VDD VDD pmos_lvt l=20n nfin=22 $ stands in for the code switch

* mirror leg, 10 uA into the local NMOS diode
* The down current goes through this leg and the NMOS diode, so both count against
* the up/down ratio like a source. The PMOS diode drops out of the ratio.
nmpt0 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8 $ 22 cells
nmpt1 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt2 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt3 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt4 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt5 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt6 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt7 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt8 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt9 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpt10 nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=8
nmpb0 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb1 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb2 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb3 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb4 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb5 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb6 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb7 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb8 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb9 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb10 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb11 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb12 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb13 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb14 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb15 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb16 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb17 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb18 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb19 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb20 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmpb21 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1
nmps pmir_sw VSS pmir_code VDD pmos_lvt l=20n nfin=22
nmpc pmir_code VSS VDD VDD pmos_lvt l=20n nfin=22
nrnt0 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8 $ 22 cells
nrnt1 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt2 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt3 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt4 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt5 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt6 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt7 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt8 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt9 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnt10 nbias nbias nref_mid VSS nmos_lvt l=40n nfin=8
nrnb0 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb1 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb2 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb3 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb4 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb5 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb6 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb7 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb8 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb9 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb10 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb11 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb12 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb13 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb14 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb15 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb16 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb17 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb18 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb19 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb20 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrnb21 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1
nrns nref_sw VDD nref_code VSS nmos_lvt l=20n nfin=22 $ stands in for the DN switch
nrnc nref_code VDD VSS VSS nmos_lvt l=20n nfin=22 $ stands in for the code switch

* code inverters for the PMOS switches
ncp0 icp0_bar ICP0 VDD VDD pmos_lvt l=20n nfin=1
ncn0 icp0_bar ICP0 VSS VSS nmos_lvt l=20n nfin=1
ncp1 icp1_bar ICP1 VDD VDD pmos_lvt l=20n nfin=1
ncn1 icp1_bar ICP1 VSS VSS nmos_lvt l=20n nfin=1
ncp2 icp2_bar ICP2 VDD VDD pmos_lvt l=20n nfin=1
ncn2 icp2_bar ICP2 VSS VSS nmos_lvt l=20n nfin=1
ncp3 icp3_bar ICP3 VDD VDD pmos_lvt l=20n nfin=1
ncn3 icp3_bar ICP3 VSS VSS nmos_lvt l=20n nfin=1

* bit 0 source, 2 cells
nu0t0 VINT pbias up0_mid VDD pmos_lvt l=40n nfin=8
nu0b0 up0_mid pbias up0_sw VDD pmos_lvt l=40n nfin=1
nu0b1 up0_mid pbias up0_sw VDD pmos_lvt l=40n nfin=1
nu0s up0_sw UPB up0_code VDD pmos_lvt l=20n nfin=2
nu0c up0_code icp0_bar VDD VDD pmos_lvt l=20n nfin=2

* bit 0 sink, 2 cells
nd0t0 VINT nbias dn0_mid VSS nmos_lvt l=40n nfin=8
nd0b0 dn0_mid nbias dn0_sw VSS nmos_lvt l=40n nfin=1
nd0b1 dn0_mid nbias dn0_sw VSS nmos_lvt l=40n nfin=1
nd0s dn0_sw DN dn0_code VSS nmos_lvt l=20n nfin=2
nd0c dn0_code ICP0 VSS VSS nmos_lvt l=20n nfin=2

* bit 1 source, 4 cells
nu1t0 VINT pbias up1_mid VDD pmos_lvt l=40n nfin=8
nu1t1 VINT pbias up1_mid VDD pmos_lvt l=40n nfin=8
nu1b0 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=1
nu1b1 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=1
nu1b2 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=1
nu1b3 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=1
nu1s up1_sw UPB up1_code VDD pmos_lvt l=20n nfin=4
nu1c up1_code icp1_bar VDD VDD pmos_lvt l=20n nfin=4

* bit 1 sink, 4 cells
nd1t0 VINT nbias dn1_mid VSS nmos_lvt l=40n nfin=8
nd1t1 VINT nbias dn1_mid VSS nmos_lvt l=40n nfin=8
nd1b0 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=1
nd1b1 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=1
nd1b2 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=1
nd1b3 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=1
nd1s dn1_sw DN dn1_code VSS nmos_lvt l=20n nfin=4
nd1c dn1_code ICP1 VSS VSS nmos_lvt l=20n nfin=4

* bit 2 source, 8 cells
nu2t0 VINT pbias up2_mid VDD pmos_lvt l=40n nfin=8
nu2t1 VINT pbias up2_mid VDD pmos_lvt l=40n nfin=8
nu2t2 VINT pbias up2_mid VDD pmos_lvt l=40n nfin=8
nu2t3 VINT pbias up2_mid VDD pmos_lvt l=40n nfin=8
nu2b0 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b1 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b2 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b3 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b4 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b5 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b6 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2b7 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=1
nu2s up2_sw UPB up2_code VDD pmos_lvt l=20n nfin=8
nu2c up2_code icp2_bar VDD VDD pmos_lvt l=20n nfin=8

* bit 2 sink, 8 cells
nd2t0 VINT nbias dn2_mid VSS nmos_lvt l=40n nfin=8
nd2t1 VINT nbias dn2_mid VSS nmos_lvt l=40n nfin=8
nd2t2 VINT nbias dn2_mid VSS nmos_lvt l=40n nfin=8
nd2t3 VINT nbias dn2_mid VSS nmos_lvt l=40n nfin=8
nd2b0 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b1 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b2 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b3 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b4 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b5 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b6 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2b7 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=1
nd2s dn2_sw DN dn2_code VSS nmos_lvt l=20n nfin=8
nd2c dn2_code ICP2 VSS VSS nmos_lvt l=20n nfin=8

* bit 3 source, 16 cells
nu3t0 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t1 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t2 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t3 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t4 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t5 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t6 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3t7 VINT pbias up3_mid VDD pmos_lvt l=40n nfin=8
nu3b0 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b1 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b2 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b3 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b4 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b5 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b6 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b7 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b8 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b9 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b10 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b11 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b12 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b13 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b14 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3b15 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=1
nu3s up3_sw UPB up3_code VDD pmos_lvt l=20n nfin=16
nu3c up3_code icp3_bar VDD VDD pmos_lvt l=20n nfin=16

* bit 3 sink, 16 cells
nd3t0 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t1 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t2 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t3 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t4 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t5 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t6 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3t7 VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=8
nd3b0 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b1 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b2 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b3 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b4 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b5 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b6 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b7 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b8 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b9 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b10 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b11 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b12 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b13 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b14 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3b15 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=1
nd3s dn3_sw DN dn3_code VSS nmos_lvt l=20n nfin=16
nd3c dn3_code ICP3 VSS VSS nmos_lvt l=20n nfin=16

* integrating capacitor and bias line decoupling
* The switched sources kick their shared gate lines through Cgs by 30 to 40 mV,
* which slowed the up current by tens of ps, so both lines carry a local cap.
cint VINT VSS {10p*cap_scale}
cpbias pbias VDD {200f*cap_scale}
cnbias nbias VSS {200f*cap_scale}

* preset switch
* The DAC rests at 0 V with PRE low, so the NMOS leaks about 0.9 nA a fin out of
* CINT at ss while the PMOS is held off by 0.2 V or more. The NMOS is kept to what
* the bottom of the window needs and the PMOS carries the top. A T-switch stops this
* leak, but at ss it then leaves the UP switches' own leak into CINT, which this one
* partly cancels, so the switch stays single until the UP and DN switches leak less.
npre_bp pre_bar PRE VDD VDD pmos_lvt l=20n nfin=4
npre_bn pre_bar PRE VSS VSS nmos_lvt l=20n nfin=4
npre_n VINT PRE VPRE VSS nmos_lvt l=20n nfin=34 $ 250 ohm at ss with the PMOS, worst over the window
npre_p VINT pre_bar VPRE VDD pmos_lvt l=20n nfin=70

* wire loads
cw_pbias pbias VSS {0.15f*wire_scale}
cw_pref_mid pref_mid VSS {0.15f*wire_scale}
cw_pref_sw pref_sw VSS {0.15f*wire_scale}
cw_pref_code pref_code VSS {0.15f*wire_scale}
cw_pmir_mid pmir_mid VSS {0.15f*wire_scale}
cw_pmir_sw pmir_sw VSS {0.15f*wire_scale}
cw_pmir_code pmir_code VSS {0.15f*wire_scale}
cw_nbias nbias VSS {0.15f*wire_scale}
cw_nref_mid nref_mid VSS {0.15f*wire_scale}
cw_nref_sw nref_sw VSS {0.15f*wire_scale}
cw_nref_code nref_code VSS {0.15f*wire_scale}
cw_icp0_bar icp0_bar VSS {0.15f*wire_scale}
cw_icp1_bar icp1_bar VSS {0.15f*wire_scale}
cw_icp2_bar icp2_bar VSS {0.15f*wire_scale}
cw_icp3_bar icp3_bar VSS {0.15f*wire_scale}
cw_up0_mid up0_mid VSS {0.15f*wire_scale}
cw_up0_sw up0_sw VSS {0.15f*wire_scale}
cw_up0_code up0_code VSS {0.15f*wire_scale}
cw_dn0_mid dn0_mid VSS {0.15f*wire_scale}
cw_dn0_sw dn0_sw VSS {0.15f*wire_scale}
cw_dn0_code dn0_code VSS {0.15f*wire_scale}
cw_up1_mid up1_mid VSS {0.15f*wire_scale}
cw_up1_sw up1_sw VSS {0.15f*wire_scale}
cw_up1_code up1_code VSS {0.15f*wire_scale}
cw_dn1_mid dn1_mid VSS {0.15f*wire_scale}
cw_dn1_sw dn1_sw VSS {0.15f*wire_scale}
cw_dn1_code dn1_code VSS {0.15f*wire_scale}
cw_up2_mid up2_mid VSS {0.15f*wire_scale}
cw_up2_sw up2_sw VSS {0.15f*wire_scale}
cw_up2_code up2_code VSS {0.15f*wire_scale}
cw_dn2_mid dn2_mid VSS {0.15f*wire_scale}
cw_dn2_sw dn2_sw VSS {0.15f*wire_scale}
cw_dn2_code dn2_code VSS {0.15f*wire_scale}
cw_up3_mid up3_mid VSS {0.15f*wire_scale}
cw_up3_sw up3_sw VSS {0.15f*wire_scale}
cw_up3_code up3_code VSS {0.15f*wire_scale}
cw_dn3_mid dn3_mid VSS {0.15f*wire_scale}
cw_dn3_sw dn3_sw VSS {0.15f*wire_scale}
cw_dn3_code dn3_code VSS {0.15f*wire_scale}
cw_pre_bar pre_bar VSS {0.15f*wire_scale}
cw_VINT VINT VSS {0.15f*wire_scale}
.ends cp
