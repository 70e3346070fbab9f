.subckt trimdac vdda vss iref b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn
* TEMPERATURE (design review S1, not built yet): a unit is a fixed fraction of the bias current, so
* a code is worth volts in proportion to kT/q at the weak-inversion pair, and a trim found at 27 C
* is 19 % off at 85 C. The rule for the next cut: derive the unit from a temperature-stable voltage
* over rppd, so that a code holds in millivolts; its bench holds the 27 C code at -20 C and 85 C.

* REFERENCE
* 0.5 uA from the bias sink into 104 unit widths: 4.8 nA a unit at tt, an LSB of 0.18 mV at the
* pair, 0.22 mV at 85 C where kT/q is 19 % larger (71 and 88 units gave 0.26 mV at tt and at fast;
* the limit is 0.25 mV). Same 4u/10u fingers and two-high
* stack as the sources, so the ratio holds over VDDA and corners.
xmr1 r1 iref vdda vdda sg13_hv_pmos w=416u l=10u ng=104
xmr2 iref iref r1 vdda sg13_hv_pmos w=416u l=10u ng=104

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
.ends trimdac
