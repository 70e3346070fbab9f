gain: open-loop gain at the follower's operating point, ADC load
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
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

.include "$ROOT/benches/run_mode.inc"

.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "i_m11_ua = 0"
  echo "i_m13_ua = 0"
  echo "adc_db = -999"
  quit 0
end
let i11 = abs(@n.xdut.xota.xm11.nsg13_hv_pmos[ids])*1e6
let i13 = abs(@n.xdut.xota.xm13.nsg13_hv_nmos[ids])*1e6
echo "i_m11_ua = $&i11"
echo "i_m13_ua = $&i13"
ac lin 1 1m 1m
let a = v(vout)/(v(vin)-v(xdut.inn))
let adb = db(a)
echo "adc_db = $&adb"
.endc
.end
