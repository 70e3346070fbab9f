* The cells of bench cmpoff
* bias
.subckt bias vdda vss ib_ota ib_dac ib_por bias_ok
xmp1 pa vp vdda vdda sg13_hv_pmos w=2u l=4u
xmp2 vp vp vdda vdda sg13_hv_pmos w=2u l=4u
xmpc1 vnc vp pa vdda sg13_hv_pmos w=10u l=1u
xmnc1 vnc vnc vn vss sg13_hv_nmos w=40u l=1u ng=4
xmn1 vn vn vss vss sg13_hv_nmos w=40u l=1u ng=4
xmnc2 vp vnc sb vss sg13_hv_nmos w=40u l=1u ng=4
xmn2a sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2b sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2c sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2d sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2e sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2f sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2g sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xmn2h sb vn vr vss sg13_hv_nmos w=40u l=1u ng=4
xr1 vr vss vss rppd w=0.5u l=206u
xcx vdda x cap_cmim w=20u l=20u
xms vp x vss vss sg13_hv_nmos w=1u l=1u
xmx x vn vss vss sg13_hv_nmos w=80u l=1u ng=8
xsu1 x x su1 vdda sg13_hv_pmos w=1u l=10u
xsu2 su1 su1 su2 vdda sg13_hv_pmos w=1u l=10u
xsu3 su2 su2 vdda vdda sg13_hv_pmos w=1u l=10u
xmo1 so1 vn vss vss sg13_hv_nmos w=80u l=1u ng=8
xmoc1 ib_ota vnc so1 vss sg13_hv_nmos w=80u l=1u ng=8
xmo2 ib_dac vn vss vss sg13_hv_nmos w=8u l=1u ng=1
xmo3 so3 vn vss vss sg13_hv_nmos w=20u l=1u ng=2
xmoc3 ib_por vnc so3 vss sg13_hv_nmos w=20u l=1u ng=2
xmp3 p3 vp vdda vdda sg13_hv_pmos w=2u l=4u
xmpc3 y vp p3 vdda sg13_hv_pmos w=10u l=1u
xmn3 y vn vd3 vss sg13_hv_nmos w=120u l=1u ng=12
xr3 vd3 vss vss rppd w=0.5u l=206u
xmi1p yb y vdda vdda sg13_hv_pmos w=1u l=1u
xmi1n yb y vss vss sg13_hv_nmos w=1u l=1u
xmg1 og yb vdda vdda sg13_hv_pmos w=1u l=1u
xmg2 bias_ok x og vdda sg13_hv_pmos w=1u l=1u
xmg3 bias_ok yb vss vss sg13_hv_nmos w=1u l=1u
xmg4 bias_ok x vss vss sg13_hv_nmos w=1u l=1u
cw_vp vp vss 20f
cw_vn vn vss 20f
cw_y y vss 10f
cw_pa pa vss 5f
cw_vnc vnc vss 5f
cw_sb sb vss 5f
cw_vr vr vss 5f
cw_x x vss 5f
cw_so1 so1 vss 5f
cw_so3 so3 vss 5f
cw_p3 p3 vss 5f
cw_vd3 vd3 vss 5f
cw_yb yb vss 5f
cw_og og vss 5f
cw_bias_ok bias_ok vss 5f
.ends bias

