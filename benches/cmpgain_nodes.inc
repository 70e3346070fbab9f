* Written from circuits/ by the net lists of scripts/op_nodes.py for the instances of benches/cmpgain.sp:
* a nodeset on every net, each set from the last point of the power-up (cmpgain_nodes_set.inc).
.param ns_vinp=0 ns_vinn=0 ns_vinn_s=0 ns_s=0 ns_sv=0 ns_sz=0 ns_trimp=0 ns_trimn=0
.param ns_n2=0 ns_vref_cal=0 ns_out=0 ns_vc=0 ns_ib_ota=0 ns_ib_dac=0 ns_ib_por=0 ns_bias_ok=0
.param ns_xbias_pa=0 ns_xbias_vp=0 ns_xbias_vnc=0 ns_xbias_vn=0 ns_xbias_sb=0 ns_xbias_vr=0 ns_xbias_x=0 ns_xbias_su1=0
.param ns_xbias_su2=0 ns_xbias_so1=0 ns_xbias_so3=0 ns_xbias_p3=0 ns_xbias_y=0 ns_xbias_vd3=0 ns_xbias_yb=0 ns_xbias_og=0
.param ns_xota_cs=0 ns_xota_nr=0 ns_xota_vcn=0 ns_xota_nr2=0 ns_xota_nr3=0 ns_xota_cn1=0 ns_xota_rs=0 ns_xota_vbp=0
.param ns_xota_sb1=0 ns_xota_s3=0 ns_xota_s4=0 ns_xota_ng=0 ns_xota_n1=0 ns_xota_x7=0 ns_xota_x8=0 ns_xota_cm=0
.param ns_xota_g13=0 ns_xota_g14=0 ns_xota_ld1=0 ns_xota_ld2=0 ns_xota_q1=0 ns_xota_q2=0 ns_xota_q3=0 ns_xota_q4=0
.param ns_xota_q5=0 ns_xota_q6=0 ns_xota_q7=0 ns_xota_q8=0 ns_xota_q9=0 ns_xota_q10=0 ns_xota_q11=0 ns_xota_q12=0
.param ns_xota_q13=0 ns_xdac_da=0 ns_xdac_ao=0 ns_xdac_x=0 ns_xdac_iref=0 ns_xdac_r1=0 ns_xdac_r2=0 ns_xdac_r3=0
.param ns_xdac_r4=0 ns_xdac_r5=0 ns_xdac_r6=0 ns_xdac_r7=0 ns_xdac_r8=0 ns_xdac_r9=0 ns_xdac_r10=0 ns_xdac_r11=0
.param ns_xdac_r12=0 ns_xdac_r13=0 ns_xdac_r14=0 ns_xdac_r15=0 ns_xdac_r16=0 ns_xdac_r17=0 ns_xdac_r18=0 ns_xdac_r19=0
.param ns_xdac_r20=0 ns_xdac_r21=0 ns_xdac_r22=0 ns_xdac_r23=0 ns_xdac_r24=0 ns_xdac_st=0 ns_xdac_nk=0 ns_xdac_r1p=0
.param ns_xdac_sk=0 ns_xdac_nk1=0 ns_xdac_np1=0 ns_xdac_nn1=0 ns_xdac_s6=0 ns_xdac_p6=0 ns_xdac_s5=0 ns_xdac_p5=0
.param ns_xdac_s4=0 ns_xdac_p4=0 ns_xdac_s3=0 ns_xdac_p3=0 ns_xdac_s2=0 ns_xdac_p2=0 ns_xdac_s1=0 ns_xdac_p1=0
.param ns_xdac_s0=0 ns_xdac_p0=0 ns_xdac_sa=0 ns_xdac_pa=0 ns_xcmp_load_ckb=0 ns_xcmp_load_tail=0 ns_xcmp_load_x1=0 ns_xcmp_load_x2=0
.param ns_xcmp_load_o1=0 ns_xcmp_load_o2=0 ns_xcmp_load_s1=0 ns_xcmp_load_s2=0 ns_xcmp_load_n1=0 ns_xcmp_load_n2=0
.nodeset v(vinp)={ns_vinp} v(vinn)={ns_vinn} v(vinn_s)={ns_vinn_s} v(s)={ns_s} v(sv)={ns_sv} v(sz)={ns_sz}
.nodeset v(trimp)={ns_trimp} v(trimn)={ns_trimn} v(n2)={ns_n2} v(vref_cal)={ns_vref_cal} v(out)={ns_out} v(vc)={ns_vc}
.nodeset v(ib_ota)={ns_ib_ota} v(ib_dac)={ns_ib_dac} v(ib_por)={ns_ib_por} v(bias_ok)={ns_bias_ok} v(xbias.pa)={ns_xbias_pa} v(xbias.vp)={ns_xbias_vp}
.nodeset v(xbias.vnc)={ns_xbias_vnc} v(xbias.vn)={ns_xbias_vn} v(xbias.sb)={ns_xbias_sb} v(xbias.vr)={ns_xbias_vr} v(xbias.x)={ns_xbias_x} v(xbias.su1)={ns_xbias_su1}
.nodeset v(xbias.su2)={ns_xbias_su2} v(xbias.so1)={ns_xbias_so1} v(xbias.so3)={ns_xbias_so3} v(xbias.p3)={ns_xbias_p3} v(xbias.y)={ns_xbias_y} v(xbias.vd3)={ns_xbias_vd3}
.nodeset v(xbias.yb)={ns_xbias_yb} v(xbias.og)={ns_xbias_og} v(xota.cs)={ns_xota_cs} v(xota.nr)={ns_xota_nr} v(xota.vcn)={ns_xota_vcn} v(xota.nr2)={ns_xota_nr2}
.nodeset v(xota.nr3)={ns_xota_nr3} v(xota.cn1)={ns_xota_cn1} v(xota.rs)={ns_xota_rs} v(xota.vbp)={ns_xota_vbp} v(xota.sb1)={ns_xota_sb1} v(xota.s3)={ns_xota_s3}
.nodeset v(xota.s4)={ns_xota_s4} v(xota.ng)={ns_xota_ng} v(xota.n1)={ns_xota_n1} v(xota.x7)={ns_xota_x7} v(xota.x8)={ns_xota_x8} v(xota.cm)={ns_xota_cm}
.nodeset v(xota.g13)={ns_xota_g13} v(xota.g14)={ns_xota_g14} v(xota.ld1)={ns_xota_ld1} v(xota.ld2)={ns_xota_ld2} v(xota.q1)={ns_xota_q1} v(xota.q2)={ns_xota_q2}
.nodeset v(xota.q3)={ns_xota_q3} v(xota.q4)={ns_xota_q4} v(xota.q5)={ns_xota_q5} v(xota.q6)={ns_xota_q6} v(xota.q7)={ns_xota_q7} v(xota.q8)={ns_xota_q8}
.nodeset v(xota.q9)={ns_xota_q9} v(xota.q10)={ns_xota_q10} v(xota.q11)={ns_xota_q11} v(xota.q12)={ns_xota_q12} v(xota.q13)={ns_xota_q13} v(xdac.da)={ns_xdac_da}
.nodeset v(xdac.ao)={ns_xdac_ao} v(xdac.x)={ns_xdac_x} v(xdac.iref)={ns_xdac_iref} v(xdac.r1)={ns_xdac_r1} v(xdac.r2)={ns_xdac_r2} v(xdac.r3)={ns_xdac_r3}
.nodeset v(xdac.r4)={ns_xdac_r4} v(xdac.r5)={ns_xdac_r5} v(xdac.r6)={ns_xdac_r6} v(xdac.r7)={ns_xdac_r7} v(xdac.r8)={ns_xdac_r8} v(xdac.r9)={ns_xdac_r9}
.nodeset v(xdac.r10)={ns_xdac_r10} v(xdac.r11)={ns_xdac_r11} v(xdac.r12)={ns_xdac_r12} v(xdac.r13)={ns_xdac_r13} v(xdac.r14)={ns_xdac_r14} v(xdac.r15)={ns_xdac_r15}
.nodeset v(xdac.r16)={ns_xdac_r16} v(xdac.r17)={ns_xdac_r17} v(xdac.r18)={ns_xdac_r18} v(xdac.r19)={ns_xdac_r19} v(xdac.r20)={ns_xdac_r20} v(xdac.r21)={ns_xdac_r21}
.nodeset v(xdac.r22)={ns_xdac_r22} v(xdac.r23)={ns_xdac_r23} v(xdac.r24)={ns_xdac_r24} v(xdac.st)={ns_xdac_st} v(xdac.nk)={ns_xdac_nk} v(xdac.r1p)={ns_xdac_r1p}
.nodeset v(xdac.sk)={ns_xdac_sk} v(xdac.nk1)={ns_xdac_nk1} v(xdac.np1)={ns_xdac_np1} v(xdac.nn1)={ns_xdac_nn1} v(xdac.s6)={ns_xdac_s6} v(xdac.p6)={ns_xdac_p6}
.nodeset v(xdac.s5)={ns_xdac_s5} v(xdac.p5)={ns_xdac_p5} v(xdac.s4)={ns_xdac_s4} v(xdac.p4)={ns_xdac_p4} v(xdac.s3)={ns_xdac_s3} v(xdac.p3)={ns_xdac_p3}
.nodeset v(xdac.s2)={ns_xdac_s2} v(xdac.p2)={ns_xdac_p2} v(xdac.s1)={ns_xdac_s1} v(xdac.p1)={ns_xdac_p1} v(xdac.s0)={ns_xdac_s0} v(xdac.p0)={ns_xdac_p0}
.nodeset v(xdac.sa)={ns_xdac_sa} v(xdac.pa)={ns_xdac_pa} v(xcmp_load.ckb)={ns_xcmp_load_ckb} v(xcmp_load.tail)={ns_xcmp_load_tail} v(xcmp_load.x1)={ns_xcmp_load_x1} v(xcmp_load.x2)={ns_xcmp_load_x2}
.nodeset v(xcmp_load.o1)={ns_xcmp_load_o1} v(xcmp_load.o2)={ns_xcmp_load_o2} v(xcmp_load.s1)={ns_xcmp_load_s1} v(xcmp_load.s2)={ns_xcmp_load_s2} v(xcmp_load.n1)={ns_xcmp_load_n1} v(xcmp_load.n2)={ns_xcmp_load_n2}
