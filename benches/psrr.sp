psrr: supply rejection of the follower, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.param code=64

* SUPPLIES AND INPUT
vdd vdda 0 dc {vdd} ac 1
vcc vcore 0 {vcore}
vsrc vsrc 0 1.2
rsrc vsrc vin 10k

* FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k

.include "$ROOT/benches/run_mode.inc"

.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "psrr50_db = -999"
  quit 0
end
ac lin 1 50 50
let p = -db(v(vout))
echo "psrr50_db = $&p"
.endc
.end
