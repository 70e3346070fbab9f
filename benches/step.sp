step: power-up charge and 0.2 V input steps through the source, follower, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.param code=64

* SUPPLIES AND INPUT
* The supplies and VIN ramp up in 20 us; por releases the shifters and the follower charges 10 nF
* from 0 V to VIN, the IP's own power-up charge. VIN then rises 1.1 -> 1.3 V at 800 us and falls
* back at 1.8 ms, with 1 us edges. VIN stays inside 1.1-1.3 V: below about 1.0 V por's VIN-good
* parks the output, and above 1.3 V the input pair's headroom runs short at 2.5 V and -20 C.
vdd vdda 0 pwl(0 0 20u {vdd})
vcc vcore 0 pwl(0 0 20u {vcore})
vsrc vsrc 0 pwl(0 0 20u 1.1)
vstep vstep vsrc pwl(0 0 800u 0 801u 0.2 1.8m 0.2 1.801m 0)
rsrc vstep vin 10k

* FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k

.include "$ROOT/benches/run_mode.inc"

.save v(vout) v(vin)
.control
tran 0.2u 2.8m 0 1u
let e = abs(v(vout)-v(vin))

* SETTLING OF THE 0.2 V STEPS
* The output must have settled from the power-up charge before the first step; otherwise every
* figure fails.
meas tran e_pre find e at=799u
meas tran e_up find e at=1.799m
meas tran e_dn find e at=2.799m
meas tran t_up when e=1m cross=last from=801u to=1.799m
meas tran t_dn when e=1m cross=last from=1.801m to=2.799m
* A step that never settles inside its window fails the row with its window length.
let tup = (t_up - 800u)*1e6
let tdn = (t_dn - 1.8m)*1e6
if e_up > 1m
  let tup = 1000
end
if e_dn > 1m
  let tdn = 1000
end
let ts = tdn
if tup > tdn
  let ts = tup
end

* SLEW
* Rising, sustained: the power-up charge between 0.5 V and 1.0 V, after the boost (Cm's charge
* leaving trimn lets M14 carry up to three times its quiescent current for about 17 us at the start
* of a swing). Falling: the 0.2 V step between 20 % and 80 %, the largest fall inside VIN's range.
* The boost is printed as the 20-80 % rate of the rising 0.2 V step.
meas tran s_up0 when v(vout)=0.5 rise=1
meas tran s_up1 when v(vout)=1.0 rise=1
meas tran b_up0 when v(vout)=1.14 rise=1 from=800u
meas tran b_up1 when v(vout)=1.26 rise=1 from=800u
meas tran s_dn0 when v(vout)=1.26 fall=1 from=1.8m
meas tran s_dn1 when v(vout)=1.14 fall=1 from=1.8m
let sup = 0.5/((s_up1 - s_up0)*1e6)
let bup = 0.12/((b_up1 - b_up0)*1e6)
let sdn = 0.12/((s_dn1 - s_dn0)*1e6)
let sl = sdn
if sup < sdn
  let sl = sup
end
if e_pre > 1m
  let ts = 1000
  let tup = 1000
  let tdn = 1000
  let sl = 0
end
echo "t_settle_us = $&ts"
echo "t_settle_rise_us = $&tup"
echo "t_settle_fall_us = $&tdn"
echo "slew_vus = $&sl"
echo "slew_rise_vus = $&sup"
echo "slew_fall_vus = $&sdn"
echo "slew_boost_vus = $&bup"
let epre = e_pre*1e3
echo "settled_before_mv = $&epre"

* CURVE FOR THE DATASHEET, after the figures: VOUT and VIN of the 0.2 V steps (700 us to the end),
* every 2 us of a linear copy of the run, into step.dat in the run's folder (scripts/datasheet_plots.py)
linearize v(vout) v(vin)
set lin = $curplot
setplot new
let dt = {$lin}.time[1] - {$lin}.time[0]
let stride = floor(2u/dt + 0.5)
if stride < 1
  let stride = 1
end
let n = length({$lin}.time)
let k0 = floor(700u/(stride*dt))
let m = floor((n - 1)/stride) - k0 + 1
let time = vector($&m)
let vout = vector($&m)
let vin = vector($&m)
let i = 0
while i < m
  let k = (i + k0)*stride
  let time[i] = {$lin}.time[k]
  let vout[i] = {$lin}.v(vout)[k]
  let vin[i] = {$lin}.v(vin)[k]
  let i = i + 1
end
setscale time
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vin
.endc
.end
