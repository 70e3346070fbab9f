* DESIGN EQUATIONS (schematic; tt, slow and fast corners as named)
* output bias: I10 = Is - It/2 = (7/2 - 6/2) Iref = 0.5 uA, a ratio of unit counts, with Iref the
*   bias block's 1 uA; the trim DAC takes its own common-mode current back, so Is carries none of it;
*   I14 = k I10 = 70 x 0.5 = 35 uA (27.5 slow, 47 fast); I13 = I14 - 20 uA load = 15.7 uA (7.5 slow)
* matching: one PMOS unit 12u/8u (96 um2) sets tail and sink reference, one NMOS unit 2u/20u (40 um2)
*   sets the sinks from a two-unit reference: each side's error is about 0.4 % of Is, 3 % of I10;
*   seen: sigma(I14 / Iref) = 3.8 % over 8 seeds at tt.
*   The bias block's Iref (sigma 6.5 % over 24 seeds at tt) scales every current here alike
* slew: m2 can sink at most Is, so the pair leaves 2 I10 in m5 and m14 carries 2 k I10 = 73 uA
*   (58 slow, 96 fast) while the output rises: 5.6 mV/us at 10 nF (4.1 slow, 7.8 fast, step bench);
*   on a step m14 first peaks at 236 uA (183 slow, 324 fast) and stays above 1.2 x 2 k I10 for
*   11 us (14 slow, 8 fast) while Cm's charge leaves trimn through xswm, about 1.1 nC in all
* power-up: unparked at 10 nF, 0 -> 1.2 V in 170 us and within 1 mV after 261 us (380 slow)
* crossover: f_u = k gm1 / (4 pi CL), gm1 = 55 uS: 306 kHz at 1 nF, 31 kHz at 10 nF
*   (loop bench: 287 and 34 kHz)
* handover: the high-gain path gm1 gm13 / (s Cm) falls below the feedforward k gm1 / 2 at
*   f_x = gm13 / (pi k Cm) = 40 uS / (pi 70 15 pF) = 12 kHz, kept under f_u(10 nF) / 2;
*   Cc alone cannot do it: gm1 / (2 pi Cc) would cross at MHz where m13 cannot drive 10 nF
* mirror-gate pole: gm9 / (2 pi (Cgs9 + Cgs10 + Cgs14 + Cgs14r + Cw)) = 3.6 uS / (2 pi 0.48 pF)
*   = 1.2 MHz, four times the 1 nF crossover
* m11 bias: vsg11 = vsd10 = vsg(m11r); vsd7 = vsg9 - vsg11 = 0.23 V against vdsat 0.13 V
* supply edge: the mirror gates (ibf) follow VDDA through tau = R C = 2.6 MOhm x 12.6 pF = 33 us
*   at tt (13 MOhm, about 170 us at slow), against a dip of the bias current lasting about 3 us on a
*   1 us edge; m14's error then arrives slower than the 10 nF loop (34 kHz) can correct
* LAYOUT: drawn by layout/ota.py (build/layout/ota.gds); the sign-off simulates its extraction,
*   which replaces the estimated wire loads this schematic carried (no ideal element in it: LVS)
.subckt ota vdda vss inp inn out trimp trimn park parkb n2 vref_cal ibias

* BIAS FROM IBIAS
* One PMOS unit (12u/8u, 1 uA) sets the tail and the sink reference, and one NMOS unit (2u/20u,
* 0.5 uA) sets the sinks, so I10 = (7/2 - 6/2) Iref = 0.5 uA is a ratio of unit counts.
xmp0 ibias ibias vdda vdda sg13_hv_pmos w=12u l=8u ng=1       ; reference diode, one unit
xmt cs ibf vdda vdda sg13_hv_pmos w=72u l=8u ng=6             ; tail 6 uA, six units
xmpd nr ibf vdda vdda sg13_hv_pmos w=12u l=8u ng=1            ; sink reference 1 uA, one unit
xmpc vcn ibf vdda vdda sg13_hv_pmos w=6u l=8u ng=1            ; 0.5 uA to cascode diode

