half_wait: calibration with 16 clocks a decision instead of 32, 1 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/circuits/mitrimbuffer.spice"
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic_half.vvp"]
.param tramp=100u

* SUPPLIES
* VCORE ramps with VDDA. VIN comes from a bandgap that is up by mid-ramp.
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tramp/2} 1.2)
rsrc vsrc vin 10k

* CLOCK
* 1 MHz in the event domain, straight into the logic.
vclk_f clk_f 0 0.5
aclk clk_f clk clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
* STEP CONTROL (bench only, drives nothing but its 1 kOhm)
* Breakpoints 20 ns before each clock edge keep the analog step that reaches an edge short. d_cosim
* cannot take back a logic step, and a rejected analog step just after an edge ends the run with
* "time reversal"; with these breakpoints none was seen at tt.
vbp bp 0 pulse(0 1 0.48u 1n 1n 0.248u 0.5u)
rbp bp 0 1k

* BUFFER AND LOAD
xdut vdda vcore 0 vin vout clk done mitrimbuffer_core
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k
cdone done 0 10f

.save v(vdda) v(vin) v(vout) v(done) v(xdut.xan.park) i(vdd)
.tran 0.5u {tramp+1.4m}
.control
run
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
echo "vos_abs_mv = $&vos"
echo "iq_ua = $&iq"
.endc
.end
