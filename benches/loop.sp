loop: follower loop gain by Tian's method, ADC load, {cload} with 0.05 Ohm
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/benches/nodeset_run.spice"
.param cload=10n code=64

* SUPPLIES AND INPUT
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 1.2
rsrc vsrc vin 10k

* FOLLOWER, PROBE BETWEEN OUTPUT AND SENSE
xdut vdda vcore 0 vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
vi fb vout dc 0 ac 0
ii 0 fb dc 0 ac 0
resr vout vc 0.05
cl vc 0 {cload}
radc vout 0 60k

* CONTROL AS THE LOGIC HOLDS IT WHEN RUNNING
vl6 l6 0 {vcore*(1-floor(code/64))}
vl5 l5 0 {vcore*(floor(code/32)-2*floor(code/64))}
vl4 l4 0 {vcore*(floor(code/16)-2*floor(code/32))}
vl3 l3 0 {vcore*(floor(code/8)-2*floor(code/16))}
vl2 l2 0 {vcore*(floor(code/4)-2*floor(code/8))}
vl1 l1 0 {vcore*(floor(code/2)-2*floor(code/4))}
vl0 l0 0 {vcore*(code-2*floor(code/2))}
vlcal lcal 0 {vcore}
vlpark lpark 0 {vcore}
vlck lck 0 0
xo6 t6 l6 vcore 0 sg13g2_buf_1
xo5 t5 l5 vcore 0 sg13g2_buf_1
xo4 t4 l4 vcore 0 sg13g2_buf_1
xo3 t3 l3 vcore 0 sg13g2_buf_1
xo2 t2 l2 vcore 0 sg13g2_buf_1
xo1 t1 l1 vcore 0 sg13g2_buf_1
xo0 t0 l0 vcore 0 sg13g2_buf_1
xocal cal_n lcal vcore 0 sg13g2_buf_1
xopark park_n lpark vcore 0 sg13g2_buf_1
xock cmp_ck lck vcore 0 sg13g2_buf_1
ccmp cmp 0 5f
cpor por_n 0 5f

.control
op
* OPERATING POINT CHECK: the follower must hold VOUT within 10 mV of VIN. At slow ngspice's gmin and
* source stepping fail and its transient fallback can leave the loop railed; a figure from that
* state would be of a wrong circuit, so a failing value is printed instead.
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
