* cp: integral charge pump with CINT and VINT preset
.subckt cp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 VBN VBP PRE VPRE VINT VDD VSS

* Every source is a self-cascode (l=40n bottom device under a 4x wider top device)
* because a single l=40n device loses 10% of its current over the VINT window and
* a longer l does not help in this kit. Up and down both follow VBN, so VBP is
* left unconnected and the two directions never depend on two bias lines.
*
* The bottom devices are built from one unit, bit 0's 2-fin device, repeated as
* separate instances, because mismatch comes as one threshold shift an instance
* whatever its size and 15 mV on a bottom device moves its leg by 21 to 28%. A top
* moves its leg by 6 to 7% and a switch by 0.1%, so tops and switches are not repeated.
* The mirror and diode legs keep their 11 fins as five units and a one-fin half unit,
* and the reference leg its 12 fins as six units, so their stand-in switches see the
* bits' current density.

* reference leg, half the bias unit into the local PMOS diode
* Six units set the unit to 5/6 uA at tt. In lock the PFD stretches its pulses near the
* zero, so a code gives 12 to 26% more charge a picosecond than this DC unit, and at the
* top code of the 4 GHz point at ss the loop's Ki must stay under 0.0093 for 50 deg.
nref pbias VBN VSS VSS nmos_lvt l=40n nfin=2 $ 5 uA
nrpt pbias pbias pref_mid VDD pmos_lvt l=40n nfin=48
nrpb0 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2 $ 6 units, 0.83 uA a unit, shifts up and down alike
nrpb1 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2
nrpb2 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2
nrpb3 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2
nrpb4 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2
nrpb5 pref_mid pbias pref_sw VDD pmos_lvt l=40n nfin=2
nrps pref_sw VSS pref_tee VDD pmos_lvt l=20n nfin=6 $ stands in for the two UP switch halves, 6 and 6 fins for 6 units
nrpc pref_code VSS VDD VDD pmos_lvt l=20n nfin=11 $ stands in for the code switch

* mirror leg, 5 uA into the local NMOS diode
nmpt nbias pbias pmir_mid VDD pmos_lvt l=40n nfin=44
nmpb0 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=2 $ 5.5 units, 4.6 uA at tt, in every down current
nmpb1 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=2
nmpb2 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=2
nmpb3 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=2
nmpb4 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=2
nmpb5 pmir_mid pbias pmir_sw VDD pmos_lvt l=40n nfin=1 $ half unit
nmps pmir_sw VSS pmir_tee VDD pmos_lvt l=20n nfin=5
nmpc pmir_code VSS VDD VDD pmos_lvt l=20n nfin=11
nrnt nbias nbias nref_mid VSS nmos_lvt l=40n nfin=44
nrnb0 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=2 $ 5.5 units, in every down current
nrnb1 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=2
nrnb2 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=2
nrnb3 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=2
nrnb4 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=2
nrnb5 nref_mid nbias nref_sw VSS nmos_lvt l=40n nfin=1 $ half unit
nrns nref_sw VDD nref_tee VSS nmos_lvt l=20n nfin=5 $ stands in for the two DN switch halves, 5 and 6 fins for 5.5 units
nrnc nref_code VDD VSS VSS nmos_lvt l=20n nfin=11 $ stands in for the code switch

* code inverters for the PMOS switches
ncp0 icp0_bar ICP0 VDD VDD pmos_lvt l=20n nfin=1
ncn0 icp0_bar ICP0 VSS VSS nmos_lvt l=20n nfin=1
ncp1 icp1_bar ICP1 VDD VDD pmos_lvt l=20n nfin=1
ncn1 icp1_bar ICP1 VSS VSS nmos_lvt l=20n nfin=1
ncp2 icp2_bar ICP2 VDD VDD pmos_lvt l=20n nfin=1
ncn2 icp2_bar ICP2 VSS VSS nmos_lvt l=20n nfin=1
ncp3 icp3_bar ICP3 VDD VDD pmos_lvt l=20n nfin=1
ncn3 icp3_bar ICP3 VSS VSS nmos_lvt l=20n nfin=1

