* pfd: tri-state phase-frequency detector
.subckt pfd REF DIV CLR UP UPB DN DNB RST VDD VSS

* REF delay
* The pump's net charge was zero with DIV 7.6 ps (tt) to 11.9 ps (ss) ahead of REF, which
* left the ff loop settled 10.2 ps off and outside the lock window. Two inverters on REF
* alone take the zero to -0.5 ps at tt, -2.7 ps at ss and -3.8 ps at ff.
nrefd_p1 ref_b REF VDD VDD pmos_lvt l=20n nfin=2
nrefd_n1 ref_b REF VSS VSS nmos_lvt l=20n nfin=2
nrefd_p2 ref_d ref_b VDD VDD pmos_lvt l=20n nfin=3 $ drives the REF flop's two gates
nrefd_n2 ref_d ref_b VSS VSS nmos_lvt l=20n nfin=3

* REF flop, precharge stage
nup1 up_pre ref_d VDD VDD pmos_lvt l=20n nfin=3
nup2 up_clr both up_pre VDD pmos_lvt l=20n nfin=3 $ three in series against the keeper
nup9 up_hold CLR up_clr VDD pmos_lvt l=20n nfin=3
nun1 up_hold both VSS VSS nmos_lvt l=20n nfin=3 $ fast clear sets the reset width
nun9 up_hold CLR VSS VSS nmos_lvt l=20n nfin=1

* REF flop, evaluate stage
nup3 up_bar up_hold VDD VDD pmos_lvt l=20n nfin=3
nun2 up_bar ref_d up_eval VSS nmos_lvt l=20n nfin=2
nun3 up_eval up_hold VSS VSS nmos_lvt l=20n nfin=2

* REF flop keepers
* Both dynamic nodes are held for up to a full REF period, which is too long for
* LVT leakage at 100 C, so weak inverters make them static.
nup4 up_sense up_hold VDD VDD pmos_lvt l=20n nfin=1
nun4 up_sense up_hold VSS VSS nmos_lvt l=20n nfin=1
nup5 up_hold up_sense VDD VDD pmos_lvt l=40n nfin=1 $ weak, loses to the clear device
nun5 up_hold up_sense VSS VSS nmos_lvt l=40n nfin=1 $ weak, loses to the precharge pair
nup6 up_bar UP VDD VDD pmos_lvt l=40n nfin=1 $ weak, loses to the evaluate pair
nun6 up_bar UP VSS VSS nmos_lvt l=40n nfin=1 $ weak, loses to nup3

* UP and UPB
nup7 UP up_bar VDD VDD pmos_lvt l=20n nfin=4 $ drives the pump switches
nun7 UP up_bar VSS VSS nmos_lvt l=20n nfin=4
nup8 UPB UP VDD VDD pmos_lvt l=20n nfin=4
nun8 UPB UP VSS VSS nmos_lvt l=20n nfin=4

* DIV flop, precharge stage
ndp1 dn_pre DIV VDD VDD pmos_lvt l=20n nfin=3 $ mirrors the REF flop
ndp2 dn_clr both dn_pre VDD pmos_lvt l=20n nfin=3
ndp9 dn_hold CLR dn_clr VDD pmos_lvt l=20n nfin=3
ndn1 dn_hold both VSS VSS nmos_lvt l=20n nfin=3
ndn9 dn_hold CLR VSS VSS nmos_lvt l=20n nfin=1

* DIV flop, evaluate stage
ndp3 dn_bar dn_hold VDD VDD pmos_lvt l=20n nfin=3
ndn2 dn_bar DIV dn_eval VSS nmos_lvt l=20n nfin=2
ndn3 dn_eval dn_hold VSS VSS nmos_lvt l=20n nfin=2

* DIV flop keepers
ndp4 dn_sense dn_hold VDD VDD pmos_lvt l=20n nfin=1
ndn4 dn_sense dn_hold VSS VSS nmos_lvt l=20n nfin=1
ndp5 dn_hold dn_sense VDD VDD pmos_lvt l=40n nfin=1
ndn5 dn_hold dn_sense VSS VSS nmos_lvt l=40n nfin=1
ndp6 dn_bar DN VDD VDD pmos_lvt l=40n nfin=1
ndn6 dn_bar DN VSS VSS nmos_lvt l=40n nfin=1

* DN and DNB
ndp7 DN dn_bar VDD VDD pmos_lvt l=20n nfin=4
ndn7 DN dn_bar VSS VSS nmos_lvt l=20n nfin=4
ndp8 DNB DN VDD VDD pmos_lvt l=20n nfin=4
ndn8 DNB DN VSS VSS nmos_lvt l=20n nfin=4

* both high, NOR of the flop nodes
* The loop from both through the hold and bar nodes and back sets the reset
* width (about 20 ps at tt), so no separate delay stage is needed.
nrp1 both_mid up_bar VDD VDD pmos_lvt l=20n nfin=3
nrp2 both dn_bar both_mid VDD pmos_lvt l=20n nfin=3
nrn1 both up_bar VSS VSS nmos_lvt l=20n nfin=1
nrn2 both dn_bar VSS VSS nmos_lvt l=20n nfin=1

* RST output
nrp3 both_bar both VDD VDD pmos_lvt l=20n nfin=2
nrn3 both_bar both VSS VSS nmos_lvt l=20n nfin=2
nrp4 RST both_bar VDD VDD pmos_lvt l=20n nfin=3 $ THCP gate load
nrn4 RST both_bar VSS VSS nmos_lvt l=20n nfin=3

* wire loads
cw_ref_b ref_b VSS {0.15f*wire_scale}
cw_ref_d ref_d VSS {0.15f*wire_scale}
cw_up_pre up_pre VSS {0.15f*wire_scale}
cw_up_hold up_hold VSS {0.15f*wire_scale}
cw_up_bar up_bar VSS {0.15f*wire_scale}
cw_up_eval up_eval VSS {0.15f*wire_scale}
cw_up_sense up_sense VSS {0.15f*wire_scale}
cw_dn_pre dn_pre VSS {0.15f*wire_scale}
cw_dn_hold dn_hold VSS {0.15f*wire_scale}
cw_dn_bar dn_bar VSS {0.15f*wire_scale}
cw_dn_eval dn_eval VSS {0.15f*wire_scale}
cw_dn_sense dn_sense VSS {0.15f*wire_scale}
cw_both_mid both_mid VSS {0.15f*wire_scale}
cw_both both VSS {0.15f*wire_scale}
cw_both_bar both_bar VSS {0.15f*wire_scale}
cw_up_clr up_clr VSS {0.15f*wire_scale}
cw_dn_clr dn_clr VSS {0.15f*wire_scale}
cw_UP UP VSS {0.15f*wire_scale}
cw_UPB UPB VSS {0.15f*wire_scale}
cw_DN DN VSS {0.15f*wire_scale}
cw_DNB DNB VSS {0.15f*wire_scale}
cw_RST RST VSS {0.15f*wire_scale}
.ends pfd
