* thcp: track-and-hold charge pump, proportional path
.subckt thcp DIVE DIV REF RST EN IRAMP VBN IPROP VDD VSS

* ramp capacitor and reset
* The two holds add about 22 fF each to the ramp node while they track. With
* one hold open the V2I's IRAMP of about 24 uA at 4 GHz gives 0.14 V/ns at tt, which
* keeps the bandwidth under 12 MHz at ff, where the ring gain is highest.
cramp IRAMP VSS {150f*cap_scale}
nreset IRAMP runb VSS VSS nmos_lvt l=20n nfin=8 $ empties CRAMP well inside the reset phase

* REF and DIV delays
* The holds sample one matched delay after REF and DIV, so the common-mode
* switches are already open when the first hold samples.
nrefn_p refn REF VDD VDD pmos_lvt l=20n nfin=2
nrefn_n refn REF VSS VSS nmos_lvt l=20n nfin=2
nrefd_p refd refn VDD VDD pmos_lvt l=20n nfin=2
nrefd_n refd refn VSS VSS nmos_lvt l=20n nfin=2
ndivn_p divn DIV VDD VDD pmos_lvt l=20n nfin=2 $ same as the REF delay
ndivn_n divn DIV VSS VSS nmos_lvt l=20n nfin=2
ndivd_p divd divn VDD VDD pmos_lvt l=20n nfin=2
ndivd_n divd divn VSS VSS nmos_lvt l=20n nfin=2

* REF seen since the ramp started
nseen_p1 seen_mid REF VDD VDD pmos_lvt l=20n nfin=2
nseen_p2 seenb seen seen_mid VDD pmos_lvt l=20n nfin=2
nseen_p3 seenb run VDD VDD pmos_lvt l=20n nfin=2
nseen_n1 seenb REF seen_low VSS nmos_lvt l=20n nfin=2
nseen_n2 seenb seen seen_low VSS nmos_lvt l=20n nfin=2
nseen_n3 seen_low run VSS VSS nmos_lvt l=20n nfin=2
nseen_p4 seen seenb VDD VDD pmos_lvt l=20n nfin=2
nseen_n4 seen seenb VSS VSS nmos_lvt l=20n nfin=2

* replica held since DIV
nhold_p1 hold_mid divd VDD VDD pmos_lvt l=20n nfin=2
nhold_p2 holdb hold hold_mid VDD pmos_lvt l=20n nfin=2
nhold_p3 holdb run VDD VDD pmos_lvt l=20n nfin=2
nhold_n1 holdb divd hold_low VSS nmos_lvt l=20n nfin=2
nhold_n2 holdb hold hold_low VSS nmos_lvt l=20n nfin=2
nhold_n3 hold_low run VSS VSS nmos_lvt l=20n nfin=2
nhold_p4 hold holdb VDD VDD pmos_lvt l=20n nfin=2
nhold_n4 hold holdb VSS VSS nmos_lvt l=20n nfin=2

* cycle done: REF low again, both holds taken, pulse over
ndone_p1 doneb refn VDD VDD pmos_lvt l=20n nfin=1
ndone_p2 doneb seen VDD VDD pmos_lvt l=20n nfin=1
ndone_p3 doneb hold VDD VDD pmos_lvt l=20n nfin=1
ndone_p4 doneb steerb VDD VDD pmos_lvt l=20n nfin=1
ndone_n1 doneb refn done_1 VSS nmos_lvt l=20n nfin=3 $ four in series
ndone_n2 done_1 seen done_2 VSS nmos_lvt l=20n nfin=3
ndone_n3 done_2 hold done_3 VSS nmos_lvt l=20n nfin=3
ndone_n4 done_3 steerb VSS VSS nmos_lvt l=20n nfin=3

* ramp run latch
* Reset wins over DIVE, so a DIVE that rises before the pulse has ended
* restarts the ramp at once instead of keeping the old one.
nrun_p1 run_mid DIVE VDD VDD pmos_lvt l=20n nfin=2
nrun_p2 runb run run_mid VDD pmos_lvt l=20n nfin=2
nrun_p3 runb doneb VDD VDD pmos_lvt l=20n nfin=2
nrun_n1 runb DIVE run_low VSS nmos_lvt l=20n nfin=2
nrun_n2 runb run run_low VSS nmos_lvt l=20n nfin=2
nrun_n3 run_low doneb VSS VSS nmos_lvt l=20n nfin=2
nrun_p4 run runb VDD VDD pmos_lvt l=20n nfin=2
nrun_n4 run runb VSS VSS nmos_lvt l=20n nfin=2

