loop: follower loop gain by Tian's method, ADC load, {cload} with 0.05 Ohm
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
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

.include "$ROOT/benches/run_mode.inc"

.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "pm_deg = -999"
  echo "ugf_khz = 0"
  echo "pm_noload_deg = -999"
  quit 0
end

* LOOP GAIN WITH THE ADC LOAD
alter vi acmag=1
alter ii acmag=0
ac dec 20 0.01 100meg
set ac_v = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 20 0.01 100meg
set ac_i = $curplot
let ip1 = {$ac_v}.i(vi)
let vp1 = {$ac_v}.v(fb)
let ip2 = {$ac_i}.i(vi)
let vp2 = {$ac_i}.v(fb)
let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac f0 when tmag=0 fall=1
if f0 > 0
  meas ac ph0 find tph at=f0
  let pm = 180 + ph0
  let ugf = f0/1k
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf"
* least phase below the crossover, at the handover doublet (printed, no row)
  meas ac phmin min tph from=0.01 to=$&f0
  echo "phmin_deg = $&phmin"
end

* CURVE FOR THE DATASHEET, after the figures: loop gain and phase against frequency, the 201
* points of the sweep, into loop.dat in the run's folder (scripts/datasheet_plots.py)
let gain_db = tmag
let phase_deg = tph
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg

* LOOP GAIN WITHOUT THE ADC LOAD
* A duty-cycled ADC leaves the output unloaded between conversions. The operating point is solved
* again from the loaded one (the nodesets), and held by the same 10 mV guard.
alter radc = 1e12
op
if abs(v(vout)-v(vin)) > 10m
  echo "pm_noload_deg = -999"
  quit 0
end
alter vi acmag=1
alter ii acmag=0
ac dec 20 0.01 100meg
set ac_v = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 20 0.01 100meg
set ac_i = $curplot
let ip1 = {$ac_v}.i(vi)
let vp1 = {$ac_v}.v(fb)
let ip2 = {$ac_i}.i(vi)
let vp2 = {$ac_i}.v(fb)
let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
let tmag = db(tl)
let tph = 180/pi*cph(tl)
let f0 = 0
meas ac f0 when tmag=0 fall=1
if f0 > 0
  meas ac ph0 find tph at=f0
  let pm = 180 + ph0
  echo "pm_noload_deg = $&pm"
else
  echo "pm_noload_deg = -999"
end
.endc
.end
