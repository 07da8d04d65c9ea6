* Bothmode tile clock top level
.subckt tileclk REFIN CLK B3 B2 B1 B0 M2 M1 M0 ICP3 ICP2 ICP1 ICP0 VPRE5 VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 PRE
+ EN_BIAS EN_RING EN_LOOP PFD_CLR DIV_RST VINT REF DIV VDD VSS

* reference and bias
xrefbuf REFIN REF REFB VDD VSS refbuf
xbias REF REFB EN_BIAS VBN VBP VDD VSS bias

* integral path
xpfd REF DIV PFD_CLR UP UPB DN DNB RST VDD VSS pfd
xcp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 VBN VBP PRE VPRE VINT VDD VSS cp
xvpre VPRE5 VPRE4 VPRE3 VPRE2 VPRE1 VPRE0 PRE VPRE VDD VSS vpre

* proportional path
xthcp DIVE DIV REF RST EN_LOOP IRAMP VBN IPROP VDD VSS thcp

* oscillator
xv2i VINT IPROP IRAMP VBN EN_RING VCP VCN VDD VSS v2i
xring VCP VCN B3 B2 B1 B0 EN_RING P0 P1 P2 P3 N0 N1 N2 N3 VDD VSS ring

* dividers and output
xdiv2 P3 Q2 Q2B VDD VSS div2
xdivm Q2 M2 M1 M0 DIV_RST DIV DIVE VDD VSS divm
xoutbuf N3 CLK VDD VSS outbuf

* wire loads on the nets that the control logic drives
cw_b3 B3 VSS {0.15f*wire_scale}
cw_b2 B2 VSS {0.15f*wire_scale}
cw_b1 B1 VSS {0.15f*wire_scale}
cw_b0 B0 VSS {0.15f*wire_scale}
cw_m2 M2 VSS {0.15f*wire_scale}
cw_m1 M1 VSS {0.15f*wire_scale}
cw_m0 M0 VSS {0.15f*wire_scale}
cw_icp3 ICP3 VSS {0.15f*wire_scale}
cw_icp2 ICP2 VSS {0.15f*wire_scale}
cw_icp1 ICP1 VSS {0.15f*wire_scale}
cw_icp0 ICP0 VSS {0.15f*wire_scale}
cw_vpre5 VPRE5 VSS {0.15f*wire_scale}
cw_vpre4 VPRE4 VSS {0.15f*wire_scale}
cw_vpre3 VPRE3 VSS {0.15f*wire_scale}
cw_vpre2 VPRE2 VSS {0.15f*wire_scale}
cw_vpre1 VPRE1 VSS {0.15f*wire_scale}
cw_vpre0 VPRE0 VSS {0.15f*wire_scale}
cw_pre PRE VSS {0.15f*wire_scale}
cw_en_bias EN_BIAS VSS {0.15f*wire_scale}
cw_en_ring EN_RING VSS {0.15f*wire_scale}
cw_en_loop EN_LOOP VSS {0.15f*wire_scale}
cw_pfd_clr PFD_CLR VSS {0.15f*wire_scale}
cw_div_rst DIV_RST VSS {0.15f*wire_scale}
cw_refin REFIN VSS {0.15f*wire_scale}
.ends tileclk
