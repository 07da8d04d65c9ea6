* vpre: 6-bit VINT preset DAC, binary-weighted resistors with an offset divider
.subckt vpre VPRE5 VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 EN VPRE VDD VSS

* RA and RB set the offset, so code 0 sits at 0.2 V and code 63 at 0.45 V at
* VDD = 0.7 V and both ends scale with VDD. The driver fins double with the bit
* weight as the leg resistors halve, so the weights stay binary however far the
* drivers and resistors move apart over the corners. The source is 200 ohm at
* every code. With EN low every leg pulls to VSS and RA is cut off, so VPRE
* rests at 0 V.

* enable, released late
* The preset switch in cp opens 40 to 80 ps after EN falls at tt. A DAC that let go
* with EN pulled VPRE to 0 V through the half-open switch and took 0.6 to 1.9 mV off
* VINT at every release. The bits and RA follow dac_en, which rises with EN at once and
* falls only when the RC below has followed EN down, 0.69 RC or 276 ps later.
nenp en_bar EN VDD VDD pmos_lvt l=20n nfin=4
nenn en_bar EN VSS VSS nmos_lvt l=20n nfin=4
rdel en_bar en_rc {80k*res_scale} $ 400 ps with cdel, 177 ps to the threshold with both 20% low
cdel en_rc VSS {5f*cap_scale}
ndlp1 dl1 en_rc VDD VDD pmos_lvt l=20n nfin=1 $ two inverters square the RC's slow edge
ndln1 dl1 en_rc VSS VSS nmos_lvt l=20n nfin=1
ndlp2 en_late dl1 VDD VDD pmos_lvt l=20n nfin=1
ndln2 en_late dl1 VSS VSS nmos_lvt l=20n nfin=1
nenap dac_en en_bar VDD VDD pmos_lvt l=20n nfin=4 $ NAND of en_bar and its late copy, 4 fins like the bit gates
nenbp dac_en en_late VDD VDD pmos_lvt l=20n nfin=4
nenan dac_en en_bar en_stack VSS nmos_lvt l=20n nfin=4
nenbn en_stack en_late VSS VSS nmos_lvt l=20n nfin=4
nebp dac_en_bar dac_en VDD VDD pmos_lvt l=20n nfin=4 $ drives RA's head as en_bar did
nebn dac_en_bar dac_en VSS VSS nmos_lvt l=20n nfin=4

* bit gates, NAND of bit and dac_en
ng5pa gate5 VPRE5 VDD VDD pmos_lvt l=20n nfin=4
ng5pb gate5 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng5na gate5 VPRE5 stack5 VSS nmos_lvt l=20n nfin=4
ng5nb stack5 dac_en VSS VSS nmos_lvt l=20n nfin=4
ng4pa gate4 VPRE4 VDD VDD pmos_lvt l=20n nfin=4
ng4pb gate4 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng4na gate4 VPRE4 stack4 VSS nmos_lvt l=20n nfin=4
ng4nb stack4 dac_en VSS VSS nmos_lvt l=20n nfin=4
ng3pa gate3 VPRE3 VDD VDD pmos_lvt l=20n nfin=4
ng3pb gate3 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng3na gate3 VPRE3 stack3 VSS nmos_lvt l=20n nfin=4
ng3nb stack3 dac_en VSS VSS nmos_lvt l=20n nfin=4
ng2pa gate2 VPRE2 VDD VDD pmos_lvt l=20n nfin=4
ng2pb gate2 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng2na gate2 VPRE2 stack2 VSS nmos_lvt l=20n nfin=4
ng2nb stack2 dac_en VSS VSS nmos_lvt l=20n nfin=4
ng1pa gate1 VPRE1 VDD VDD pmos_lvt l=20n nfin=4
ng1pb gate1 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng1na gate1 VPRE1 stack1 VSS nmos_lvt l=20n nfin=4
ng1nb stack1 dac_en VSS VSS nmos_lvt l=20n nfin=4
ng0pa gate0 VPRE0 VDD VDD pmos_lvt l=20n nfin=4
ng0pb gate0 dac_en VDD VDD pmos_lvt l=20n nfin=4
ng0na gate0 VPRE0 stack0 VSS nmos_lvt l=20n nfin=4
ng0nb stack0 dac_en VSS VSS nmos_lvt l=20n nfin=4

