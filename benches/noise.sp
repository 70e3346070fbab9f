noise: output noise of the follower, 1 Hz to 1 kHz, 10 nF, by .noise
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/benches/nodeset_run.spice"
.param code=64

* SUPPLIES AND INPUT
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 dc 1.2 ac 1
rsrc vsrc vin 10k

* FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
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
noise v(vout) vsrc dec 20 1 1k
setplot noise2
let vn = onoise_total*1e6
if op1.opbad > 0
  let vn = 999
end
echo "vn_uvrms = $&vn"
.endc
.end
