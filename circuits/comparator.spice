.subckt comparator vdda vss inp inn ck q qb
* clock inverter: ckb high resets, low evaluates
xmi1 ckb ck vdda vdda sg13_hv_pmos w=2u l=0.45u
xmi2 ckb ck vss vss sg13_hv_nmos w=1u l=0.45u
* tail switch, on while ck high
xm0 tail ckb vdda vdda sg13_hv_pmos w=4u l=0.45u
* input pair: small for low kickback
xm1 x1 inp tail vdda sg13_hv_pmos w=1u l=0.45u
xm2 x2 inn tail vdda sg13_hv_pmos w=1u l=0.45u
* cross-coupled pmos
xm3 o1 o2 x1 vdda sg13_hv_pmos w=2u l=0.45u
xm4 o2 o1 x2 vdda sg13_hv_pmos w=2u l=0.45u
* cross-coupled nmos
xm5 o1 o2 vss vss sg13_hv_nmos w=1u l=0.45u
xm6 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u
* reset to vss while ck low
xm7 o1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm8 o2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm9 x1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm10 x2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
* Hold the tail at vss in reset as well: left floating between decisions it is set only by
* the pair's leakage, and the solver stalls on it. The pair is off there, so no current flows.
xm23 tail ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
* equal inverter loads on o1, o2: a direct SR load depends on its state (hysteresis)
xm11 s1 o1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm12 s1 o1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xm13 s2 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm14 s2 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u
* SR latch (NAND): s2 low sets q, s1 low clears it; both high in reset: holds
xm15 q s2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm16 q qb vdda vdda sg13_hv_pmos w=1u l=0.45u
xm17 q s2 n1 vss sg13_hv_nmos w=1u l=0.45u
xm18 n1 qb vss vss sg13_hv_nmos w=1u l=0.45u
xm19 qb s1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm20 qb q vdda vdda sg13_hv_pmos w=1u l=0.45u
xm21 qb s1 n2 vss sg13_hv_nmos w=1u l=0.45u
xm22 n2 q vss vss sg13_hv_nmos w=1u l=0.45u
* estimated wire loads, 10 fF a node (generous for this cell). They also made the comparator alone
* run through its decisions in ngspice; with the OTA beside it stalls still occur (design notes)
cw_tail tail vss 10f
cw_x1 x1 vss 10f
cw_x2 x2 vss 10f
cw_o1 o1 vss 10f
cw_o2 o2 vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_q q vss 10f
cw_qb qb vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_ckb ckb vss 10f
.ends comparator
