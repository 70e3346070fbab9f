.subckt bias vdda vss ib_ota ib_dac ib_por bias_ok
* CORE: BETA MULTIPLIER, I = n UT ln(8) / R1 = 0.5 uA at tt
* mn1 3 nA/sq, mn2 0.4 nA/sq: weak inversion
* Every current of the OTA scales with ib_ota, so the core and output devices are large: with
* 40 um2 mn1 and 8 um2 mp1-mp2, ib_ota had a sigma of 6.5 % over 24 seeds at tt (mn1 alone 5 %, as it
* sets both the core's dVgs and the output mirrors); at 160 um2 and 50 um2 it has 3.3 %.
xmp1 pa vp vdda vdda sg13_hv_pmos w=5u l=10u
xmp2 vp vp vdda vdda sg13_hv_pmos w=5u l=10u
* mpc1: wide, gate on vp, holds VSD(mp1) fixed over vdda
xmpc1 vnc vp pa vdda sg13_hv_pmos w=10u l=1u
* mnc1 stacked diode sets vnc = vn + VGS, cascode gate
xmnc1 vnc vnc vn vss sg13_hv_nmos w=160u l=1u ng=16
xmn1 vn vn vss vss sg13_hv_nmos w=160u l=1u ng=16
xmnc2 vp vnc sb vss sg13_hv_nmos w=160u l=1u ng=16
* mn2: K = 8 units of mn1, separate instances
xmn2a sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2b sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2c sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2d sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2e sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2f sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2g sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
xmn2h sb vn vr vss sg13_hv_nmos w=160u l=1u ng=16
* R1 107k: n UT ln8 = 54 mV over 0.5 uA
xr1 vr vss vss rppd w=0.5u l=206u
* START-UP: no current once started
* cx couples vdda onto x, ms pulls vp low until mx drains x
xcx vdda x cap_cmim w=20u l=20u
xms vp x vss vss sg13_hv_nmos w=1u l=1u
* mx at twice mn1's width sinks 1 uA once the core runs, well over the pull-up below
xmx x vn vss vss sg13_hv_nmos w=320u l=1u ng=32
* Weak pull-up on x so that the start-up also holds at DC, where the cap is open: without it
* the zero-current state is a valid operating point. Three diode-connected 1u/10u PMOS in series:
* at zero bias any current above mx's leakage lifts x to about vdda - 3 |VT| and ms starts the core;
* running (x near 0) they pass 25 nA at tt, 112 nA at fast and 17 pA at slow, all far under mx's
* 1 uA, and none sits in deep triode. (The first cut's ten 0.3u/10u devices with their gates at vss
* passed 0.1 uA in deep triode at VSG = VDDA, and stalled ngspice: see the design notes.)
xsu1 x x su1 vdda sg13_hv_pmos w=1u l=10u
xsu2 su1 su1 su2 vdda sg13_hv_pmos w=1u l=10u
xsu3 su2 su2 vdda vdda sg13_hv_pmos w=1u l=10u
* OUTPUT SINKS, cascoded at mn1 density
xmo1 so1 vn vss vss sg13_hv_nmos w=320u l=1u ng=32
xmoc1 ib_ota vnc so1 vss sg13_hv_nmos w=320u l=1u ng=32
* ib_dac: 0.1 uA, the tail of the trim DAC's V-to-I amplifier (the DAC's unit now comes from VIN).
* A fifth of mn1, no cascode: that tail sits at 0.45-0.7 V, below where a cascode would saturate.
xmo2 ib_dac vn vss vss sg13_hv_nmos w=32u l=1u ng=4
xmo3 so3 vn vss vss sg13_hv_nmos w=80u l=1u ng=8
xmoc3 ib_por vnc so3 vss sg13_hv_nmos w=80u l=1u ng=8
* BIAS_OK: mp3 (I) against mn3 (3 units, R3 = R1)
* crosses at I/If = ln3/ln8 = 0.53; at If mn3 takes 0.7 If
xmp3 p3 vp vdda vdda sg13_hv_pmos w=5u l=10u
xmpc3 y vp p3 vdda sg13_hv_pmos w=10u l=1u
xmn3 y vn vd3 vss sg13_hv_nmos w=480u l=1u ng=48
xr3 vd3 vss vss rppd w=0.5u l=206u
* no cascode on mn3: y low in the leakage state (no bias)
xmi1p yb y vdda vdda sg13_hv_pmos w=1u l=1u
xmi1n yb y vss vss sg13_hv_nmos w=1u l=1u
* nor(yb, x): ok only once x has drained
xmg1 og yb vdda vdda sg13_hv_pmos w=1u l=1u
xmg2 bias_ok x og vdda sg13_hv_pmos w=1u l=1u
xmg3 bias_ok yb vss vss sg13_hv_nmos w=1u l=1u
xmg4 bias_ok x vss vss sg13_hv_nmos w=1u l=1u
* wire loads (estimated)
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
