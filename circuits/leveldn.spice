.subckt leveldn vcore vss a y
* input at vdda levels: pmos gate above its source when high, off
xm1 ab a vcore vcore sg13_hv_pmos w=1u l=0.45u
xm2 ab a vss vss sg13_hv_nmos w=0.5u l=0.45u
* output for one logic input
xm3 y ab vcore vcore sg13_hv_pmos w=1u l=0.45u
xm4 y ab vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends leveldn
