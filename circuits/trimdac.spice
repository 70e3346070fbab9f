.subckt trimdac vdda vss vin ibamp b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn
* DESIGN EQUATIONS (schematic, tt unless noted)
* unit: Iu = VIN / (Rdac Nref) = 1.2 V / (2.68 MOhm 104) = 4.3 nA, from VIN through a gate only
* step: the tail is n UT ln8 / R1 (rppd, bias block), so gm1 ~ 1/R1 and a code is worth
*   2 Iu / gm1 ~ VIN R1 / (Rdac Nref) in volts: flat over temperature and resistor corner because
*   Rdac is 25 of R1's own strips (0.5u/206u). Trim bench: 0.172 mV tt, 0.170 slow, 0.176 fast
*   (the kT/q design gave 0.181 / 0.176 / 0.221). Centred under 0.18 mV because the step now
*   also carries the tail's random error (about 8 % sigma from the bias mirrors), besides the
*   63-64 carry's sqrt(127) unit sigmas; 10 seeds must stay under 0.25 mV.
* common mode: 128 units are sourced at every code (127 code units and an always-on one) and two
*   sinks of 64 units take them back, so the DAC adds no net current to trimp/trimn and the
*   OTA's folding branches do not depend on it; code c puts (c - 64) Iu into trimp and takes as
*   much from trimn.
* current from VDDA: Rdac 0.45 + sources 0.55 + sink reference 0.07 + start-up copy 0.05 uA,
*   and the amplifier's 0.1 uA tail from the bias: 1.2 uA (budget 1.5).
* rppd area: 25 strips 0.5u x 206u, 2580 um^2 drawn, about 26 um x 210 um with spacing.

* V-TO-I: X = VIN ACROSS RDAC
* Five-transistor amplifier, NMOS pair (VIN at 1.2 V leaves its tail 0.5-0.7 V), diode on the VIN
* side so that ao rises when x is below VIN. Its tail is the bias block's 0.1 uA sink (ibamp),
* whose temperature drift does not reach Iu. Pair 4u/4u: 1.7 mV sigma, 0.15 % of Iu.
xa1 da vin ibamp vss sg13_hv_nmos w=4u l=4u
xa2 ao x ibamp vss sg13_hv_nmos w=4u l=4u
xa3 da da vdda vdda sg13_hv_pmos w=2u l=4u
xa4 ao da vdda vdda sg13_hv_pmos w=2u l=4u
* 0.5 pF sets the loop's only slow pole at ao; x (Rdac's strips and xvi's source) is fast.
xcao ao vss cap_cmim w=18u l=18u
* Source follower, so that the reference diode below keeps its own fast settling (the 35 pF of
* unit gates is outside the loop). Wide for weak inversion: ao is 2.13 V at slow with 2.5 V VDDA.
xvi iref ao x vss sg13_hv_nmos w=20u l=1u ng=2
* Rdac: 25 strips as R1 (0.5u x 206u, 107 kOhm each), in series: 2.68 MOhm, 0.45 uA.
* Same width, length and heads as R1, so the sheet, width and TC1 corners cancel in R1/Rdac.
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

* START-UP OF THE REFERENCE
* While VDDA ramps, the unit gates follow it with no current; VIN/Rdac alone then took 50 us at
* slow to pull them down by a VSG (35 pF), and the follower settled late. xa5 copies the
* amplifier's load current (50-100 nA) into st; until the sink reference nk is up, nothing pulls
* st down and xst helps pull iref down. Once nk is up, xsd (about 150 nA at nk) holds st at
* 20-30 mV and xst is off: its leakage is pA against 0.45 uA.
xa5 st da vdda vdda sg13_hv_pmos w=2u l=4u
xsd st nk vss vss sg13_hv_nmos w=1u l=10u
xst iref st vss vss sg13_hv_nmos w=1u l=10u

* REFERENCE
* 104 unit widths carry VIN/Rdac: 4.3 nA a unit. Same 4u/10u fingers and two-high stack as the
* sources, so the ratio holds over VDDA and corners.
xmr1 r1p iref vdda vdda sg13_hv_pmos w=416u l=10u ng=104
xmr2 iref iref r1p vdda sg13_hv_pmos w=416u l=10u ng=104

