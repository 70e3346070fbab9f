* The cells of bench cal
* ota, extracted by Magic
.subckt ota vdda vss inp inn out trimp trimn park parkb n2 vref_cal ibias
X0 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.42573n ps=1.57809m w=1u l=2u pre_layout=0
X1 s3 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X2 cs ibias vdda vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X3 cs inn trimn cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X4 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 s3 nr trimp vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X6 vss nr s3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X7 n2 park g13 vdda sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X8 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X9 vref_cal ng vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X10 vss nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X11 vdda ibias cs vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X12 vss vcn cn1 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X13 s3 nr trimp vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X14 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X15 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X16 s4 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X17 cm parkb trimn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X18 rs rs vdda vdda sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=1u pre_layout=0
X19 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.65038n ps=1.59096m w=2u l=10u pre_layout=0
X20 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X21 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X22 trimn inn cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X23 vdda ibias cs vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X24 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X25 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X26 q8 vref_cal q7 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X27 out g13 vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X28 nr3 nr nr2 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X29 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X30 trimn nr s4 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X31 trimp nr s3 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X32 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X33 cs inn trimn cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X34 cs cs cs cs sg13_hv_pmos ad=3.4p pd=20.68u as=90.7309p ps=0.57921m w=10u l=2u pre_layout=0
X35 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X36 trimp inp cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X37 cs cs cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=2u pre_layout=0
X38 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X39 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X40 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X41 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X42 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X43 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X44 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X45 s4 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X46 g14 parkb vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X47 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X48 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X49 nr3 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X50 nr ibias vdda vdda sg13_hv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X51 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X52 s4 nr trimn vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X53 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X54 vdda ibias ibias vdda sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=8u pre_layout=0
X55 vdda x8 n2 vdda sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X56 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X57 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X58 vss nr s3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X59 g13 park vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X60 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X61 cs ibias vdda vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X62 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X63 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X64 trimn inn cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X65 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X66 vdda ibias cs vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X67 trimp inp cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X68 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X69 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X70 q9 vref_cal q8 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X71 vss g13 out vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X72 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X73 trimp inp cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X74 vss nr nr3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X75 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X76 n1 vcn trimn vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X77 trimp inp cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X78 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X79 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X80 ld2 nr ld1 vss sg13_hv_nmos ad=0.323p pd=2.08u as=0.323p ps=2.08u w=1.7u l=10u pre_layout=0
X81 s4 nr trimn vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X82 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X83 s3 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X84 ng park g14 vdda sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X85 vss nr ld2 vss sg13_hv_nmos ad=0.578p pd=4.08u as=0.323p ps=2.08u w=1.7u l=10u pre_layout=0
X86 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X87 n2 cm cap_cmim l=0.116m w=43.1u
X88 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X89 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X90 cs ibias vdda vdda sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=8u pre_layout=0
X91 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X92 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X93 s4 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X94 cs inp trimp cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X95 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X96 cs cs cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=2u pre_layout=0
X97 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X98 sb1 nr vbp vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X99 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X100 n2 cm cap_cmim l=0.116m w=43.1u
X101 out trimp cap_cmim l=26u w=26u
X102 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X103 vdda vdda vdda vdda sg13_hv_pmos ad=4.08p pd=24.68u as=0 ps=0 w=12u l=8u pre_layout=0
X104 vss nr s3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X105 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X106 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X107 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X108 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X109 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X110 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X111 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X112 q10 vref_cal q9 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X113 nr2 nr nr3 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X114 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X115 cs inn trimn cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X116 x8 ng vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X117 s3 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X118 trimp inp cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X119 trimn inn cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X120 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X121 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X122 ld1 nr vref_cal vss sg13_hv_nmos ad=0.323p pd=2.08u as=0.578p ps=4.08u w=1.7u l=10u pre_layout=0
X123 cs inn trimn cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X124 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X125 s3 nr trimp vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X126 ng vcn trimp vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X127 cs inp trimp cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X128 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X129 s4 nr trimn vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X130 n2 n1 vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X131 trimn inn cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X132 trimn nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X133 s4 nr trimn vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X134 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X135 trimn nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X136 s3 nr vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X137 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X138 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X139 q13 vref_cal q12 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X140 q6 vref_cal q5 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X141 nr vcn nr2 vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X142 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X143 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X144 q7 vref_cal q6 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X145 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X146 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X147 vss nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X148 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X149 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X150 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X151 n2 x8 vdda vdda sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X152 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X153 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X154 q11 vref_cal q10 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X155 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X156 vcn ibias vdda vdda sg13_hv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=8u pre_layout=0
X157 vbp vbp rs vdda sg13_hv_pmos ad=0.612p pd=4.28u as=0.612p ps=4.28u w=1.8u l=1u pre_layout=0
X158 vdda vdda vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X159 q1 vref_cal vref_cal vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X160 trimp nr s3 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X161 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X162 ng vbp x7 vdda sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X163 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X164 x7 ng vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X165 cs inp trimp cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X166 cs inp trimp cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X167 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X168 vdda vdda vdda vdda sg13_hv_pmos ad=4.08p pd=24.68u as=0 ps=0 w=12u l=8u pre_layout=0
X169 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X170 vss nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X171 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X172 cs inp trimp cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X173 q2 vref_cal q1 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X174 vss nr s4 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X175 cs inn trimn cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X176 trimp nr s3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X177 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X178 q3 vref_cal q2 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X179 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X180 cn1 vcn vcn vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X181 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X182 vss vref_cal q13 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X183 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X184 q4 vref_cal q3 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X185 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X186 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=10u pre_layout=0
X187 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X188 q5 vref_cal q4 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X189 q12 vref_cal q11 vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
X190 n2 parkb g13 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X191 cs cs cs cs sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=2u pre_layout=0
X192 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X193 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X194 n1 vbp x8 vdda sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X195 trimp nr s3 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X196 trimn inn cs cs sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X197 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X198 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X199 out g14 vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X200 vss nr sb1 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u pre_layout=0
Cw0 cm cs 2.39198e-15
Cw1 cm g13 1.33154e-15
Cw2 cm g14 2.10674e-15
Cw3 cm ibias 9.3384e-15
Cw4 cm n1 2.57058e-15
Cw5 cm n2 1.9831e-14
Cw6 cm ng 1.89346e-15
Cw7 cm nr 1.1524e-14
Cw8 cm nr2 2.40968e-15
Cw9 cm nr3 9.0958e-16
Cw10 cm out 5.865e-15
Cw11 cm park 2.67417e-15
Cw12 cm parkb 1.85193e-15
Cw13 cm rs 9.7033e-16
Cw14 cm s3 2.37854e-15
Cw15 cm s4 2.35872e-15
Cw16 cm sb1 1.711e-17
Cw17 cm trimn 3.35714e-15
Cw18 cm trimp 8.86529e-15
Cw19 cm vbp 2.32627e-15
Cw20 cm vcn 4.8034e-15
Cw21 cm vdda 3.89717e-14
Cw22 cm vref_cal 2.46645e-15
Cw23 cm vss 5.65814e-14
Cw24 cm x7 9.356e-16
Cw25 cm x8 7.1786e-16
Cw26 cn1 vcn 8.576e-17
Cw27 cn1 vss 2.638e-17
Cw28 cs g13 3.748e-17
Cw29 cs g14 3.5923e-16
Cw30 cs ibias 6.71993e-15
Cw31 cs inn 3.03442e-14
Cw32 cs inp 3.04238e-14
Cw33 cs n1 4.153e-17
Cw34 cs n2 1.04235e-15
Cw35 cs ng 3.56e-17
Cw36 cs nr 6.1777e-16
Cw37 cs out 5.0886e-16
Cw38 cs park 5.5382e-16
Cw39 cs parkb 5.29281e-15
Cw40 cs trimn 7.51495e-15
Cw41 cs trimp 1.01288e-14
Cw42 cs vbp 2.961e-17
Cw43 cs vdda 1.03999e-14
Cw44 cs vref_cal 4.3767e-16
Cw45 g13 ibias 2.3794e-16
Cw46 g13 n1 3.3378e-16
Cw47 g13 n2 3.28207e-15
Cw48 g13 ng 2.20077e-15
Cw49 g13 nr 3.712e-17
Cw50 g13 out 1.5454e-16
Cw51 g13 park 2.0873e-16
Cw52 g13 parkb 2.1772e-16
Cw53 g13 trimn 1.3817e-16
Cw54 g13 vbp 2.1585e-16
Cw55 g13 vcn 7.063e-17
Cw56 g13 vdda 8.6284e-16
Cw57 g13 vref_cal 4.783e-17
Cw58 g13 vss 5.27933e-15
Cw59 g13 x8 7.845e-17
Cw60 g14 ibias 2.2566e-16
Cw61 g14 n2 8.0864e-16
Cw62 g14 ng 1.2321e-15
Cw63 g14 out 3.79585e-15
Cw64 g14 park 3.93e-16
Cw65 g14 parkb 4.32976e-15
Cw66 g14 trimn 1.6272e-16
Cw67 g14 trimp 5.7354e-16
Cw68 g14 vdda 8.94094e-14
Cw69 g14 vref_cal 2.2257e-16
Cw70 g14 vss 2.96392e-15
Cw71 g14 x7 7.671e-17
Cw72 g14 x8 7.912e-17
Cw73 ibias inn 3.2319e-16
Cw74 ibias inp 3.2286e-16
Cw75 ibias n1 7.2063e-16
Cw76 ibias n2 7.96336e-15
Cw77 ibias ng 2.4773e-16
Cw78 ibias nr 5.2428e-16
Cw79 ibias out 7.0886e-16
Cw80 ibias park 4.9531e-16
Cw81 ibias parkb 2.6449e-16
Cw82 ibias rs 1.31e-18
Cw83 ibias trimn 3.2517e-16
Cw84 ibias trimp 7.2747e-16
Cw85 ibias vbp 4.0705e-16
Cw86 ibias vcn 3.2195e-16
Cw87 ibias vdda 1.026e-13
Cw88 ibias vref_cal 1.4691e-16
Cw89 ibias vss 2.53992e-15
Cw90 ibias x7 2.6601e-15
Cw91 ibias x8 3.24e-18
Cw92 inn inp 2.91644e-15
Cw93 inn n2 5.0851e-16
Cw94 inn out 1.571e-17
Cw95 inn park 3.5787e-16
Cw96 inn parkb 1.6262e-16
Cw97 inn trimn 4.01421e-15
Cw98 inn trimp 2.9031e-16
Cw99 inn vdda 3.263e-16
Cw100 inn vref_cal 5.5106e-16
Cw101 inn vss 1.24444e-15
Cw102 inp n2 5.0472e-16
Cw103 inp out 3.005e-17
Cw104 inp park 1.99146e-15
Cw105 inp parkb 1.6276e-16
Cw106 inp trimn 3.2382e-16
Cw107 inp trimp 3.77345e-15
Cw108 inp vdda 3.2727e-16
Cw109 inp vref_cal 2.8735e-16
Cw110 inp vss 1.3878e-15
Cw111 ld1 nr 1.4372e-16
Cw112 ld1 vss 2.851e-17
Cw113 ld2 nr 1.4372e-16
Cw114 ld2 vss 3.055e-17
Cw115 n1 n2 2.2273e-16
Cw116 n1 ng 5.9482e-16
Cw117 n1 nr 6.52e-18
Cw118 n1 park 8.09e-18
Cw119 n1 parkb 1.1681e-16
Cw120 n1 rs 9.223e-17
Cw121 n1 trimn 4.1533e-16
Cw122 n1 trimp 3.02e-18
Cw123 n1 vbp 1.03307e-15
Cw124 n1 vcn 3.0061e-16
Cw125 n1 vdda 1.95899e-15
Cw126 n1 vref_cal 2.28e-18
Cw127 n1 vss 3.57066e-15
Cw128 n1 x7 5.524e-17
Cw129 n1 x8 2.6055e-16
Cw130 n2 ng 2.57196e-15
Cw131 n2 nr 1.42118e-15
Cw132 n2 nr2 8.603e-17
Cw133 n2 nr3 9.917e-17
Cw134 n2 out 4.3068e-16
Cw135 n2 park 2.0456e-16
Cw136 n2 parkb 1.3661e-16
Cw137 n2 q7 2.19e-18
Cw138 n2 rs 5.39e-18
Cw139 n2 s3 5.2922e-16
Cw140 n2 s4 2.865e-16
Cw141 n2 sb1 4.04e-18
Cw142 n2 trimn 2.7477e-15
Cw143 n2 trimp 6.6785e-16
Cw144 n2 vbp 4.6349e-16
Cw145 n2 vcn 1.1613e-16
Cw146 n2 vdda 6.95228e-15
Cw147 n2 vref_cal 1.2658e-16
Cw148 n2 vss 1.73653e-14
Cw149 n2 x7 1.5686e-16
Cw150 n2 x8 6.7206e-16
Cw151 ng nr 5.20645e-15
Cw152 ng out 1.5905e-16
Cw153 ng park 1.2215e-16
Cw154 ng parkb 4.481e-17
Cw155 ng trimn 1.6197e-15
Cw156 ng trimp 2.2374e-16
Cw157 ng vbp 2.6262e-16
Cw158 ng vcn 1.4807e-16
Cw159 ng vdda 5.22201e-15
Cw160 ng vref_cal 7.445e-17
Cw161 ng vss 9.1128e-16
Cw162 ng x7 2.3434e-16
Cw163 ng x8 4.32253e-15
Cw164 nr nr2 1.04156e-15
Cw165 nr nr3 4.3504e-16
Cw166 nr out 3.9567e-16
Cw167 nr park 1.2635e-16
Cw168 nr parkb 1.80213e-15
Cw169 nr q7 3.9158e-16
Cw170 nr s3 1.91925e-15
Cw171 nr s4 1.90063e-15
Cw172 nr sb1 8.3e-17
Cw173 nr trimn 7.56186e-15
Cw174 nr trimp 2.93936e-15
Cw175 nr vbp 1.435e-16
Cw176 nr vcn 4.17967e-15
Cw177 nr vdda 2.81679e-15
Cw178 nr vref_cal 3.62662e-15
Cw179 nr vss 1.5446e-13
Cw180 nr2 nr3 9.71501e-15
Cw181 nr2 s3 9.3e-17
Cw182 nr2 s4 9.333e-17
Cw183 nr2 trimn 7.563e-17
Cw184 nr2 trimp 1.3097e-16
Cw185 nr2 vcn 2.6279e-16
Cw186 nr2 vref_cal 2.565e-17
Cw187 nr2 vss 1.77289e-14
Cw188 nr3 s3 1.9959e-16
Cw189 nr3 s4 1.0767e-16
Cw190 nr3 trimn 6.772e-17
Cw191 nr3 trimp 4.8404e-16
Cw192 nr3 vcn 3.933e-17
Cw193 nr3 vref_cal 3.07e-17
Cw194 nr3 vss 2.62386e-15
Cw195 out park 2.0952e-16
Cw196 out parkb 1.6991e-16
Cw197 out rs 1.615e-17
Cw198 out trimn 1.7928e-16
Cw199 out trimp 1.82185e-14
Cw200 out vbp 1.4407e-16
Cw201 out vcn 1.0381e-16
Cw202 out vdda 6.76788e-14
Cw203 out vref_cal 3.1463e-16
Cw204 out vss 9.18422e-15
Cw205 out x7 2.7334e-16
Cw206 out x8 3.8731e-16
Cw207 park parkb 7.4872e-16
Cw208 park trimn 9.436e-17
Cw209 park trimp 7.903e-17
Cw210 park vbp 4.808e-16
Cw211 park vcn 3.311e-17
Cw212 park vdda 6.12767e-15
Cw213 park vref_cal 4.8452e-16
Cw214 park vss 1.64804e-15
Cw215 park x8 5.97e-17
Cw216 parkb trimn 9.93e-17
Cw217 parkb trimp 1.5733e-16
Cw218 parkb vbp 3.03e-17
Cw219 parkb vcn 6.7708e-16
Cw220 parkb vdda 4.52108e-15
Cw221 parkb vref_cal 2.247e-17
Cw222 parkb vss 2.37518e-15
Cw223 parkb x8 2.33e-18
Cw224 q1 vref_cal 8.888e-17
Cw225 q1 vss 2.179e-17
Cw226 q10 q7 2.28e-18
Cw227 q10 vref_cal 8.569e-17
Cw228 q10 vss 2.191e-17
Cw229 q11 q7 2.28e-18
Cw230 q11 vref_cal 8.58e-17
Cw231 q11 vss 2.191e-17
Cw232 q12 q7 2.28e-18
Cw233 q12 vref_cal 8.747e-17
Cw234 q12 vss 2.191e-17
Cw235 q13 q7 2.28e-18
Cw236 q13 vref_cal 8.569e-17
Cw237 q13 vss 2.191e-17
Cw238 q2 vref_cal 8.888e-17
Cw239 q2 vss 2.179e-17
Cw240 q3 vref_cal 8.888e-17
Cw241 q3 vss 2.179e-17
Cw242 q4 vref_cal 8.888e-17
Cw243 q4 vss 2.179e-17
Cw244 q5 vref_cal 9.157e-17
Cw245 q5 vss 2.179e-17
Cw246 q6 vref_cal 8.888e-17
Cw247 q6 vss 2.179e-17
Cw248 q7 q8 2.28e-18
Cw249 q7 q9 2.28e-18
Cw250 q7 vref_cal 2.29837e-15
Cw251 q7 vss 3.69423e-15
Cw252 q8 vref_cal 8.569e-17
Cw253 q8 vss 2.191e-17
Cw254 q9 vref_cal 8.569e-17
Cw255 q9 vss 2.191e-17
Cw256 rs vbp 3.4631e-16
Cw257 rs vdda 2.69348e-15
Cw258 rs vss 2.561e-16
Cw259 rs x7 2.4776e-16
Cw260 s3 s4 9.93889e-15
Cw261 s3 trimn 1.3779e-16
Cw262 s3 trimp 4.30722e-15
Cw263 s3 vcn 4.561e-17
Cw264 s3 vref_cal 8.241e-17
Cw265 s3 vss 2.75837e-14
Cw266 s4 trimn 9.66246e-15
Cw267 s4 trimp 6.88585e-15
Cw268 s4 vcn 2.42e-17
Cw269 s4 vref_cal 8.003e-17
Cw270 s4 vss 7.11749e-15
Cw271 sb1 trimp 1.8e-18
Cw272 sb1 vss 2.604e-17
Cw273 trimn trimp 7.92515e-15
Cw274 trimn vbp 6.331e-17
Cw275 trimn vcn 1.9548e-16
Cw276 trimn vdda 1.18424e-15
Cw277 trimn vref_cal 1.77034e-14
Cw278 trimn vss 7.63117e-15
Cw279 trimn x8 3.84329e-15
Cw280 trimp vbp 3.7598e-16
Cw281 trimp vcn 4.263e-16
Cw282 trimp vdda 3.76979e-15
Cw283 trimp vref_cal 9.1043e-16
Cw284 trimp vss 2.81778e-14
Cw285 vbp vcn 3.266e-17
Cw286 vbp vdda 4.74949e-15
Cw287 vbp vref_cal 5.57017e-15
Cw288 vbp vss 1.6579e-15
Cw289 vbp x7 6.9915e-16
Cw290 vbp x8 5.5021e-16
Cw291 vcn vdda 1.55456e-15
Cw292 vcn vref_cal 3.372e-17
Cw293 vcn vss 1.84653e-14
Cw294 vdda vref_cal 1.67946e-15
Cw295 vdda x7 1.82679e-15
Cw296 vdda x8 4.67703e-15
Cw297 vref_cal vss 4.83056e-14
Cw298 vref_cal x7 1.217e-17
Cw299 vref_cal x8 1.6138e-16
Cw300 vss x7 1.5431e-16
Cw301 vss x8 5.761e-17
Cw302 x7 x8 3.461e-17
.ends ota

* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_buf_1

* bias
.subckt bias vdda vss ib_ota ib_dac ib_por bias_ok
xmp1 pa vp vdda vdda sg13_hv_pmos w=5u l=10u
xmp2 vp vp vdda vdda sg13_hv_pmos w=5u l=10u
xmpc1 vnc vp pa vdda sg13_hv_pmos w=10u l=1u
xmnc1 vnc vnc vn vss sg13_hv_nmos w=160u l=1u ng=16
xmn1 vn vn vss vss sg13_hv_nmos w=160u l=1u ng=16
xmnc2 vp vnc sb vss sg13_hv_nmos w=160u l=1u ng=16
xmn2a sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2b sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2c sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2d sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2e sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2f sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2g sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2h sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xr1 vr vss vss rppd w=0.5u l=206u
xcx vdda x cap_cmim w=20u l=20u
xms vp x vss vss sg13_hv_nmos w=1u l=1u
xmx x vn vss vss sg13_hv_nmos w=320u l=1u ng=32
xsu1 x x su1 vdda sg13_hv_pmos w=1u l=10u
xsu2 su1 su1 su2 vdda sg13_hv_pmos w=1u l=10u
xsu3 su2 su2 vdda vdda sg13_hv_pmos w=1u l=10u
xmo1 so1 vn vss vss sg13_hv_nmos w=320u l=1u ng=32
xmoc1 ib_ota vnc so1 vss sg13_hv_nmos w=320u l=1u ng=32
xmo2 ib_dac vn vss vss sg13_hv_nmos w=32u l=1u ng=4
xmo3 so3 vn vss vss sg13_hv_nmos w=80u l=1u ng=8
xmoc3 ib_por vnc so3 vss sg13_hv_nmos w=80u l=1u ng=8
xmp3 p3 vp vdda vdda sg13_hv_pmos w=5u l=10u
xmpc3 y vp p3 vdda sg13_hv_pmos w=10u l=1u
xmn3 y vn vd3 vss sg13_hv_nmos w=480u l=1u ng=48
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

