* ANALOG LEVEL OF THE BUFFER
* Control inputs and outputs are at core-rail levels. trim_lv6 is the code's top bit inverted, cal_n and
* park_n are inverted too, so a shifter held by por gives code 64, calibrating and parked. fb is the
* feedback sense of the follower, tied to vout at the pin by the level above.
.subckt mitrimbuffer_analog vdda vcore vss vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n

* BIAS AND POWER-ON
xbias vdda vss ib_ota ib_dac ib_por bias_ok bias
xpor vdda vcore vss bias_ok vin ib_por por por_n_hv por
xdn_por vcore vss por_n_hv por_n leveldn

* CONTROL FROM THE CORE RAIL
xup6 vdda vcore vss t6 bb6 b6 por levelup
xup5 vdda vcore vss t5 b5 bb5 por levelup
xup4 vdda vcore vss t4 b4 bb4 por levelup
xup3 vdda vcore vss t3 b3 bb3 por levelup
xup2 vdda vcore vss t2 b2 bb2 por levelup
xup1 vdda vcore vss t1 b1 bb1 por levelup
xup0 vdda vcore vss t0 b0 bb0 por levelup
xup_cal vdda vcore vss cal_n calb cal por levelup
xup_park vdda vcore vss park_n parkb park por levelup
xup_ck vdda vcore vss cmp_ck ck ckb por levelup

* AMPLIFIER, TRIM AND INPUT SWITCH
xota vdda vss vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda vss vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda vss vin fb inn cal calb inmux

* OFFSET SIGN
* While parked, a code below the balance leaves the pair's offset acting as inp > inn, which pulls n1
* up and n2 down: q (cmp) is high when n2 is below vref_cal, i.e. while the code is still too low,
* as the logic expects. (With n2 on the comparator's + input the search ran to code 0 or 127.)
xcmp vdda vss vref_cal n2 ck q qb comparator
xdn_cmp vcore vss q cmp leveldn

* ESTIMATED WIRE LOADS
* Routing between blocks, from a floorplan estimate of 50-150 um runs at about 0.1 fF/um.
cw_inn inn vss 10f
cw_n2 n2 vss 15f
cw_vref vref_cal vss 15f
cw_trimp trimp vss 10f
cw_trimn trimn vss 10f
cw_ck ck vss 10f
cw_fb fb vss 10f
.ends mitrimbuffer_analog
