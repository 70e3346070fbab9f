cal: power-up calibration of the whole buffer with its logic (in Verilator), 1 nF; offset and supply current after DONE, and the clock edges the logic took against those of CLK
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
cl vc 0 1n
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
let tw = tend - 20u
meas tran e_end avg e from=$&tw to=$&tend
let vos = e_end*1e3
let dmax = vecmax(v(done))
* Without DONE the calibration never finished: the figures are printed so that they fail.
if dmax < 0.6
  let vos = 99
end
let tq = tend - 50u
meas tran i_end avg i(vdd) from=$&tq to=$&tend
let iq = -i_end*1e6
if dmax < 0.6
  let iq = 999
end
if aborted > 0
  let vos = 99
  let iq = 999
end
echo "vos_abs_mv = $&vos"
echo "iq_ua = $&iq"
.endc
.include "$ROOT/benches/logic_edges.inc"
.end