* por
.subckt por vdda vcore vss bias_ok vin ib por por_n
xmpb ib ib vdda vdda sg13_hv_pmos w=5u l=10u
xmpn vnb ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xmnb vnb vnb vss vss sg13_hv_nmos w=1.2u l=10u
xpd1 d1 d1 vdda vdda sg13_hv_pmos w=1u l=10u
xpd2 d2 d2 d1 d1 sg13_hv_pmos w=1u l=10u
xnd d2 vnb vss vss sg13_hv_nmos w=1u l=10u
xns va_b d2 vss vss sg13_hv_nmos w=2u l=2u
xpl1 va_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xa1t at vnb vss vss sg13_hv_nmos w=1u l=10u
xa1p am vo at vss sg13_hv_nmos w=4u l=10u
xa1n ao vin at vss sg13_hv_nmos w=4u l=10u
xa1m am am vdda vdda sg13_hv_pmos w=4u l=10u
xa1k ao am vdda vdda sg13_hv_pmos w=4u l=10u
xa1o vo ao vdda vdda sg13_hv_pmos w=10u l=2u
xa1c vo ao cap_cmim w=26u l=26u
xrt1 vo dv1 vss rppd w=0.5u l=810u
xrt2 dv1 dv2 vss rppd w=0.5u l=810u
xrt3 dv2 tap vss rppd w=0.5u l=810u
xrb1 tap db1 vss rppd w=0.5u l=810u
xrb2 db1 db2 vss rppd w=0.5u l=810u
xrb3 db2 db3 vss rppd w=0.5u l=810u
xrb4 db3 db4 vss rppd w=0.5u l=810u
xrb5 db4 db5 vss rppd w=0.5u l=810u
xrb6 db5 db6 vss rppd w=0.5u l=810u
xrb7 db6 db7 vss rppd w=0.5u l=810u
xrb8 db7 db8 vss rppd w=0.5u l=810u
xrb9 db8 db9 vss rppd w=0.5u l=810u
xrb10 db9 db10 vss rppd w=0.5u l=810u
xrb11 db10 db11 vss rppd w=0.5u l=810u
xrb12 db11 db12 vss rppd w=0.5u l=810u
xrb13 db12 db13 vss rppd w=0.5u l=810u
xrb14 db13 db14 vss rppd w=0.5u l=810u
xrb15 db14 db15 vss rppd w=0.5u l=810u
xrb16 db15 vss vss rppd w=0.5u l=810u
xhy db14 vc_g vss vss sg13_hv_nmos w=1u l=0.5u
xc2t ct ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xc2v cm vcore ct ct sg13_hv_pmos w=4u l=10u
xc2r c1 tap ct ct sg13_hv_pmos w=4u l=10u
xc2m cm cm vss vss sg13_hv_nmos w=4u l=10u
xc2k c1 cm vss vss sg13_hv_nmos w=4u l=10u
xnvr vc_b c1 nr vss sg13_hv_nmos w=1u l=2u
xnv1 nr vcore nv vss sg13_hv_nmos w=0.3u l=10u
xnv2 nv vcore vss vss sg13_hv_nmos w=0.3u l=10u
xpl2 vc_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xhg1p vc_g vc_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xhg1n vc_g vc_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xpt1 vgt vgt pt vdda sg13_hv_pmos w=4u l=10u
xpt2 pt vgt vdda vdda sg13_hv_pmos w=4u l=10u
xnt1 vgt vnb vss vss sg13_hv_nmos w=4u l=10u
xmt1 vs vgt mt vdda sg13_hv_pmos w=4u l=10u
xmt2 mt vgt vdda vdda sg13_hv_pmos w=4u l=10u
xmr dr vin vs vs sg13_hv_pmos w=4u l=4u
xnr dr vnb vss vss sg13_hv_nmos w=3.3u l=10u
xnh hr_b dr vss vss sg13_hv_nmos w=0.3u l=10u
xpl3 hr_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xpc vcap ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xct vcap vss cap_cmim w=42u l=42u
xnrs rs1 rst vss vss sg13_hv_nmos w=1u l=0.5u
xrr vcap rs1 vss rppd w=0.5u l=10u
xnts ts vcap vss vss sg13_hv_nmos w=1u l=2u
xpl4 ts ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xcts ts vdda cap_cmim w=10u l=10u
xph vcap ts vdda vdda sg13_hv_pmos w=0.5u l=2u
xit1p tdone ts vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xit1n tdone ts vss vss sg13_hv_nmos w=0.5u l=0.5u
xib1p bias_b bias_ok vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xib1n bias_b bias_ok vss vss sg13_hv_nmos w=0.5u l=0.5u
xo1 o1 va_b vdda vdda sg13_hv_pmos w=1u l=0.5u
xo2 o2 vc_b o1 vdda sg13_hv_pmos w=1u l=0.5u
xo3 o3 hr_b o2 vdda sg13_hv_pmos w=1u l=0.5u
xo4 all_ok bias_b o3 vdda sg13_hv_pmos w=1u l=0.5u
xo5 all_ok va_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xo6 all_ok vc_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xo7 all_ok hr_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xo8 all_ok bias_b vss vss sg13_hv_nmos w=0.5u l=0.5u
xir1p rst all_ok vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xir1n rst all_ok vss vss sg13_hv_nmos w=0.5u l=0.5u
xr1 r1 rst vdda vdda sg13_hv_pmos w=1u l=0.5u
xr2 pn0 ts r1 vdda sg13_hv_pmos w=1u l=0.5u
xr3 pn0 rst vss vss sg13_hv_nmos w=0.5u l=0.5u
xr4 pn0 ts vss vss sg13_hv_nmos w=0.5u l=0.5u
xip1p por pn0 vdda vdda sg13_hv_pmos w=1u l=0.5u
xip1n por pn0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xip2p por_n por vdda vdda sg13_hv_pmos w=1u l=0.5u
xip2n por_n por vss vss sg13_hv_nmos w=0.5u l=0.5u
cw_va va_b vss 5f
cw_vc vc_b vss 5f
cw_hr hr_b vss 5f
cw_ts ts vss 5f
cw_vnb vnb vss 5f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_nv nv vss 5f
cw_nr nr vss 5f
cw_at at vss 5f
cw_am am vss 5f
cw_ao ao vss 5f
cw_vo vo vss 10f
cw_tap tap vss 10f
cw_db14 db14 vss 5f
cw_ct ct vss 5f
cw_cm cm vss 5f
cw_c1 c1 vss 5f
cw_vc_g vc_g vss 5f
cw_vgt vgt vss 5f
cw_pt pt vss 5f
cw_vs vs vss 5f
cw_mt mt vss 5f
cw_dr dr vss 5f
cw_vcap vcap vss 5f
cw_rs1 rs1 vss 5f
cw_rst rst vss 5f
cw_tdone tdone vss 5f
cw_bias_b bias_b vss 5f
cw_o1 o1 vss 5f
cw_o2 o2 vss 5f
cw_o3 o3 vss 5f
cw_all_ok all_ok vss 5f
cw_r1 r1 vss 5f
cw_pn0 pn0 vss 5f
cw_por por vss 5f
cw_por_n por_n vss 5f
.ends por