* SUPPLY-EDGE FILTER (row supply_step)
* The bias block's current dips for a few us on a fast VDDA edge, and m14 carries k times the
* difference of sink and tail currents, so the mirror gates hold their VSG through an RC to VDDA.
* The resistor is four long PMOS in triode: 2.6 MOhm at tt, 13 MOhm at slow would need 10,000 to
* 50,000 rppd squares. Its gates sit on vss, so its channel couples to ground: keep it short.
xmrf1 ibias vss rf1 vdda sg13_hv_pmos w=0.3u l=10u ng=1         ; tau = R C = 33 us at tt
xmrf2 rf1 vss rf2 vdda sg13_hv_pmos w=0.3u l=10u ng=1
xmrf3 rf2 vss rf3 vdda sg13_hv_pmos w=0.3u l=10u ng=1
xmrf4 rf3 vss ibf vdda sg13_hv_pmos w=0.3u l=10u ng=1
xmcfa vdda ibf vdda vdda sg13_hv_pmos w=100u l=10u ng=10      ; gate oxide 4.6 fF/um2, three times the MIM
xmcfb vdda ibf vdda vdda sg13_hv_pmos w=100u l=10u ng=10      ; 9 pF in all, beside 3.3 pF of mirror gates
xmrfs ibias parkb ibf vdda sg13_hv_pmos w=1u l=0.5u ng=1       ; filter bypassed while parked: bias settled at power-up
xmn0c nr vcn nr2 vss sg13_hv_nmos w=8u l=1u ng=1              ; at m5's density: reference vds = sinks' vds
xmn0a nr2 nr nr3 vss sg13_hv_nmos w=4u l=10u ng=2             ; sink reference, two units
xmn0b nr3 nr vss vss sg13_hv_nmos w=4u l=10u ng=2
xmcn vcn vcn cn1 vss sg13_hv_nmos w=1u l=10u ng=1             ; cascode gate, vgs5 + 0.45 V
xmcn2 cn1 vcn vss vss sg13_hv_nmos w=1u l=10u ng=1

* CASCODE GATE STACK (R3)
xm11r rs rs vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1           ; m11 replica, 1/8
xm8r vbp vbp rs vdda sg13_hv_pmos w=1.8u l=1u ng=1            ; m8 replica at m8 density
xmsb1 vbp nr sb1 vss sg13_hv_nmos w=1u l=10u ng=1             ; 0.25 uA
xmsb2 sb1 nr vss vss sg13_hv_nmos w=1u l=10u ng=1

* STAGE 1
xm1 trimp inp cs cs sg13_hv_pmos w=100u l=2u ng=10           ; weak inversion pair, large area for flicker
xm2 trimn inn cs cs sg13_hv_pmos w=100u l=2u ng=10
xm3a trimp nr s3 vss sg13_hv_nmos w=14u l=10u ng=7           ; sink 3.5 uA = It/2 + I10, seven units
xm3b s3 nr vss vss sg13_hv_nmos w=14u l=10u ng=7
xm4a trimn nr s4 vss sg13_hv_nmos w=14u l=10u ng=7
xm4b s4 nr vss vss sg13_hv_nmos w=14u l=10u ng=7
xm5 ng vcn trimp vss sg13_hv_nmos w=4u l=1u ng=1              ; folding cascode
xm6 n1 vcn trimn vss sg13_hv_nmos w=4u l=1u ng=1
xm7 ng vbp x7 vdda sg13_hv_pmos w=4u l=1u ng=1                ; mirror cascode
xm8 n1 vbp x8 vdda sg13_hv_pmos w=4u l=1u ng=1
xm9 x7 ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1               ; unit of m14, vsg above m11's
xm10 x8 ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xcc out trimp cap_cmim w=26u l=26u                            ; outer miller path into m5 source, 1 pF

* STAGE 2
xm11 n2 x8 vdda vdda sg13_hv_pmos w=20u l=1u ng=2             ; weak inversion: vsg below vsg9, 2 uA
xm12 n2 n1 vss vss sg13_hv_nmos w=2u l=2u ng=1                ; W/L 1 keeps n1 above the sinks
* Cm in two parallel halves: the kit allows 5625 um2 a MIM (MIM.g), and 100u x 100u is 10000
xcm1 n2 cm cap_cmim w=43.1u l=116u                            ; stage-2 miller, half of 15 pF, via m6 source
xcm2 n2 cm cap_cmim w=43.1u l=116u                            ; the other half
xswm cm parkb trimn vss sg13_hv_nmos w=2u l=0.5u ng=1         ; opens the miller cap while parked

* STAGE 3
xm13 out g13 vss vss sg13_hv_nmos w=2u l=4u ng=2              ; strong inversion: low gm13 for the handover
xm14 out g14 vdda vdda sg13_hv_pmos w=70u l=2u ng=70          ; k = 70 units of m9

* PARK SWITCHES
xsw13n n2 parkb g13 vss sg13_hv_nmos w=2u l=0.5u ng=1
xsw13p n2 park g13 vdda sg13_hv_pmos w=2u l=0.5u ng=1
xpd13 g13 park vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xsw14 ng park g14 vdda sg13_hv_pmos w=2u l=0.5u ng=1
xpu14 g14 parkb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1

* CALIBRATION REPLICA
xm14r vref_cal ng vdda vdda sg13_hv_pmos w=1u l=2u ng=1       ; one m14 unit, 1/70
xmld1 vref_cal nr ld1 vss sg13_hv_nmos w=1.7u l=10u ng=1      ; load copy, 20 uA / 70
xmld2 ld1 nr ld2 vss sg13_hv_nmos w=1.7u l=10u ng=1
xmld3 ld2 nr vss vss sg13_hv_nmos w=1.7u l=10u ng=1
xm13r1 vref_cal vref_cal q1 vss sg13_hv_nmos w=1u l=10u ng=1  ; fourteen in series, 1/70 of m13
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

.ends