* output gate latch, RST to REF fall
ngate_p1 gate_mid RST VDD VDD pmos_lvt l=20n nfin=2
ngate_p2 gateb gate gate_mid VDD pmos_lvt l=20n nfin=2
ngate_p3 gateb REF VDD VDD pmos_lvt l=20n nfin=2
ngate_n1 gateb RST gate_low VSS nmos_lvt l=20n nfin=2
ngate_n2 gateb gate gate_low VSS nmos_lvt l=20n nfin=2
ngate_n3 gate_low REF VSS VSS nmos_lvt l=20n nfin=2
ngate_p4 gate gateb VDD VDD pmos_lvt l=20n nfin=2
ngate_n4 gate gateb VSS VSS nmos_lvt l=20n nfin=2

* steering drive with enable
nsteerb_p1 steerb gate VDD VDD pmos_lvt l=20n nfin=2
nsteerb_p2 steerb EN VDD VDD pmos_lvt l=20n nfin=2
nsteerb_n1 steerb gate steer_low VSS nmos_lvt l=20n nfin=2
nsteerb_n2 steer_low EN VSS VSS nmos_lvt l=20n nfin=2
nsteer_p steer steerb VDD VDD pmos_lvt l=20n nfin=4 $ four switch gates
nsteer_n steer steerb VSS VSS nmos_lvt l=20n nfin=4

* main hold control, tracks while REF is low and the pulse is off
ntm_p1 tm_mid refd VDD VDD pmos_lvt l=20n nfin=2
ntm_p2 tm steer tm_mid VDD pmos_lvt l=20n nfin=2
ntm_n1 tm refd VSS VSS nmos_lvt l=20n nfin=2
ntm_n2 tm steer VSS VSS nmos_lvt l=20n nfin=2
ntmb_p tmb tm VDD VDD pmos_lvt l=20n nfin=2
ntmb_n tmb tm VSS VSS nmos_lvt l=20n nfin=2

* replica hold control, tracks from ramp reset until DIV
ntr_p1 tr_mid divd VDD VDD pmos_lvt l=20n nfin=2 $ same as the main control
ntr_p2 tr hold tr_mid VDD pmos_lvt l=20n nfin=2
ntr_n1 tr divd VSS VSS nmos_lvt l=20n nfin=2
ntr_n2 tr hold VSS VSS nmos_lvt l=20n nfin=2
ntrb_p trb tr VDD VDD pmos_lvt l=20n nfin=2
ntrb_n trb tr VSS VSS nmos_lvt l=20n nfin=2

* common-mode switch control, on until the first of REF and DIV
ncmz_p1 cmz_1 REF VDD VDD pmos_lvt l=20n nfin=2
ncmz_p2 cmz_2 DIV cmz_1 VDD pmos_lvt l=20n nfin=2
ncmz_p3 cmz hold cmz_2 VDD pmos_lvt l=20n nfin=2
ncmz_n1 cmz REF VSS VSS nmos_lvt l=20n nfin=2
ncmz_n2 cmz DIV VSS VSS nmos_lvt l=20n nfin=2
ncmz_n3 cmz hold VSS VSS nmos_lvt l=20n nfin=2

* sampling switches and holds
nsm_n IRAMP tm hm VSS nmos_lvt l=20n nfin=4
nsm_p IRAMP tmb hm VDD pmos_lvt l=20n nfin=4
nsr_n IRAMP tr hr VSS nmos_lvt l=20n nfin=4 $ same as the main switch
nsr_p IRAMP trb hr VDD pmos_lvt l=20n nfin=4
chm hm VSS {20f*cap_scale}
chr hr VSS {20f*cap_scale}

