noise: output noise of the follower, 1 Hz to 1 kHz, 10 nF, by .noise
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
  echo "vn_uvrms = 999"
  quit 0
end
noise v(vout) vsrc dec 20 1 1k
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