* leveldn
.subckt leveldn vcore vss a y
xm1 ab a vcore vcore sg13_hv_pmos w=1u l=0.45u
xm2 ab a vss vss sg13_hv_nmos w=0.5u l=0.45u
xm3 y ab vcore vcore sg13_hv_pmos w=1u l=0.45u
xm4 y ab vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends leveldn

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

* inmux
.subckt inmux vdda vss vin out inn cal calb
xcin vin vss cap_cmim w=36u l=36u
xa2 ron rcd na vdda sg13_hv_pmos w=2u l=0.5u
xa3 na cal vdda vdda sg13_hv_pmos w=2u l=0.5u
xa4 ron cal vss vss sg13_hv_nmos w=1u l=0.5u
xa5 ron rcd vss vss sg13_hv_nmos w=1u l=0.5u
xb1 nb calb vdda vdda sg13_hv_pmos w=2u l=0.5u
xb2 ren rrd nb vdda sg13_hv_pmos w=2u l=0.5u
xb4 ren calb vss vss sg13_hv_nmos w=1u l=0.5u
xb5 ren rrd vss vss sg13_hv_nmos w=1u l=0.5u
xc1 ronb ron vdda vdda sg13_hv_pmos w=2u l=0.5u
xc2 ronb ron vss vss sg13_hv_nmos w=1u l=0.5u
xc3 rrd ronb vdda vdda sg13_hv_pmos w=1u l=4u
xc4 rrd ronb vss vss sg13_hv_nmos w=0.5u l=4u
xcc rrd vss cap_cmim w=5u l=5u
xd1 renb ren vdda vdda sg13_hv_pmos w=2u l=0.5u
xd2 renb ren vss vss sg13_hv_nmos w=1u l=0.5u
xd3 rcd renb vdda vdda sg13_hv_pmos w=1u l=4u
xd4 rcd renb vss vss sg13_hv_nmos w=0.5u l=4u
xdc rcd vss cap_cmim w=5u l=5u
xt1n inn ron out vss sg13_hv_nmos w=4u l=0.5u
xt1p inn ronb out vdda sg13_hv_pmos w=8u l=0.5u
xt2n inn ren vin vss sg13_hv_nmos w=4u l=0.5u
xt2p inn renb vin vdda sg13_hv_pmos w=8u l=0.5u
.ends inmux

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