* input coupling and common mode
ccm hm gm {20f*cap_scale}
ccr hr gr {20f*cap_scale}
ncmzb_p cmzb cmz VDD VDD pmos_lvt l=20n nfin=2
ncmzb_n cmzb cmz VSS VSS nmos_lvt l=20n nfin=2
ncm_mn gm cmz vcm VSS nmos_lvt l=20n nfin=4
ncm_mp gm cmzb vcm VDD pmos_lvt l=20n nfin=4
ncm_rn gr cmz vcm VSS nmos_lvt l=20n nfin=4
ncm_rp gr cmzb vcm VDD pmos_lvt l=20n nfin=4
ncm_en gm cmz gr VSS nmos_lvt l=20n nfin=2 $ clears the last difference
ncm_ep gm cmzb gr VDD pmos_lvt l=20n nfin=2

* bias lines from VBN
npb_p pb pb VDD VDD pmos_lvt l=40n nfin=8
npb_n pb VBN VSS VSS nmos_lvt l=40n nfin=4 $ 10 uA
nvcm_p vcm pb VDD VDD pmos_lvt l=40n nfin=8 $ 10 uA into the common-mode diode
nvcm_n vcm vcm VSS VSS nmos_lvt l=40n nfin=8 $ leaves about 0.1 V on the tail, so the pair stays out of triode at ss

* OTA, NMOS pair on a 22.5 uA tail
* The loads are PMOS near the V2I master's current density, so the level that the
* output settles to in autozero follows IPROP. With the offset stored at the load, G
* and that level follow the tail current and the pair's split, so the tail, the pair
* and the loads are built from one- to ten-fin instances that average their mismatch.
ntail1 tail VBN VSS VSS nmos_lvt l=40n nfin=1 $ nine fins set G and the output limit
ntail2 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail3 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail4 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail5 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail6 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail7 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail8 tail VBN VSS VSS nmos_lvt l=40n nfin=1
ntail9 tail VBN VSS VSS nmos_lvt l=40n nfin=1
npair_r1 ota gr tail VSS nmos_lvt l=40n nfin=10 $ 80 fins a side in weak inversion, so G follows the tail
npair_r2 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r3 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r4 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r5 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r6 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r7 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_r8 ota gr tail VSS nmos_lvt l=40n nfin=10
npair_m1 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m2 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m3 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m4 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m5 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m6 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m7 mirror gm tail VSS nmos_lvt l=40n nfin=10
npair_m8 mirror gm tail VSS nmos_lvt l=40n nfin=10
nload_m1 mirror mirror VDD VDD pmos_lvt l=40n nfin=1 $ 3.7 uA a fin at tt, near the master's 3.2
nload_m2 mirror mirror VDD VDD pmos_lvt l=40n nfin=1
nload_m3 mirror mirror VDD VDD pmos_lvt l=40n nfin=1
nload_r1 ota azg VDD VDD pmos_lvt l=40n nfin=1
nload_r2 ota azg VDD VDD pmos_lvt l=40n nfin=1
nload_r3 ota azg VDD VDD pmos_lvt l=40n nfin=1

* neutralisation
* The pair's drain-gate capacitance, about 1 fF, couples every step of the output
* into the floating input. The same capacitance across to the other input turns that
* into common mode.
cnr_m ota gm {1f*cap_scale}
cnr_r mirror gr {1f*cap_scale}

* autozero
* While the common-mode switches hold both inputs at vcm, the output load is
* diode-connected and its gate offset from the mirror is stored on caz. That cancels
* the offset of the pair and of the loads together, and the load still mirrors the
* signal through caz afterwards.
caz mirror azg {30f*cap_scale} $ passes 98% of the mirror signal, and its sampled noise stays under the holds'
naz_n ota cmz azg VSS nmos_lvt l=20n nfin=1 $ one fin a side, the least charge into caz when it opens
naz_p ota cmzb azg VDD pmos_lvt l=20n nfin=1

* dump node
ndump_p dump dump VDD VDD pmos_lvt l=40n nfin=26 $ within about 40 mV of IPROP; the neutralisation takes out the step between them
ndump_n dump VBN VSS VSS nmos_lvt l=40n nfin=24 $ 60 uA, above the OTA limit

