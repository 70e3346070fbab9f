.subckt por vdda vcore vss bias_ok vin ib por por_n
* BIAS: diode for ib_por (0.25 uA at tt), PMOS mirrors 25 nA
* NMOS mirrors (w=1u) 21 nA
xmpb ib ib vdda vdda sg13_hv_pmos w=5u l=10u
xmpn vnb ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xmnb vnb vnb vss vss sg13_hv_nmos w=1.2u l=10u
* VDDA GOOD: two PMOS diodes over a 25 nA sink, then an NMOS sense
* trips near 2 VSG + VGS (about 2.1 V at tt); no resistor divider
xpd1 d1 d1 vdda vdda sg13_hv_pmos w=1u l=10u
xpd2 d2 d2 d1 d1 sg13_hv_pmos w=1u l=10u
xnd d2 vnb vss vss sg13_hv_nmos w=1u l=10u
xns va_b d2 vss vss sg13_hv_nmos w=2u l=2u
xpl1 va_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
* VIN COPY: two-stage follower, gates only on vin
xa1t at vnb vss vss sg13_hv_nmos w=1u l=10u
xa1p am vo at vss sg13_hv_nmos w=4u l=10u
xa1n ao vin at vss sg13_hv_nmos w=4u l=10u
xa1m am am vdda vdda sg13_hv_pmos w=4u l=10u
xa1k ao am vdda vdda sg13_hv_pmos w=4u l=10u
* output device at the mirror's current density, so ao rests at am
xa1o vo ao vdda vdda sg13_hv_pmos w=10u l=2u
* compensation to vdda, not Miller to vo: ao then rides a supply step with xa1o's source.
xa1c ao vdda cap_cmim w=26u l=26u
* DIVIDER: 16/19 of vin, 19 equal units, 8 MOhm, 0.15 uA
* bottom two units shorted once good (vc_g): re-asserts at 14/17 of vin, 22 mV lower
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
* VCORE GOOD: vcore against the tap, gates only; c1 high when good
xc2t ct ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xc2v cm vcore ct ct sg13_hv_pmos w=4u l=10u
xc2r c1 tap ct ct sg13_hv_pmos w=4u l=10u
xc2m cm cm vss vss sg13_hv_nmos w=4u l=10u
xc2k c1 cm vss vss sg13_hv_nmos w=4u l=10u
* floor: the long NMOS pair on vcore (about 0.8 V at tt) stays in series under the sense, because
* the ratio alone reads good with vin absent
xnvr vc_b c1 nr vss sg13_hv_nmos w=1u l=2u
xnv1 nr vcore nv vss sg13_hv_nmos w=0.3u l=10u
xnv2 nv vcore vss vss sg13_hv_nmos w=0.3u l=10u
xpl2 vc_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xhg1p vc_g vc_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xhg1n vc_g vc_b vss vss sg13_hv_nmos w=0.5u l=0.5u
* HEADROOM: replica of the OTA input device on vin with its tail
* 4 um wide (sink 3.3 um): the 17 % margin between tail and sink holds about 3 sigma of mismatch
* tail starved below VSD ~0.2 V: replica current under the 0.8x sink
xpt1 vgt vgt pt vdda sg13_hv_pmos w=4u l=10u
xpt2 pt vgt vdda vdda sg13_hv_pmos w=4u l=10u
xnt1 vgt vnb vss vss sg13_hv_nmos w=4u l=10u
* tail: copy of the diode stack at its current density, for a large VSD(sat)
xmt1 vs vgt mt vdda sg13_hv_pmos w=4u l=10u
xmt2 mt vgt vdda vdda sg13_hv_pmos w=4u l=10u
* replica input device, OTA M1's current density, own well
xmr dr vin vs vs sg13_hv_pmos w=4u l=4u
* sink 0.83 of the tail's saturated current: 3.3 um against the tail's 4 um
* At 4 um the sink equalled the tail, and mismatch alone kept por in reset (3 of 20 seeds at tt).
xnr dr vnb vss vss sg13_hv_nmos w=3.3u l=10u
xnh hr_b dr vig vss sg13_hv_nmos w=0.3u l=10u
* VIN GOOD: in series under the headroom sense, so it shares its 25 nA
* good above VGS + 25 nA x 10 MOhm: the PTAT drop offsets the falling VGS, 0.99-1.07 V over corners
xvi vig vin vis vss sg13_hv_nmos w=1u l=10u
xrv1 vis vr1 vss rppd w=0.5u l=810u
xrv2 vr1 vr2 vss rppd w=0.5u l=810u
xrv3 vr2 vr3 vss rppd w=0.5u l=810u
xrv4 vr3 vr4 vss rppd w=0.5u l=810u
xrv5 vr4 vr5 vss rppd w=0.5u l=810u
xrv6 vr5 vr6 vss rppd w=0.5u l=810u
xrv7 vr6 vr7 vss rppd w=0.5u l=810u
xrv8 vr7 vr8 vss rppd w=0.5u l=810u
xrv9 vr8 vr9 vss rppd w=0.5u l=810u
xrv10 vr9 vr10 vss rppd w=0.5u l=810u
xrv11 vr10 vr11 vss rppd w=0.5u l=810u
xrv12 vr11 vr12 vss rppd w=0.5u l=810u
xrv13 vr12 vr13 vss rppd w=0.5u l=810u
xrv14 vr13 vr14 vss rppd w=0.5u l=810u
xrv15 vr14 vr15 vss rppd w=0.5u l=810u
xrv16 vr15 vr16 vss rppd w=0.5u l=810u
xrv17 vr16 vr17 vss rppd w=0.5u l=810u
xrv18 vr17 vr18 vss rppd w=0.5u l=810u
xrv19 vr18 vr19 vss rppd w=0.5u l=810u
xrv20 vr19 vr20 vss rppd w=0.5u l=810u
xrv21 vr20 vr21 vss rppd w=0.5u l=810u
xrv22 vr21 vr22 vss rppd w=0.5u l=810u
xrv23 vr22 vr23 vss rppd w=0.5u l=810u
xrv24 vr23 vss vss rppd w=0.5u l=810u
* hysteresis: the bottom three units shorted once all is good; lost again at 0.89-0.99 V
xvh vr21 all_ok vss vss sg13_hv_nmos w=1u l=0.5u
xpl3 hr_b ib vdda vdda sg13_hv_pmos w=0.5u l=10u
* TIMER: 25 nA into ct (2.6 pF), 50 us at tt to the sense threshold (it follows the bias current)
xpc vcap ib vdda vdda sg13_hv_pmos w=0.5u l=10u
xct vcap vss cap_cmim w=42u l=42u
* 5 k in series: the reset switch never sits at VDS = 0 on ct (solver stall)
xnrs rs1 rst vss vss sg13_hv_nmos w=1u l=0.5u
xrr vcap rs1 vss rppd w=0.5u l=10u
xnts ts vcap vss vss sg13_hv_nmos w=1u l=2u
xpl4 ts ib vdda vdda sg13_hv_pmos w=0.5u l=10u
* ts must follow vdda while the bias is still dead, so por holds every shifter from the first volt
xcts ts vdda cap_cmim w=10u l=10u
* hysteresis: once fired, ts low pulls ct to vdda
* loop closes through ct, no snap; xnrs overpowers it on reset
xph vcap ts vdda vdda sg13_hv_pmos w=0.5u l=2u
xit1p tdone ts vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xit1n tdone ts vss vss sg13_hv_nmos w=0.5u l=0.5u
* LOGIC: all_ok = nor4(va_b, vc_b, hr_b, bias_b)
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
* released = nor(rst, ts)
xr1 r1 rst vdda vdda sg13_hv_pmos w=1u l=0.5u
xr2 pn0 ts r1 vdda sg13_hv_pmos w=1u l=0.5u
xr3 pn0 rst vss vss sg13_hv_nmos w=0.5u l=0.5u
xr4 pn0 ts vss vss sg13_hv_nmos w=0.5u l=0.5u
* outputs: por then por_n, drive the shifters
xip1p por pn0 vdda vdda sg13_hv_pmos w=1u l=0.5u
xip1n por pn0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xip2p por_n por vdda vdda sg13_hv_pmos w=1u l=0.5u
xip2n por_n por vss vss sg13_hv_nmos w=0.5u l=0.5u
* wire loads (estimated)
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
cw_vig vig vss 5f
cw_vis vis vss 10f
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