* ota
.subckt ota vdda vss inp inn out trimp trimn park parkb n2 vref_cal ibias
xmp0 ibias ibias vdda vdda sg13_hv_pmos w=12u l=8u ng=1
xmt cs ibias vdda vdda sg13_hv_pmos w=72u l=8u ng=6
xmpd nr ibias vdda vdda sg13_hv_pmos w=12u l=8u ng=1
xmpc vcn ibias vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xmn0c nr vcn nr2 vss sg13_hv_nmos w=8u l=1u ng=1
xmn0a nr2 nr nr3 vss sg13_hv_nmos w=4u l=10u ng=2
xmn0b nr3 nr vss vss sg13_hv_nmos w=4u l=10u ng=2
xmcn vcn vcn cn1 vss sg13_hv_nmos w=1u l=10u ng=1
xmcn2 cn1 vcn vss vss sg13_hv_nmos w=1u l=10u ng=1
xm11r rs rs vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1
xm8r vbp vbp rs vdda sg13_hv_pmos w=1.8u l=1u ng=1
xmsb1 vbp nr sb1 vss sg13_hv_nmos w=1u l=10u ng=1
xmsb2 sb1 nr vss vss sg13_hv_nmos w=1u l=10u ng=1
xm1 trimp inp cs cs sg13_hv_pmos w=100u l=2u ng=10
xm2 trimn inn cs cs sg13_hv_pmos w=100u l=2u ng=10
xm3a trimp nr s3 vss sg13_hv_nmos w=14u l=10u ng=7
xm3b s3 nr vss vss sg13_hv_nmos w=14u l=10u ng=7
xm4a trimn nr s4 vss sg13_hv_nmos w=14u l=10u ng=7
xm4b s4 nr vss vss sg13_hv_nmos w=14u l=10u ng=7
xm5 ng vcn trimp vss sg13_hv_nmos w=4u l=1u ng=1
xm6 n1 vcn trimn vss sg13_hv_nmos w=4u l=1u ng=1
xm7 ng vbp x7 vdda sg13_hv_pmos w=4u l=1u ng=1
xm8 n1 vbp x8 vdda sg13_hv_pmos w=4u l=1u ng=1
xm9 x7 ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xm10 x8 ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xcc out trimp cap_cmim w=26u l=26u
xm11 n2 x8 vdda vdda sg13_hv_pmos w=20u l=1u ng=2
xm12 n2 n1 vss vss sg13_hv_nmos w=2u l=2u ng=1
xcm n2 cm cap_cmim w=100u l=100u
xswm cm parkb trimn vss sg13_hv_nmos w=2u l=0.5u ng=1
xm13 out g13 vss vss sg13_hv_nmos w=2u l=4u ng=2
xm14 out g14 vdda vdda sg13_hv_pmos w=70u l=2u ng=70
xsw13n n2 parkb g13 vss sg13_hv_nmos w=2u l=0.5u ng=1
xsw13p n2 park g13 vdda sg13_hv_pmos w=2u l=0.5u ng=1
xpd13 g13 park vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xsw14 ng park g14 vdda sg13_hv_pmos w=2u l=0.5u ng=1
xpu14 g14 parkb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xm14r vref_cal ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xmld1 vref_cal nr ld1 vss sg13_hv_nmos w=1.7u l=10u ng=1
xmld2 ld1 nr ld2 vss sg13_hv_nmos w=1.7u l=10u ng=1
xmld3 ld2 nr vss vss sg13_hv_nmos w=1.7u l=10u ng=1
xm13r1 vref_cal vref_cal q1 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r2 q1 vref_cal q2 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r3 q2 vref_cal q3 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r4 q3 vref_cal q4 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r5 q4 vref_cal q5 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r6 q5 vref_cal q6 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r7 q6 vref_cal q7 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r8 q7 vref_cal q8 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r9 q8 vref_cal q9 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r10 q9 vref_cal q10 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r11 q10 vref_cal q11 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r12 q11 vref_cal q12 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r13 q12 vref_cal q13 vss sg13_hv_nmos w=1u l=10u ng=1
xm13r14 q13 vref_cal vss vss sg13_hv_nmos w=1u l=10u ng=1
cw_n1 n1 vss 10f
cw_n2 n2 vss 15f
cw_ng ng vss 20f
cw_out out vss 50f
.ends ota

