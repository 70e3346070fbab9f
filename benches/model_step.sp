model_step: the 0.2 V input steps at 10 nF, the model beside the transistors, as in the step bench
* Run by benches/model.py (command bench model), which puts the corner's header and netlist, the
* compiled model (pre_osdi) and its parameters (.model mtb, written from the block figures at the same
* corner) in front. Both followers take the same source through their own 10 kOhm, drive the step
* bench's load (10 nF with 0.05 Ohm, the ADC's 60 kOhm) and share the control lines of run mode (the
* model draws no current from them); each is measured as the step bench measures. The steps come
* 400 us apart, not 1 ms: the transistors settle within 100 us at tt and read the same settling
* times here as in the step bench, which reaches its steps after the power-up charge.
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.param code=64

* SUPPLIES AND INPUT
* VIN rises 1.1 -> 1.3 V at 100 us and falls back at 500 us, with 1 us edges, inside VIN's range
* as in the step bench.
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 dc 1.1
vstep vstep vsrc pwl(0 0 100u 0 101u 0.2 500u 0.2 501u 0)
rsrc vstep vin 10k
rsrcm vstep vin_m 10k

* THE TRANSISTORS, FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k

* THE MODEL, FOLLOWER (its own comparator and por_n outputs)
ndut vdda vcore 0 vin_m vout_m vout_m t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp_m por_n_m mtb
resrm vout_m vc_m 0.05
clm vc_m 0 10n
radcm vout_m 0 60k
ccmpm cmp_m 0 5f
cporm por_n_m 0 5f
* The model's output starts at VIN for the operating point: from 0 V the residual is 1.2 V, where
* the pair's tanh and n2's rates are flat, and the whole deck's operating point failed (gmin and
* source stepping) with the transistors beside it.
.nodeset v(vout_m)=1.1 v(vin_m)=1.1

.include "$ROOT/benches/run_mode.inc"

.save v(vout) v(vin) v(vout_m) v(vin_m)
* The input steps stay out of the power-up that finds the operating point (reset brings them back).
.control
alter @vstep[pwl] = [ 0 0 1 0 ]
.endc
.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "t_settle_fall_us = 1000"
  echo "t_settle_rise_us = 1000"
  echo "t_settle_fall_model_us = 1000"
  echo "t_settle_rise_model_us = 1000"
  quit 0
end
* Steps of at most 0.2 us, as in the step bench
tran 0.2u 900u
let e = abs(v(vout)-v(vin))
let em = abs(v(vout_m)-v(vin_m))
meas tran e_up find e at=499u
meas tran e_dn find e at=899u
meas tran t_up when e=1m cross=last from=101u to=499u
meas tran t_dn when e=1m cross=last from=501u to=899u
meas tran em_up find em at=499u
meas tran em_dn find em at=899u
meas tran tm_up when em=1m cross=last from=101u to=499u
meas tran tm_dn when em=1m cross=last from=501u to=899u
* A step that never settles inside its window reads 1000 us.
let tup = (t_up - 100u)*1e6
let tdn = (t_dn - 500u)*1e6
let tmup = (tm_up - 100u)*1e6
let tmdn = (tm_dn - 500u)*1e6
if e_dn > 1m
  let tdn = 1000
end
if e_up > 1m
  let tup = 1000
end
if em_dn > 1m
  let tmdn = 1000
end
if em_up > 1m
  let tmup = 1000
end
echo "t_settle_fall_us = $&tdn"
echo "t_settle_rise_us = $&tup"
echo "t_settle_fall_model_us = $&tmdn"
echo "t_settle_rise_model_us = $&tmup"
.endc
.end