* leg drivers, 79 ohm for bit 5 at tt, PMOS 1.5 times the NMOS
nd5p drive5 gate5 VDD VDD pmos_lvt l=20n nfin=96
nd5n drive5 gate5 VSS VSS nmos_lvt l=20n nfin=64
nd4p drive4 gate4 VDD VDD pmos_lvt l=20n nfin=48
nd4n drive4 gate4 VSS VSS nmos_lvt l=20n nfin=32
nd3p drive3 gate3 VDD VDD pmos_lvt l=20n nfin=24
nd3n drive3 gate3 VSS VSS nmos_lvt l=20n nfin=16
nd2p drive2 gate2 VDD VDD pmos_lvt l=20n nfin=12
nd2n drive2 gate2 VSS VSS nmos_lvt l=20n nfin=8
nd1p drive1 gate1 VDD VDD pmos_lvt l=20n nfin=6
nd1n drive1 gate1 VSS VSS nmos_lvt l=20n nfin=4
nd0p drive0 gate0 VDD VDD pmos_lvt l=20n nfin=3
nd0n drive0 gate0 VSS VSS nmos_lvt l=20n nfin=2

* legs, 1024 ohm for bit 5, doubling for each lower bit
rleg5 drive5 VPRE {1024*res_scale}
rleg4 drive4 VPRE {2048*res_scale}
rleg3 drive3 VPRE {4096*res_scale}
rleg2 drive2 VPRE {8192*res_scale}
rleg1 drive1 VPRE {16384*res_scale}
rleg0 drive0 VPRE {32768*res_scale}

* offset divider
nhead head dac_en_bar VDD VDD pmos_lvt l=20n nfin=64 $ 112 ohm of RA's 700 at tt
ra head VPRE {590*res_scale}
rb VPRE VSS {560*res_scale}

* wire loads
cw_en_bar en_bar VSS {0.15f*wire_scale}
cw_dl1 dl1 VSS {0.15f*wire_scale}
cw_en_late en_late VSS {0.15f*wire_scale}
cw_dac_en dac_en VSS {0.15f*wire_scale}
cw_en_stack en_stack VSS {0.15f*wire_scale}
cw_dac_en_bar dac_en_bar VSS {0.15f*wire_scale}
cw_gate5 gate5 VSS {0.15f*wire_scale}
cw_gate4 gate4 VSS {0.15f*wire_scale}
cw_gate3 gate3 VSS {0.15f*wire_scale}
cw_gate2 gate2 VSS {0.15f*wire_scale}
cw_gate1 gate1 VSS {0.15f*wire_scale}
cw_gate0 gate0 VSS {0.15f*wire_scale}
cw_stack5 stack5 VSS {0.15f*wire_scale}
cw_stack4 stack4 VSS {0.15f*wire_scale}
cw_stack3 stack3 VSS {0.15f*wire_scale}
cw_stack2 stack2 VSS {0.15f*wire_scale}
cw_stack1 stack1 VSS {0.15f*wire_scale}
cw_stack0 stack0 VSS {0.15f*wire_scale}
cw_drive5 drive5 VSS {0.15f*wire_scale}
cw_drive4 drive4 VSS {0.15f*wire_scale}
cw_drive3 drive3 VSS {0.15f*wire_scale}
cw_drive2 drive2 VSS {0.15f*wire_scale}
cw_drive1 drive1 VSS {0.15f*wire_scale}
cw_drive0 drive0 VSS {0.15f*wire_scale}
cw_head head VSS {0.15f*wire_scale}
cw_VPRE VPRE VSS {0.15f*wire_scale}
.ends vpre
