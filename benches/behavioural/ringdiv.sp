* Behavioural ring and dividers for the settling run, on the real ring's starving devices
.subckt ringdiv VCP VCN EN RST DIV DIVE VDD VSS
+ params: f0=4g kvi=1e12 i0=1m n=16 psi0=0.5 vhalf=0.35 fstep=0 tstep=1 tedge=20p tref=4n

* starving devices
* All eight headers and footers of the ring as one device each, so VCP and VCN see the
* ring's gate load. The drains sit at mid-supply, and the header current is the sense
* current that the fitted line turns into frequency.
nhead hd VCP VDD VDD pmos_lvt l=40n nfin=3168 $ eight ring headers of 396 fins
nfoot fd VCN VSS VSS nmos_lvt l=40n nfin=2112 $ eight ring footers of 264 fins
vhead hd VSS {vhalf}
vfoot VDD fd {vhalf}
bsense sense VSS V = I(vhead)

* divider phase
* psi counts DIV periods, so it grows by one every REF period at lock and never
* carries a 4 GHz waveform. It stands still while EN is low or RST is high.
bfrequency VSS psi I = 1n*({f0} + {kvi}*(I(vhead) - {i0}))*(1 + {fstep}*min(max((time - {tstep})/20p, 0), 1))/{n}
+ *max(min(V(EN)/V(VDD), 1), 0)*max(min(1 - V(RST)/V(VDD), 1), 0)
cpsi psi VSS 1n ic={psi0}

* DIV high for the two ring cycles after psi crosses an integer, DIVE for the two before.
* Each drives through 200 ohm like a small gate. Driven stiffly, the first time point
* with uic does not converge.
.param width={2/n}
.param slope={2.2/(6.283185307*sin(6.283185307/n)*tedge/tref)}
bdiv div_o VSS V = V(VDD)*(0.5 + 0.5*tanh({slope}*(cos(2*pi*(V(psi) - {width}/2)) - cos(pi*{width}))))
bdive dive_o VSS V = V(VDD)*(0.5 + 0.5*tanh({slope}*(cos(2*pi*(V(psi) + {width}/2)) - cos(pi*{width}))))
rdiv div_o DIV 200
rdive dive_o DIVE 200

cw_hd hd VSS {0.15f*wire_scale}
cw_fd fd VSS {0.15f*wire_scale}
cw_div_o div_o VSS {0.15f*wire_scale}
cw_dive_o dive_o VSS {0.15f*wire_scale}
cw_psi psi VSS {0.15f*wire_scale}
cw_sense sense VSS {0.15f*wire_scale}
.ends ringdiv