* dump control, off in the pulse and in autozero
ndmpc_p1 dmp_mid steer VDD VDD pmos_lvt l=20n nfin=2
ndmpc_p2 dmp cmz dmp_mid VDD pmos_lvt l=20n nfin=2
ndmpc_n1 dmp steer VSS VSS nmos_lvt l=20n nfin=2
ndmpc_n2 dmp cmz VSS VSS nmos_lvt l=20n nfin=2
ndmpb_p dmpb dmp VDD VDD pmos_lvt l=20n nfin=2
ndmpb_n dmpb dmp VSS VSS nmos_lvt l=20n nfin=2

* output steering
nout_n ota steer IPROP VSS nmos_lvt l=20n nfin=4
nout_p ota steerb IPROP VDD pmos_lvt l=20n nfin=4
ndmp_n ota dmp dump VSS nmos_lvt l=20n nfin=4
ndmp_p ota dmpb dump VDD pmos_lvt l=20n nfin=4

* wire loads
cw_runb runb VSS {0.15f*wire_scale}
cw_run run VSS {0.15f*wire_scale}
cw_run_mid run_mid VSS {0.15f*wire_scale}
cw_run_low run_low VSS {0.15f*wire_scale}
cw_refn refn VSS {0.15f*wire_scale}
cw_refd refd VSS {0.15f*wire_scale}
cw_divn divn VSS {0.15f*wire_scale}
cw_divd divd VSS {0.15f*wire_scale}
cw_seen seen VSS {0.15f*wire_scale}
cw_seenb seenb VSS {0.15f*wire_scale}
cw_seen_mid seen_mid VSS {0.15f*wire_scale}
cw_seen_low seen_low VSS {0.15f*wire_scale}
cw_hold hold VSS {0.15f*wire_scale}
cw_holdb holdb VSS {0.15f*wire_scale}
cw_hold_mid hold_mid VSS {0.15f*wire_scale}
cw_hold_low hold_low VSS {0.15f*wire_scale}
cw_doneb doneb VSS {0.15f*wire_scale}
cw_done_1 done_1 VSS {0.15f*wire_scale}
cw_done_2 done_2 VSS {0.15f*wire_scale}
cw_done_3 done_3 VSS {0.15f*wire_scale}
cw_gate gate VSS {0.15f*wire_scale}
cw_gateb gateb VSS {0.15f*wire_scale}
cw_gate_mid gate_mid VSS {0.15f*wire_scale}
cw_gate_low gate_low VSS {0.15f*wire_scale}
cw_steer steer VSS {0.15f*wire_scale}
cw_steerb steerb VSS {0.15f*wire_scale}
cw_steer_low steer_low VSS {0.15f*wire_scale}
cw_tm tm VSS {0.15f*wire_scale}
cw_tmb tmb VSS {0.15f*wire_scale}
cw_tm_mid tm_mid VSS {0.15f*wire_scale}
cw_tr tr VSS {0.15f*wire_scale}
cw_trb trb VSS {0.15f*wire_scale}
cw_tr_mid tr_mid VSS {0.15f*wire_scale}
cw_cmz cmz VSS {0.15f*wire_scale}
cw_cmz_1 cmz_1 VSS {0.15f*wire_scale}
cw_cmz_2 cmz_2 VSS {0.15f*wire_scale}
cw_cmzb cmzb VSS {0.15f*wire_scale}
cw_hm hm VSS {0.15f*wire_scale}
cw_hr hr VSS {0.15f*wire_scale}
cw_gm gm VSS {0.15f*wire_scale}
cw_gr gr VSS {0.15f*wire_scale}
cw_vcm vcm VSS {0.15f*wire_scale}
cw_pb pb VSS {0.15f*wire_scale}
cw_tail tail VSS {0.15f*wire_scale}
cw_ota ota VSS {0.15f*wire_scale}
cw_mirror mirror VSS {0.15f*wire_scale}
cw_dump dump VSS {0.15f*wire_scale}
cw_azg azg VSS {0.15f*wire_scale}
cw_dmp dmp VSS {0.15f*wire_scale}
cw_dmpb dmpb VSS {0.15f*wire_scale}
cw_dmp_mid dmp_mid VSS {0.15f*wire_scale}
cw_IPROP IPROP VSS {0.15f*wire_scale}
.ends thcp
