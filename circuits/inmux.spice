.subckt inmux vdda vss vin out inn cal calb
* INPUT FILTER
* 2 pF at the VIN pin, 8 MHz with the 10 kOhm source: takes the charge that TG2 and the pair's gate
* throw back at each switching. (It did not cure the solver's stalls at vin; see the design notes.)
xcin vin vss cap_cmim w=36u l=36u
* NON-OVERLAP: cross-coupled NORs, each waits for the other's path off
* ron: run path on (cal = 0), ren: calibrate path on (cal = 1)
xa2 ron rcd na vdda sg13_hv_pmos w=2u l=0.5u
xa3 na cal vdda vdda sg13_hv_pmos w=2u l=0.5u
xa4 ron cal vss vss sg13_hv_nmos w=1u l=0.5u
xa5 ron rcd vss vss sg13_hv_nmos w=1u l=0.5u
xb1 nb calb vdda vdda sg13_hv_pmos w=2u l=0.5u
xb2 ren rrd nb vdda sg13_hv_pmos w=2u l=0.5u
xb4 ren calb vss vss sg13_hv_nmos w=1u l=0.5u
xb5 ren rrd vss vss sg13_hv_nmos w=1u l=0.5u
* run side: ron -> ronb (TG1 PMOS) -> rrd (blocks ren)
xc1 ronb ron vdda vdda sg13_hv_pmos w=2u l=0.5u
xc2 ronb ron vss vss sg13_hv_nmos w=1u l=0.5u
* delay stage: long L and 38 fF set the gap
xc3 rrd ronb vdda vdda sg13_hv_pmos w=1u l=4u
xc4 rrd ronb vss vss sg13_hv_nmos w=0.5u l=4u
xcc rrd vss cap_cmim w=5u l=5u
* cal side: ren -> renb (TG2 PMOS) -> rcd (blocks ron)
xd1 renb ren vdda vdda sg13_hv_pmos w=2u l=0.5u
xd2 renb ren vss vss sg13_hv_nmos w=1u l=0.5u
xd3 rcd renb vdda vdda sg13_hv_pmos w=1u l=4u
xd4 rcd renb vss vss sg13_hv_nmos w=0.5u l=4u
xdc rcd vss cap_cmim w=5u l=5u
* PMOS at 0.5 um like the NMOS, clear of the 0.4 um edge of the model's range. The solver's stalls
* at vin were first blamed on 0.4 um; at 0.5 um they moved but stayed (design notes).
* TG1 inn - out (running)
xt1n inn ron out vss sg13_hv_nmos w=4u l=0.5u
xt1p inn ronb out vdda sg13_hv_pmos w=8u l=0.5u
* TG2 inn - vin (calibrating)
xt2n inn ren vin vss sg13_hv_nmos w=4u l=0.5u
xt2p inn renb vin vdda sg13_hv_pmos w=8u l=0.5u
.ends inmux