* bit 0 source, one unit
nu0t VINT pbias up0_mid VDD pmos_lvt l=40n nfin=8
nu0b0 up0_mid pbias up0_sw VDD pmos_lvt l=40n nfin=2
nu0s up0_sw UPB up0_tee VDD pmos_lvt l=20n nfin=1 $ one fin a unit in each half, so UPB sees the fins of a single switch
nu0c up0_code icp0_bar VDD VDD pmos_lvt l=20n nfin=2

* bit 0 sink, one unit
nd0t VINT nbias dn0_mid VSS nmos_lvt l=40n nfin=8
nd0b0 dn0_mid nbias dn0_sw VSS nmos_lvt l=40n nfin=2
nd0s dn0_sw DN dn0_tee VSS nmos_lvt l=20n nfin=1 $ one fin a unit in each half, so DN sees the fins of a single switch
nd0c dn0_code ICP0 VSS VSS nmos_lvt l=20n nfin=2

* bit 1 source, two units
nu1t VINT pbias up1_mid VDD pmos_lvt l=40n nfin=16
nu1b0 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=2
nu1b1 up1_mid pbias up1_sw VDD pmos_lvt l=40n nfin=2
nu1s up1_sw UPB up1_tee VDD pmos_lvt l=20n nfin=2
nu1c up1_code icp1_bar VDD VDD pmos_lvt l=20n nfin=4

* bit 1 sink, two units
nd1t VINT nbias dn1_mid VSS nmos_lvt l=40n nfin=16
nd1b0 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=2
nd1b1 dn1_mid nbias dn1_sw VSS nmos_lvt l=40n nfin=2
nd1s dn1_sw DN dn1_tee VSS nmos_lvt l=20n nfin=2
nd1c dn1_code ICP1 VSS VSS nmos_lvt l=20n nfin=4

* bit 2 source, four units
nu2t VINT pbias up2_mid VDD pmos_lvt l=40n nfin=32
nu2b0 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=2
nu2b1 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=2
nu2b2 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=2
nu2b3 up2_mid pbias up2_sw VDD pmos_lvt l=40n nfin=2
nu2s up2_sw UPB up2_tee VDD pmos_lvt l=20n nfin=4
nu2c up2_code icp2_bar VDD VDD pmos_lvt l=20n nfin=8

* bit 2 sink, four units
nd2t VINT nbias dn2_mid VSS nmos_lvt l=40n nfin=32
nd2b0 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=2
nd2b1 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=2
nd2b2 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=2
nd2b3 dn2_mid nbias dn2_sw VSS nmos_lvt l=40n nfin=2
nd2s dn2_sw DN dn2_tee VSS nmos_lvt l=20n nfin=4
nd2c dn2_code ICP2 VSS VSS nmos_lvt l=20n nfin=8

* bit 3 source, eight units
nu3t VINT pbias up3_mid VDD pmos_lvt l=40n nfin=64
nu3b0 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b1 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b2 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b3 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b4 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b5 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b6 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3b7 up3_mid pbias up3_sw VDD pmos_lvt l=40n nfin=2
nu3s up3_sw UPB up3_tee VDD pmos_lvt l=20n nfin=8
nu3c up3_code icp3_bar VDD VDD pmos_lvt l=20n nfin=16

* bit 3 sink, eight units
nd3t VINT nbias dn3_mid VSS nmos_lvt l=40n nfin=64
nd3b0 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b1 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b2 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b3 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b4 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b5 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b6 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3b7 dn3_mid nbias dn3_sw VSS nmos_lvt l=40n nfin=2
nd3s dn3_sw DN dn3_tee VSS nmos_lvt l=20n nfin=8
nd3c dn3_code ICP3 VSS VSS nmos_lvt l=20n nfin=16