* SINKS: THE COMMON MODE TAKEN BACK
* A 16-unit copy into an NMOS diode of 1/4 of a sink; each sink is 64 units, from the same
* reference, so the common mode cancels at every corner and temperature. 1 um fingers, 20 um
* long: moderate inversion (0.3 V at trimp/trimn at slow is above their saturation), low gm for
* noise; a sink pair's mismatch is about 2 nA, 0.04 mV at the input, and scales like the units.
xmk1 sk iref vdda vdda sg13_hv_pmos w=64u l=10u ng=16
xmk2 nk iref sk vdda sg13_hv_pmos w=64u l=10u ng=16
xnk1 nk nk nk1 vss sg13_hv_nmos w=1u l=10u
xnk2 nk1 nk vss vss sg13_hv_nmos w=1u l=10u
xnp1 trimp nk np1 vss sg13_hv_nmos w=4u l=10u ng=4
xnp2 np1 nk vss vss sg13_hv_nmos w=4u l=10u ng=4
xnn1 trimn nk nn1 vss sg13_hv_nmos w=4u l=10u ng=4
xnn2 nn1 nk vss vss sg13_hv_nmos w=4u l=10u ng=4

* SOURCES
* One two-high stack a bit, 2^k unit fingers wide. A unit is 4u/20u (80 um^2, about 0.6 % sigma),
* and a stack of 2^k fingers has the gate area, and so the mismatch, of 2^k separate units.
* Taller stacks of narrower fingers match no better and leave nodes near zero bias while the
* reference starts, where the PSP model's Newton iterates fail (see the design notes).
xm6a s6 iref vdda vdda sg13_hv_pmos w=256u l=10u ng=64   ; bit 6: 64 units
xm6b p6 iref s6 vdda sg13_hv_pmos w=256u l=10u ng=64
xm5a s5 iref vdda vdda sg13_hv_pmos w=128u l=10u ng=32   ; bit 5: 32 units
xm5b p5 iref s5 vdda sg13_hv_pmos w=128u l=10u ng=32
xm4a s4 iref vdda vdda sg13_hv_pmos w=64u l=10u ng=16   ; bit 4: 16 units
xm4b p4 iref s4 vdda sg13_hv_pmos w=64u l=10u ng=16
xm3a s3 iref vdda vdda sg13_hv_pmos w=32u l=10u ng=8   ; bit 3: 8 units
xm3b p3 iref s3 vdda sg13_hv_pmos w=32u l=10u ng=8
xm2a s2 iref vdda vdda sg13_hv_pmos w=16u l=10u ng=4   ; bit 2: 4 units
xm2b p2 iref s2 vdda sg13_hv_pmos w=16u l=10u ng=4
xm1a s1 iref vdda vdda sg13_hv_pmos w=8u l=10u ng=2   ; bit 1: 2 units
xm1b p1 iref s1 vdda sg13_hv_pmos w=8u l=10u ng=2
xm0a s0 iref vdda vdda sg13_hv_pmos w=4u l=10u ng=1   ; bit 0: 1 unit
xm0b p0 iref s0 vdda sg13_hv_pmos w=4u l=10u ng=1
xmaa sa iref vdda vdda sg13_hv_pmos w=4u l=10u   ; always-on unit to trimn: code 64 puts 64 units on each side
xmab pa iref sa vdda sg13_hv_pmos w=4u l=10u

* STEERING
* b_k high pulls bb_k low and sends the bit to trimp. Widths follow the bit current so every
* switch sits at the same current density; 0.5 um keeps their leakage at 85 C small.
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
xsa trimn vss pa vdda sg13_hv_pmos w=0.3u l=0.5u   ; replica of bit 0's switch, always on

* ESTIMATED WIRE LOADS
* The unit gate line runs across the source array; the rest are short local runs.
cw_iref iref vss 30f
cw_x x vss 10f
cw_ao ao vss 5f
cw_da da vss 5f
cw_nk nk vss 10f
cw_st st vss 5f
.ends trimdac
