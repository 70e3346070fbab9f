startup: power-up of the whole buffer with its logic (in Verilator), VDDA ramped from 0 V in {tramp}, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/circuits/mitrimbuffer_vl.spice"
.model cal_logic_vl d_cosim simulation="$ROOT/build/verilator/cal_logic_vl.so"
.param tramp=100u

* SUPPLIES
* VCORE ramps with VDDA. VIN comes from a bandgap that is up by mid-ramp.
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tramp/2} 1.2)
rsrc vsrc vin 10k

.include "$ROOT/benches/clock.inc"

* BUFFER AND LOAD
xdut vdda vcore 0 vin vout clk done mitrimbuffer_core_vl
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k
cdone done 0 10f

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 {tramp+1.4m}
rstop tstop 0 1meg
.save v(tstop) v(xdut.por_n) v(xdut.cmp_ck) v(xdut.xan.xpor.all_ok) v(vdda) v(vin) v(vout) v(done) v(xdut.xan.park) i(vdd)
* Steps of up to 2 us; the clock's events and breakpoints set them while it runs.
.tran 0.5u {tramp+1.4m} 0 2u
.include "$ROOT/benches/clock_run.inc"
.control
let tfin = v(tstop)[0]
let aborted = 0
if time[length(time)-1] < 0.999*tfin
  let aborted = 1
end
let tend = time[length(time)-1]
let e = abs(v(vout)-v(vin))
meas tran t25 when v(vdda)=2.4999 rise=1
let tw = tend - 20u
meas tran e_end avg e from=$&tw to=$&tend
let err = e_end*1e3

* READY TIME
* DONE must have risen and the output must be inside 1 mV from then on; otherwise the
* figure is 99 ms, which fails its row.
let tr = 99
let tc = 99000
let dmax = vecmax(v(done))
let park_end = v(xdut.xan.park)[length(time)-1]
if park_end < 0.5
  meas tran t_unpark when v(xdut.xan.park)=1.0 fall=last
  meas tran vmin_parked min v(vout) from=0 to=$&t_unpark
  let vmp = vmin_parked*1e3
  if aborted < 0.5
    echo "vout_min_parked_mv = $&vmp"
  end
  let emax = vecmax(e)
  if e_end < 1m
    meas tran t_in when e=1m cross=last from=$&t_unpark
    let tc = (t_in - t_unpark)*1e6
    if dmax > 0.6
      meas tran t_done when v(done)=0.6 rise=1
      let tlast = t_in
      if t_done > t_in
        let tlast = t_done
      end
      let tr = (tlast - t25)*1e3
    end
  end
end
if aborted > 0
  let err = 9999
  let tc = 99000
  let tr = 99
end
echo "err_mv = $&err"
echo "t_charge_us = $&tc"
echo "t_ready_ms = $&tr"
.endc
.include "$ROOT/benches/logic_edges.inc"
.control

* CURVE FOR THE DATASHEET, after the figures, of a run that reached its end: VDDA, VIN, VOUT and
* DONE every 5 us of a linear copy of the run, into startup.dat in the run's folder
* (scripts/datasheet_plots.py)
if aborted < 0.5
  linearize v(vdda) v(vin) v(vout) v(done)
  set lin = $curplot
  setplot new
  let dt = {$lin}.time[1] - {$lin}.time[0]
  let stride = floor(5u/dt + 0.5)
  if stride < 1
    let stride = 1
  end
  let n = length({$lin}.time)
  let m = floor((n - 1)/stride) + 1
  let time = vector($&m)
  let vdda = vector($&m)
  let vin = vector($&m)
  let vout = vector($&m)
  let done = vector($&m)
  let i = 0
  while i < m
    let time[i] = {$lin}.time[i*stride]
    let vdda[i] = {$lin}.v(vdda)[i*stride]
    let vin[i] = {$lin}.v(vin)[i*stride]
    let vout[i] = {$lin}.v(vout)[i*stride]
    let done[i] = {$lin}.v(done)[i*stride]
    let i = i + 1
  end
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata startup.dat vdda vin vout done
end
.endc
.end