* outer halves of the UP and DN switches, with their middles held while off
* An off UP or DN switch with its gate at the rail leaked 2 nA a fin into CINT at ss
* with the whole drain voltage across it. The node between the two halves is pulled
* to the far rail while the switch is off, so the half next to the legs blocks with
* its gate 0.2 V or more beyond its source and the outer half leaks into the rail.
* These lines follow the legs because the mismatch bench draws its shifts in line
* order, so a seed gives the legs the same shifts as on the single switches.
* An unused leg's switch still follows UP or DN, so in lock its sw node is pulled toward
* the far rail every cycle and its cascode draws on VINT, 4.2 nA over bits 1 to 3 at
* code 1 and VINT 0.45 V at tt (doc/failures/cp-leak-in-lock.md).
nrps2 pref_tee VSS pref_code VDD pmos_lvt l=20n nfin=6
nmps2 pmir_tee VSS pmir_code VDD pmos_lvt l=20n nfin=6
nrns2 nref_tee VDD nref_code VSS nmos_lvt l=20n nfin=6
nu0s2 up0_tee UPB up0_code VDD pmos_lvt l=20n nfin=1
nu0h up0_tee UPB VSS VSS nmos_lvt l=20n nfin=1 $ sinks the outer half's leak, a few nA
nu1s2 up1_tee UPB up1_code VDD pmos_lvt l=20n nfin=2
nu1h up1_tee UPB VSS VSS nmos_lvt l=20n nfin=1
nu2s2 up2_tee UPB up2_code VDD pmos_lvt l=20n nfin=4
nu2h up2_tee UPB VSS VSS nmos_lvt l=20n nfin=1
nu3s2 up3_tee UPB up3_code VDD pmos_lvt l=20n nfin=8
nu3h up3_tee UPB VSS VSS nmos_lvt l=20n nfin=1
nd0s2 dn0_tee DN dn0_code VSS nmos_lvt l=20n nfin=1
nd0h dn0_tee DN VDD VDD pmos_lvt l=20n nfin=1
nd1s2 dn1_tee DN dn1_code VSS nmos_lvt l=20n nfin=2
nd1h dn1_tee DN VDD VDD pmos_lvt l=20n nfin=1
nd2s2 dn2_tee DN dn2_code VSS nmos_lvt l=20n nfin=4
nd2h dn2_tee DN VDD VDD pmos_lvt l=20n nfin=1
nd3s2 dn3_tee DN dn3_code VSS nmos_lvt l=20n nfin=8
nd3h dn3_tee DN VDD VDD pmos_lvt l=20n nfin=1

* With the switches off and VINT low, each leg's mid and sw nodes sit between devices
* that carry picoamps, and the operating points of the decks no longer converged.
* A 1 Gohm bleed to VINT gives those nodes a level. In an idle pump they settle at VINT
* and the bleeds carry nothing. In lock a leg's nodes sit up to 0.3 V from VINT between
* pulses, so each bleed carries up to 0.3 nA (2.2 nA over all sixteen at code 15 and
* VINT 0.2 V, tt).
rbleed_up0_mid up0_mid VINT {1g*res_scale} $ a thousand times ngspice's gmin
rbleed_up0_sw up0_sw VINT {1g*res_scale}
rbleed_dn0_mid dn0_mid VINT {1g*res_scale}
rbleed_dn0_sw dn0_sw VINT {1g*res_scale}
rbleed_up1_mid up1_mid VINT {1g*res_scale}
rbleed_up1_sw up1_sw VINT {1g*res_scale}
rbleed_dn1_mid dn1_mid VINT {1g*res_scale}
rbleed_dn1_sw dn1_sw VINT {1g*res_scale}
rbleed_up2_mid up2_mid VINT {1g*res_scale}
rbleed_up2_sw up2_sw VINT {1g*res_scale}
rbleed_dn2_mid dn2_mid VINT {1g*res_scale}
rbleed_dn2_sw dn2_sw VINT {1g*res_scale}
rbleed_up3_mid up3_mid VINT {1g*res_scale}
rbleed_up3_sw up3_sw VINT {1g*res_scale}
rbleed_dn3_mid dn3_mid VINT {1g*res_scale}
rbleed_dn3_sw dn3_sw VINT {1g*res_scale}

