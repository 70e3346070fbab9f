.subckt levelup vdda vcore vss a y yb por
* input inverter on vcore
xm1 ab a vcore vcore sg13_hv_pmos w=1u l=0.45u
xm2 ab a vss vss sg13_hv_nmos w=1u l=0.45u
* por inverter on vdda
xm3 porb por vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xm4 porb por vss vss sg13_hv_nmos w=0.3u l=0.45u
* pull-downs: 1.08 V gate drive at ss, -20 C must beat the pull-ups
* por breaks the a path so the safe state wins whatever a is
xm5 ybi a n1 vss sg13_hv_nmos w=4u l=0.45u
xm6 n1 porb vss vss sg13_hv_nmos w=4u l=0.45u
xm7 yi ab vss vss sg13_hv_nmos w=2u l=0.45u
xm8 yi por vss vss sg13_hv_nmos w=1u l=0.45u
* long weak cross-coupled pull-ups
xm9 ybi yi vdda vdda sg13_hv_pmos w=0.3u l=2u
xm10 yi ybi vdda vdda sg13_hv_pmos w=0.3u l=2u
* output buffers for 100 fF
xm11 y ybi vdda vdda sg13_hv_pmos w=3u l=0.45u
xm12 y ybi vss vss sg13_hv_nmos w=1.5u l=0.45u
xm13 yb yi vdda vdda sg13_hv_pmos w=3u l=0.45u
xm14 yb yi vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends levelup
