* capacitors of the thcp and bias for the noise deck tests
.subckt thcp HM HR MIRROR AZG VSS
chm HM VSS {20f*cap_scale}
chr HR VSS {20f*cap_scale}
caz MIRROR AZG {30f*cap_scale} $ autozero
.ends thcp
.subckt bias SHARE VSS
cs SHARE VSS {160f*cap_scale}
.ends bias
