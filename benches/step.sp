step: 0.2 V input steps through the source, follower, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/benches/nodeset_run.spice"
.param code=64

* SUPPLIES AND INPUT
* VIN falls 1.2 -> 1.0 V at 100 us and rises back at 1.1 ms, with 1 us edges.
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 pwl(0 1.2 100u 1.2 101u 1.0 1.1m 1.0 1.101m 1.2)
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

.save v(vout) v(vin)
.control
tran 0.2u 2.1m
let e = abs(v(vout)-v(vin))
meas tran e_dn find e at=1.099m
meas tran e_up find e at=2.099m
meas tran t_dn when e=1m cross=last from=101u to=1.099m
meas tran t_up when e=1m cross=last from=1.101m to=2.099m
meas tran s_dn0 when v(vout)=1.18 fall=1 from=100u
meas tran s_dn1 when v(vout)=1.02 fall=1 from=100u
meas tran s_up0 when v(vout)=1.02 rise=1 from=1.1m
meas tran s_up1 when v(vout)=1.18 rise=1 from=1.1m
* A step that never settles inside its window fails the row with its window length.
let tdn = (t_dn - 100u)*1e6
let tup = (t_up - 1.1m)*1e6
if e_dn > 1m
  let tdn = 1000
end
if e_up > 1m
  let tup = 1000
end
let ts = tdn
if tup > tdn
  let ts = tup
end
let sdn = 0.16/((s_dn1 - s_dn0)*1e6)
let sup = 0.16/((s_up1 - s_up0)*1e6)
let sl = sdn
if sup < sdn
  let sl = sup
end
echo "t_settle_us = $&ts"
echo "t_settle_fall_us = $&tdn"
echo "t_settle_rise_us = $&tup"
echo "slew_vus = $&sl"
.endc
.end
