vinlate: VIN arrives 300 us after VDDA is up; the whole buffer with its logic calibrates once VIN is good, 1 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/circuits/mitrimbuffer_vl.spice"
.model cal_logic_vl d_cosim simulation="$ROOT/build/verilator/cal_logic_vl.so"
.param tramp=100u

* SUPPLIES
* VCORE ramps with VDDA. VIN's bandgap starts 300 us after VDDA has reached its value and rises in 50 us.
.param tvin={tramp+300u}
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tvin} 0 {tvin+50u} 1.2)
rsrc vsrc vin 10k

.include "$ROOT/benches/clock.inc"

* BUFFER AND LOAD
xdut vdda vcore 0 vin vout clk done mitrimbuffer_core_vl
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k
cdone done 0 10f

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 {tvin+1.4m}
vtvin ttvin 0 {tvin}
rtvin ttvin 0 1meg
rstop tstop 0 1meg
.save v(tstop) v(ttvin) v(vdda) v(vin) v(vout) v(done) v(xdut.xan.park) v(xdut.por_n) v(xdut.cmp_ck) v(xdut.xan.xpor.all_ok)
* Steps of up to 2 us; the clock's events and breakpoints set them while it runs.
.tran 0.5u {tvin+1.4m} 0 2u
.include "$ROOT/benches/clock_run.inc"
.control
let tfin = v(tstop)[0]
let aborted = 0
if time[length(time)-1] < 0.999*tfin
  let aborted = 1
end
let tend = time[length(time)-1]
let e = abs(v(vout)-v(vin))
let tw = tend - 20u
meas tran e_end avg e from=$&tw to=$&tend
let vos = e_end*1e3
let dmax = vecmax(v(done))
* Without DONE the calibration never finished: the figures are printed so that they fail.
if dmax < 0.6
  let vos = 99
end
* RELEASE AFTER VIN, AND DONE
* por_n must stay low until VIN has arrived; a release before it is a failure (time printed as 0).
let tvin = v(ttvin)[0]
let trel = 0
if vecmax(v(xdut.por_n)) > 0.6
  meas tran t_rel when v(xdut.por_n)=0.6 rise=last
  if t_rel > tvin
    let trel = (t_rel - tvin)*1e6
  end
end
if trel = 0
  let vos = 99
end
if aborted > 0
  let vos = 99
  let dmax = 0
end
let done_high = 0
if dmax > 0.6
  let done_high = 1
end
echo "vos_abs_mv = $&vos"
echo "done = $&done_high"
echo "release_after_vin_us = $&trel"
.endc
.include "$ROOT/benches/logic_edges.inc"
.end
