otaloop: the drawn OTA as a follower, loop gain by Tian's method, ADC load, {cload} with 0.05 Ohm
* The OTA with the blocks around it that set its operating point in the buffer, as the analog level
* (circuits/mitrimbuffer_analog.spice) wires them, less por: the bias, the trim DAC at code {code},
* the input switch in run mode (inn on the output), the comparator on n2 and vref_cal, the shifters
* that carry the control lines. por's run state (released, por low) is driven into the shifters by
* the stock core-rail buffer that drives every control line here (and por_n, the logic's side, which
* benches/run_mode.inc loads). The loop is broken at the feedback sense as in benches/loop.sp.
.param cload=10n code=64

* SUPPLIES AND INPUT
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 1.2
rsrc vsrc vin 10k

* THE OTA AND ITS NEIGHBOURS
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin fb inn cal calb inmux
xcmp vdda 0 vref_cal n2 ck q qb comparator
* por's bias input: its diode (5u/10u), so ib_por carries its current as in the buffer
xpor_ib ib_por ib_por vdda vdda sg13_hv_pmos w=5u l=10u

* CONTROL: core-rail levels through the shifters, por released
xup6 vdda vcore 0 t6 bb6 b6 porl levelup
xup5 vdda vcore 0 t5 b5 bb5 porl levelup
xup4 vdda vcore 0 t4 b4 bb4 porl levelup
xup3 vdda vcore 0 t3 b3 bb3 porl levelup
xup2 vdda vcore 0 t2 b2 bb2 porl levelup
xup1 vdda vcore 0 t1 b1 bb1 porl levelup
xup0 vdda vcore 0 t0 b0 bb0 porl levelup
xup_cal vdda vcore 0 cal_n calb cal porl levelup
xup_park vdda vcore 0 park_n parkb park porl levelup
xup_ck vdda vcore 0 cmp_ck ck ckb porl levelup
vlpor lpor 0 0
xopor porl lpor vcore 0 sg13g2_buf_1
vlporn lporn 0 {vcore}
xoporn por_n lporn vcore 0 sg13g2_buf_1
xdn_cmp vcore 0 q cmp leveldn

* ESTIMATED WIRE LOADS BETWEEN THE BLOCKS (those of the analog level)
cw_inn inn 0 10f
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
cw_trimp trimp 0 10f
cw_trimn trimn 0 10f
cw_ck ck 0 10f
cw_fb fb 0 10f
.include "$ROOT/benches/run_mode.inc"

* FOLLOWER, PROBE BETWEEN OUTPUT AND SENSE
vi fb vout dc 0 ac 0
ii 0 fb dc 0 ac 0
resr vout vc 0.05
cl vc 0 {cload}
radc vout 0 60k

* POWER-UP
* From 0 V with the supplies and VIN's source ramped in 20 us, held to 1 ms: the bias starts, the
* follower charges its load and settles. benches/otaloop.py runs this block alone first and gives its
* last node voltages to the next block as .nodeset: ngspice's own DC stepping misses the run state at
* slow, and its transient operating point (optran) stalls at the first step at every corner.
.control
let vdd_dc = @vdd[dc]
let vcc_dc = @vcc[dc]
let vsrc_dc = @vsrc[dc]
alter @vdd[pwl] = [ 0 0 20u $&vdd_dc ]
alter @vcc[pwl] = [ 0 0 20u $&vcc_dc ]
alter @vsrc[pwl] = [ 0 0 20u $&vsrc_dc ]
tran 1u 1m 0.998m
alter @vdd[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vcc[pwl] = [ 0 $&vcc_dc 1 $&vcc_dc ]
alter @vsrc[pwl] = [ 0 $&vsrc_dc 1 $&vsrc_dc ]
.endc

* OPERATING POINT AND LOOP GAIN
* The guard: VOUT within 10 mV of VIN at the operating point, or the bench prints a failing value
* instead of a figure of a wrong state.
.control
op
let opbad = 0
if abs(v(vout)-v(vin)) > 10m
  let opbad = 1
end
alter vi acmag=1
alter ii acmag=0
ac dec 20 0.01 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 20 0.01 100meg
let ip1 = ac1.i(vi)
let vp1 = ac1.v(fb)
let ip2 = ac2.i(vi)
let vp2 = ac2.v(fb)
let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac f0 when tmag=0 fall=1
if op1.opbad > 0
  let f0 = -1
  echo "pm_deg = -999"
  echo "ugf_khz = 0"
end
if f0 > 0
  meas ac ph0 find tph at=f0
  let pm = 180 + ph0
  let ugf = f0/1k
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf"
end
.endc
.end
