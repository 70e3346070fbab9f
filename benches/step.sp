step: 0.2 V input steps through the source, follower, 10 nF; sustained slew on a 0.8 V step
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.param code=64

* SUPPLIES AND INPUT
* VIN falls 1.2 -> 1.0 V at 100 us and rises back at 1.1 ms (the settling steps), then falls to
* 0.4 V at 2.1 ms and rises back at 2.6 ms (the slew steps), all with 1 us edges.
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 dc 1.2
vstep vstep vsrc pwl(0 0 100u 0 101u -0.2 1.1m -0.2 1.101m 0 2.1m 0 2.101m -0.8 2.6m -0.8 2.601m 0)
rsrc vstep vin 10k

* FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k

.include "$ROOT/benches/run_mode.inc"

.save v(vout) v(vin)
* The input steps stay out of the power-up that finds the operating point (reset brings them back).
.control
alter @vstep[pwl] = [ 0 0 1 0 ]
.endc
.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "t_settle_us = 1000"
  echo "t_settle_fall_us = 1000"
  echo "t_settle_rise_us = 1000"
  echo "slew_vus = 0"
  echo "slew_fall_vus = 0"
  echo "slew_rise_vus = 0"
  echo "slew_boost_vus = 0"
  quit 0
end
tran 0.2u 3.1m
let e = abs(v(vout)-v(vin))

* SETTLING OF THE 0.2 V STEPS
meas tran e_dn find e at=1.099m
meas tran e_up find e at=2.099m
meas tran t_dn when e=1m cross=last from=101u to=1.099m
meas tran t_up when e=1m cross=last from=1.101m to=2.099m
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

* SLEW
* On the 0.2 V rising step the output stage runs on a boost: Cm's charge leaves trimn while n2
* swings, and M14 carries up to three times its quiescent current for about 17 us. The sustained
* rate is read on the 0.8 V steps between 60 % and 90 % of the swing, after the boost is spent;
* the boost is printed as the 20-80 % rate of the 0.2 V steps.
meas tran b_dn0 when v(vout)=1.16 fall=1 from=100u
meas tran b_dn1 when v(vout)=1.04 fall=1 from=100u
meas tran b_up0 when v(vout)=1.04 rise=1 from=1.1m
meas tran b_up1 when v(vout)=1.16 rise=1 from=1.1m
meas tran s_dn0 when v(vout)=0.72 fall=1 from=2.1m
meas tran s_dn1 when v(vout)=0.48 fall=1 from=2.1m
meas tran s_up0 when v(vout)=0.88 rise=1 from=2.6m
meas tran s_up1 when v(vout)=1.12 rise=1 from=2.6m
let bdn = 0.12/((b_dn1 - b_dn0)*1e6)
let bup = 0.12/((b_up1 - b_up0)*1e6)
let sdn = 0.24/((s_dn1 - s_dn0)*1e6)
let sup = 0.24/((s_up1 - s_up0)*1e6)
let sl = sdn
if sup < sdn
  let sl = sup
end
let bl = bdn
if bup < bdn
  let bl = bup
end
echo "t_settle_us = $&ts"
echo "t_settle_fall_us = $&tdn"
echo "t_settle_rise_us = $&tup"
echo "slew_vus = $&sl"
echo "slew_fall_vus = $&sdn"
echo "slew_rise_vus = $&sup"
echo "slew_boost_vus = $&bl"

* CURVE FOR THE DATASHEET, after the figures: VOUT and VIN of the 0.2 V steps (0 to 2.1 ms), every
* 2 us of a linear copy of the run, into step.dat in the run's folder (scripts/datasheet_plots.py)
linearize v(vout) v(vin)
set lin = $curplot
setplot new
let dt = {$lin}.time[1] - {$lin}.time[0]
let stride = floor(2u/dt + 0.5)
if stride < 1
  let stride = 1
end
let n = length({$lin}.time)
let m = floor(2.1m/(stride*dt)) + 1
let mmax = floor((n - 1)/stride) + 1
if m > mmax
  let m = mmax
end
let time = vector($&m)
let vout = vector($&m)
let vin = vector($&m)
let i = 0
while i < m
  let time[i] = {$lin}.time[i*stride]
  let vout[i] = {$lin}.v(vout)[i*stride]
  let vin[i] = {$lin}.v(vin)[i*stride]
  let i = i + 1
end
setscale time
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vin
.endc
.end