* trimdac
.subckt trimdac vdda vss vin ibamp b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn
xa1 da vin ibamp vss sg13_hv_nmos w=4u l=4u
xa2 ao x ibamp vss sg13_hv_nmos w=4u l=4u
xa3 da da vdda vdda sg13_hv_pmos w=2u l=4u
xa4 ao da vdda vdda sg13_hv_pmos w=2u l=4u
xcao ao vss cap_cmim w=18u l=18u
xvi iref ao x vss sg13_hv_nmos w=20u l=1u ng=2
xrd1 x r1 vss rppd w=0.5u l=206u
xrd2 r1 r2 vss rppd w=0.5u l=206u
xrd3 r2 r3 vss rppd w=0.5u l=206u
xrd4 r3 r4 vss rppd w=0.5u l=206u
xrd5 r4 r5 vss rppd w=0.5u l=206u
xrd6 r5 r6 vss rppd w=0.5u l=206u
xrd7 r6 r7 vss rppd w=0.5u l=206u
xrd8 r7 r8 vss rppd w=0.5u l=206u
xrd9 r8 r9 vss rppd w=0.5u l=206u
xrd10 r9 r10 vss rppd w=0.5u l=206u
xrd11 r10 r11 vss rppd w=0.5u l=206u
xrd12 r11 r12 vss rppd w=0.5u l=206u
xrd13 r12 r13 vss rppd w=0.5u l=206u
xrd14 r13 r14 vss rppd w=0.5u l=206u
xrd15 r14 r15 vss rppd w=0.5u l=206u
xrd16 r15 r16 vss rppd w=0.5u l=206u
xrd17 r16 r17 vss rppd w=0.5u l=206u
xrd18 r17 r18 vss rppd w=0.5u l=206u
xrd19 r18 r19 vss rppd w=0.5u l=206u
xrd20 r19 r20 vss rppd w=0.5u l=206u
xrd21 r20 r21 vss rppd w=0.5u l=206u
xrd22 r21 r22 vss rppd w=0.5u l=206u
xrd23 r22 r23 vss rppd w=0.5u l=206u
xrd24 r23 r24 vss rppd w=0.5u l=206u
xrd25 r24 vss vss rppd w=0.5u l=206u
xa5 st da vdda vdda sg13_hv_pmos w=2u l=4u
xsd st nk vss vss sg13_hv_nmos w=1u l=10u
xst iref st vss vss sg13_hv_nmos w=1u l=10u
xmr1 r1p iref vdda vdda sg13_hv_pmos w=416u l=10u ng=104
xmr2 iref iref r1p vdda sg13_hv_pmos w=416u l=10u ng=104
xmk1 sk iref vdda vdda sg13_hv_pmos w=64u l=10u ng=16
xmk2 nk iref sk vdda sg13_hv_pmos w=64u l=10u ng=16
xnk1 nk nk nk1 vss sg13_hv_nmos w=1u l=10u
xnk2 nk1 nk vss vss sg13_hv_nmos w=1u l=10u
xnp1 trimp nk np1 vss sg13_hv_nmos w=4u l=10u ng=4
xnp2 np1 nk vss vss sg13_hv_nmos w=4u l=10u ng=4
xnn1 trimn nk nn1 vss sg13_hv_nmos w=4u l=10u ng=4
xnn2 nn1 nk vss vss sg13_hv_nmos w=4u l=10u ng=4
xm6a s6 iref vdda vdda sg13_hv_pmos w=256u l=10u ng=64
xm6b p6 iref s6 vdda sg13_hv_pmos w=256u l=10u ng=64
xm5a s5 iref vdda vdda sg13_hv_pmos w=128u l=10u ng=32
xm5b p5 iref s5 vdda sg13_hv_pmos w=128u l=10u ng=32
xm4a s4 iref vdda vdda sg13_hv_pmos w=64u l=10u ng=16
xm4b p4 iref s4 vdda sg13_hv_pmos w=64u l=10u ng=16
xm3a s3 iref vdda vdda sg13_hv_pmos w=32u l=10u ng=8
xm3b p3 iref s3 vdda sg13_hv_pmos w=32u l=10u ng=8
xm2a s2 iref vdda vdda sg13_hv_pmos w=16u l=10u ng=4
xm2b p2 iref s2 vdda sg13_hv_pmos w=16u l=10u ng=4
xm1a s1 iref vdda vdda sg13_hv_pmos w=8u l=10u ng=2
xm1b p1 iref s1 vdda sg13_hv_pmos w=8u l=10u ng=2
xm0a s0 iref vdda vdda sg13_hv_pmos w=4u l=10u ng=1
xm0b p0 iref s0 vdda sg13_hv_pmos w=4u l=10u ng=1
xmaa sa iref vdda vdda sg13_hv_pmos w=4u l=10u
xmab pa iref sa vdda sg13_hv_pmos w=4u l=10u
xsp6 trimp bb6 p6 vdda sg13_hv_pmos w=19.2u l=0.5u ng=4
xsn6 trimn b6 p6 vdda sg13_hv_pmos w=19.2u l=0.5u ng=4
xsp5 trimp bb5 p5 vdda sg13_hv_pmos w=9.6u l=0.5u ng=2
xsn5 trimn b5 p5 vdda sg13_hv_pmos w=9.6u l=0.5u ng=2
xsp4 trimp bb4 p4 vdda sg13_hv_pmos w=4.8u l=0.5u
xsn4 trimn b4 p4 vdda sg13_hv_pmos w=4.8u l=0.5u
xsp3 trimp bb3 p3 vdda sg13_hv_pmos w=2.4u l=0.5u
xsn3 trimn b3 p3 vdda sg13_hv_pmos w=2.4u l=0.5u
xsp2 trimp bb2 p2 vdda sg13_hv_pmos w=1.2u l=0.5u
xsn2 trimn b2 p2 vdda sg13_hv_pmos w=1.2u l=0.5u
xsp1 trimp bb1 p1 vdda sg13_hv_pmos w=0.6u l=0.5u
xsn1 trimn b1 p1 vdda sg13_hv_pmos w=0.6u l=0.5u
xsp0 trimp bb0 p0 vdda sg13_hv_pmos w=0.3u l=0.5u
xsn0 trimn b0 p0 vdda sg13_hv_pmos w=0.3u l=0.5u
xsa trimn vss pa vdda sg13_hv_pmos w=0.3u l=0.5u
cw_iref iref vss 30f
cw_x x vss 10f
cw_ao ao vss 5f
cw_da da vss 5f
cw_nk nk vss 10f
cw_st st vss 5f
.ends trimdac

