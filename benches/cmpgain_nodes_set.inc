* Written from circuits/ by the net lists of scripts/op_nodes.py for the instances of benches/cmpgain.sp:
* each nodeset of cmpgain_nodes.inc from the last point of the power-up.
.control
let last = length(v(n2)) - 1
let x = v(vinp)[last]
alterparam ns_vinp = $&x
let x = v(vinn)[last]
alterparam ns_vinn = $&x
let x = v(vinn_s)[last]
alterparam ns_vinn_s = $&x
let x = v(s)[last]
alterparam ns_s = $&x
let x = v(sv)[last]
alterparam ns_sv = $&x
let x = v(sz)[last]
alterparam ns_sz = $&x
let x = v(trimp)[last]
alterparam ns_trimp = $&x
let x = v(trimn)[last]
alterparam ns_trimn = $&x
let x = v(n2)[last]
alterparam ns_n2 = $&x
let x = v(vref_cal)[last]
alterparam ns_vref_cal = $&x
let x = v(out)[last]
alterparam ns_out = $&x
let x = v(vc)[last]
alterparam ns_vc = $&x
let x = v(ib_ota)[last]
alterparam ns_ib_ota = $&x
let x = v(ib_dac)[last]
alterparam ns_ib_dac = $&x
let x = v(ib_por)[last]
alterparam ns_ib_por = $&x
let x = v(bias_ok)[last]
alterparam ns_bias_ok = $&x
let x = v(xbias.pa)[last]
alterparam ns_xbias_pa = $&x
let x = v(xbias.vp)[last]
alterparam ns_xbias_vp = $&x
let x = v(xbias.vnc)[last]
alterparam ns_xbias_vnc = $&x
let x = v(xbias.vn)[last]
alterparam ns_xbias_vn = $&x
let x = v(xbias.sb)[last]
alterparam ns_xbias_sb = $&x
let x = v(xbias.vr)[last]
alterparam ns_xbias_vr = $&x
let x = v(xbias.x)[last]
alterparam ns_xbias_x = $&x
let x = v(xbias.su1)[last]
alterparam ns_xbias_su1 = $&x
let x = v(xbias.su2)[last]
alterparam ns_xbias_su2 = $&x
let x = v(xbias.so1)[last]
alterparam ns_xbias_so1 = $&x
let x = v(xbias.so3)[last]
alterparam ns_xbias_so3 = $&x
let x = v(xbias.p3)[last]
alterparam ns_xbias_p3 = $&x
let x = v(xbias.y)[last]
alterparam ns_xbias_y = $&x
let x = v(xbias.vd3)[last]
alterparam ns_xbias_vd3 = $&x
let x = v(xbias.yb)[last]
alterparam ns_xbias_yb = $&x
let x = v(xbias.og)[last]
alterparam ns_xbias_og = $&x
let x = v(xota.cs)[last]
alterparam ns_xota_cs = $&x
let x = v(xota.nr)[last]
alterparam ns_xota_nr = $&x
let x = v(xota.vcn)[last]
alterparam ns_xota_vcn = $&x
let x = v(xota.nr2)[last]
alterparam ns_xota_nr2 = $&x
let x = v(xota.nr3)[last]
alterparam ns_xota_nr3 = $&x
let x = v(xota.cn1)[last]
alterparam ns_xota_cn1 = $&x
let x = v(xota.rs)[last]
alterparam ns_xota_rs = $&x
let x = v(xota.vbp)[last]
alterparam ns_xota_vbp = $&x
let x = v(xota.sb1)[last]
alterparam ns_xota_sb1 = $&x
let x = v(xota.s3)[last]
alterparam ns_xota_s3 = $&x
let x = v(xota.s4)[last]
alterparam ns_xota_s4 = $&x
let x = v(xota.ng)[last]
alterparam ns_xota_ng = $&x
let x = v(xota.n1)[last]
alterparam ns_xota_n1 = $&x
let x = v(xota.x7)[last]
alterparam ns_xota_x7 = $&x
let x = v(xota.x8)[last]
alterparam ns_xota_x8 = $&x
let x = v(xota.cm)[last]
alterparam ns_xota_cm = $&x
let x = v(xota.g13)[last]
alterparam ns_xota_g13 = $&x
let x = v(xota.g14)[last]
alterparam ns_xota_g14 = $&x
let x = v(xota.ld1)[last]
alterparam ns_xota_ld1 = $&x
let x = v(xota.ld2)[last]
alterparam ns_xota_ld2 = $&x
let x = v(xota.q1)[last]
alterparam ns_xota_q1 = $&x
let x = v(xota.q2)[last]
alterparam ns_xota_q2 = $&x
let x = v(xota.q3)[last]
alterparam ns_xota_q3 = $&x
let x = v(xota.q4)[last]
alterparam ns_xota_q4 = $&x
let x = v(xota.q5)[last]
alterparam ns_xota_q5 = $&x
let x = v(xota.q6)[last]
alterparam ns_xota_q6 = $&x
let x = v(xota.q7)[last]
alterparam ns_xota_q7 = $&x
let x = v(xota.q8)[last]
alterparam ns_xota_q8 = $&x
let x = v(xota.q9)[last]
alterparam ns_xota_q9 = $&x
let x = v(xota.q10)[last]
alterparam ns_xota_q10 = $&x
let x = v(xota.q11)[last]
alterparam ns_xota_q11 = $&x
let x = v(xota.q12)[last]
alterparam ns_xota_q12 = $&x
let x = v(xota.q13)[last]
alterparam ns_xota_q13 = $&x
let x = v(xdac.da)[last]
alterparam ns_xdac_da = $&x
let x = v(xdac.ao)[last]
alterparam ns_xdac_ao = $&x
let x = v(xdac.x)[last]
alterparam ns_xdac_x = $&x
let x = v(xdac.iref)[last]
alterparam ns_xdac_iref = $&x
let x = v(xdac.r1)[last]
alterparam ns_xdac_r1 = $&x
let x = v(xdac.r2)[last]
alterparam ns_xdac_r2 = $&x
let x = v(xdac.r3)[last]
alterparam ns_xdac_r3 = $&x
let x = v(xdac.r4)[last]
alterparam ns_xdac_r4 = $&x
let x = v(xdac.r5)[last]
alterparam ns_xdac_r5 = $&x
let x = v(xdac.r6)[last]
alterparam ns_xdac_r6 = $&x
let x = v(xdac.r7)[last]
alterparam ns_xdac_r7 = $&x
let x = v(xdac.r8)[last]
alterparam ns_xdac_r8 = $&x
let x = v(xdac.r9)[last]
alterparam ns_xdac_r9 = $&x
let x = v(xdac.r10)[last]
alterparam ns_xdac_r10 = $&x
let x = v(xdac.r11)[last]
alterparam ns_xdac_r11 = $&x
let x = v(xdac.r12)[last]
alterparam ns_xdac_r12 = $&x
let x = v(xdac.r13)[last]
alterparam ns_xdac_r13 = $&x
let x = v(xdac.r14)[last]
alterparam ns_xdac_r14 = $&x
let x = v(xdac.r15)[last]
alterparam ns_xdac_r15 = $&x
let x = v(xdac.r16)[last]
alterparam ns_xdac_r16 = $&x
let x = v(xdac.r17)[last]
alterparam ns_xdac_r17 = $&x
let x = v(xdac.r18)[last]
alterparam ns_xdac_r18 = $&x
let x = v(xdac.r19)[last]
alterparam ns_xdac_r19 = $&x
let x = v(xdac.r20)[last]
alterparam ns_xdac_r20 = $&x
let x = v(xdac.r21)[last]
alterparam ns_xdac_r21 = $&x
let x = v(xdac.r22)[last]
alterparam ns_xdac_r22 = $&x
let x = v(xdac.r23)[last]
alterparam ns_xdac_r23 = $&x
let x = v(xdac.r24)[last]
alterparam ns_xdac_r24 = $&x
let x = v(xdac.st)[last]
alterparam ns_xdac_st = $&x
let x = v(xdac.nk)[last]
alterparam ns_xdac_nk = $&x
let x = v(xdac.r1p)[last]
alterparam ns_xdac_r1p = $&x
let x = v(xdac.sk)[last]
alterparam ns_xdac_sk = $&x
let x = v(xdac.nk1)[last]
alterparam ns_xdac_nk1 = $&x
let x = v(xdac.np1)[last]
alterparam ns_xdac_np1 = $&x
let x = v(xdac.nn1)[last]
alterparam ns_xdac_nn1 = $&x
let x = v(xdac.s6)[last]
alterparam ns_xdac_s6 = $&x
let x = v(xdac.p6)[last]
alterparam ns_xdac_p6 = $&x
let x = v(xdac.s5)[last]
alterparam ns_xdac_s5 = $&x
let x = v(xdac.p5)[last]
alterparam ns_xdac_p5 = $&x
let x = v(xdac.s4)[last]
alterparam ns_xdac_s4 = $&x
let x = v(xdac.p4)[last]
alterparam ns_xdac_p4 = $&x
let x = v(xdac.s3)[last]
alterparam ns_xdac_s3 = $&x
let x = v(xdac.p3)[last]
alterparam ns_xdac_p3 = $&x
let x = v(xdac.s2)[last]
alterparam ns_xdac_s2 = $&x
let x = v(xdac.p2)[last]
alterparam ns_xdac_p2 = $&x
let x = v(xdac.s1)[last]
alterparam ns_xdac_s1 = $&x
let x = v(xdac.p1)[last]
alterparam ns_xdac_p1 = $&x
let x = v(xdac.s0)[last]
alterparam ns_xdac_s0 = $&x
let x = v(xdac.p0)[last]
alterparam ns_xdac_p0 = $&x
let x = v(xdac.sa)[last]
alterparam ns_xdac_sa = $&x
let x = v(xdac.pa)[last]
alterparam ns_xdac_pa = $&x
let x = v(xcmp_load.ckb)[last]
alterparam ns_xcmp_load_ckb = $&x
let x = v(xcmp_load.tail)[last]
alterparam ns_xcmp_load_tail = $&x
let x = v(xcmp_load.x1)[last]
alterparam ns_xcmp_load_x1 = $&x
let x = v(xcmp_load.x2)[last]
alterparam ns_xcmp_load_x2 = $&x
let x = v(xcmp_load.o1)[last]
alterparam ns_xcmp_load_o1 = $&x
let x = v(xcmp_load.o2)[last]
alterparam ns_xcmp_load_o2 = $&x
let x = v(xcmp_load.s1)[last]
alterparam ns_xcmp_load_s1 = $&x
let x = v(xcmp_load.s2)[last]
alterparam ns_xcmp_load_s2 = $&x
let x = v(xcmp_load.n1)[last]
alterparam ns_xcmp_load_n1 = $&x
let x = v(xcmp_load.n2)[last]
alterparam ns_xcmp_load_n2 = $&x
.endc