* integrating capacitor and bias line decoupling
* The switched sources kick their shared gate lines through Cgs by 30 to 40 mV,
* which slowed the up current by tens of ps, so both lines carry a local cap.
cint VINT VSS {10p*cap_scale}
cpbias pbias VDD {200f*cap_scale}
cnbias nbias VSS {200f*cap_scale}

* preset T-switch
* The DAC rests at 0 V with PRE low, and a single switch leaked 10 nA out of CINT at
* ss through its NMOS, whose gate and source both sat at 0 V. The middle node is held
* at half the supply while PRE is low, so the half next to VINT blocks with its NMOS
* gate 0.2 V or more under its source and its PMOS gate 0.25 V or more over.
npre_bp pre_bar PRE VDD VDD pmos_lvt l=20n nfin=4 $ PRE sees this pair alone
npre_bn pre_bar PRE VSS VSS nmos_lvt l=20n nfin=4
npre_op pre_on pre_bar VDD VDD pmos_lvt l=20n nfin=8 $ drives the 136 NMOS fins
npre_on pre_on pre_bar VSS VSS nmos_lvt l=20n nfin=8
npre_n1 VINT pre_on pre_mid VSS nmos_lvt l=20n nfin=68 $ twice the single switch's fins, 250 ohm at ss for the pair
npre_p1 VINT pre_bar pre_mid VDD pmos_lvt l=20n nfin=140
npre_n2 pre_mid pre_on VPRE VSS nmos_lvt l=20n nfin=68
npre_p2 pre_mid pre_bar VPRE VDD pmos_lvt l=20n nfin=140
* Opening, the VINT half lets its channel charge and the edges on its gates into CINT,
* 0.12 to 0.43 mV over the window with the DAC released late. A dummy on VINT, source
* and drain tied and gate on the opposite phase, takes it back as it turns on. Half the
* NMOS and the whole PMOS set the step nearest zero over the window at ss, tt and ff,
* within 0.04 mV; half of both left up to 0.14 to 0.27 mV a corner, the whole of both
* up to 0.07 to 0.12 mV.
npre_dn VINT pre_bar VINT VSS nmos_lvt l=20n nfin=34 $ half of npre_n1
npre_dp VINT pre_on VINT VDD pmos_lvt l=20n nfin=140 $ the whole of npre_p1
npre_hn pre_mid pre_bar quiet VSS nmos_lvt l=20n nfin=1 $ holds the middle node while PRE is low
npre_hp pre_mid pre_on quiet VDD pmos_lvt l=20n nfin=1
rquiet_top VDD quiet {200k*res_scale} $ 1.75 uA, stiff against what the DAC half leaks
rquiet_bottom quiet VSS {200k*res_scale}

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
cw_pref_tee pref_tee VSS {0.15f*wire_scale}
cw_pmir_tee pmir_tee VSS {0.15f*wire_scale}
cw_nref_tee nref_tee VSS {0.15f*wire_scale}
cw_up0_tee up0_tee VSS {0.15f*wire_scale}
cw_dn0_tee dn0_tee VSS {0.15f*wire_scale}
cw_up1_tee up1_tee VSS {0.15f*wire_scale}
cw_dn1_tee dn1_tee VSS {0.15f*wire_scale}
cw_up2_tee up2_tee VSS {0.15f*wire_scale}
cw_dn2_tee dn2_tee VSS {0.15f*wire_scale}
cw_up3_tee up3_tee VSS {0.15f*wire_scale}
cw_dn3_tee dn3_tee VSS {0.15f*wire_scale}
cw_pre_on pre_on VSS {0.15f*wire_scale}
cw_pre_mid pre_mid VSS {0.15f*wire_scale}
cw_quiet quiet VSS {0.15f*wire_scale}
cw_VINT VINT VSS {0.15f*wire_scale}
.ends cp