* comparator
.subckt comparator vdda vss inp inn ck q qb
xmi1 ckb ck vdda vdda sg13_hv_pmos w=2u l=0.45u
xmi2 ckb ck vss vss sg13_hv_nmos w=1u l=0.45u
xm0 tail ckb vdda vdda sg13_hv_pmos w=4u l=0.45u
xm1 x1 inp tail vdda sg13_hv_pmos w=1u l=0.45u
xm2 x2 inn tail vdda sg13_hv_pmos w=1u l=0.45u
xm3 o1 o2 x1 vdda sg13_hv_pmos w=2u l=0.45u
xm4 o2 o1 x2 vdda sg13_hv_pmos w=2u l=0.45u
xm5 o1 o2 vss vss sg13_hv_nmos w=1u l=0.45u
xm6 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u
xm7 o1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm8 o2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm9 x1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm10 x2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm23 tail ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xm11 s1 o1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm12 s1 o1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xm13 s2 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm14 s2 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xm15 q s2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm16 q qb vdda vdda sg13_hv_pmos w=1u l=0.45u
xm17 q s2 n1 vss sg13_hv_nmos w=1u l=0.45u
xm18 n1 qb vss vss sg13_hv_nmos w=1u l=0.45u
xm19 qb s1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xm20 qb q vdda vdda sg13_hv_pmos w=1u l=0.45u
xm21 qb s1 n2 vss sg13_hv_nmos w=1u l=0.45u
xm22 n2 q vss vss sg13_hv_nmos w=1u l=0.45u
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

* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_buf_1

* levelup
.subckt levelup vdda vcore vss a y yb por
xm1 ab a vcore vcore sg13_hv_pmos w=1u l=0.45u
xm2 ab a vss vss sg13_hv_nmos w=1u l=0.45u
xm3 porb por vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xm4 porb por vss vss sg13_hv_nmos w=0.3u l=0.45u
xm5 ybi a n1 vss sg13_hv_nmos w=4u l=0.45u
xm6 n1 porb vss vss sg13_hv_nmos w=4u l=0.45u
xm7 yi ab vss vss sg13_hv_nmos w=2u l=0.45u
xm8 yi por vss vss sg13_hv_nmos w=1u l=0.45u
xm9 ybi yi vdda vdda sg13_hv_pmos w=0.3u l=2u
xm10 yi ybi vdda vdda sg13_hv_pmos w=0.3u l=2u
xm11 y ybi vdda vdda sg13_hv_pmos w=3u l=0.45u
xm12 y ybi vss vss sg13_hv_nmos w=1.5u l=0.45u
xm13 yb yi vdda vdda sg13_hv_pmos w=3u l=0.45u
xm14 yb yi vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends levelup

* leveldn
.subckt leveldn vcore vss a y
xm1 ab a vcore vcore sg13_hv_pmos w=1u l=0.45u
xm2 ab a vss vss sg13_hv_nmos w=0.5u l=0.45u
xm3 y ab vcore vcore sg13_hv_pmos w=1u l=0.45u
xm4 y ab vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends leveldn
