clock_gated: CLK stopped by DONE, VCORE lost for 20 us after DONE; whole buffer with its logic, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/circuits/mitrimbuffer.spice"
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.param tramp=100u

* SUPPLIES
vdd vdda 0 pwl(0 0 100u {vdd})
vsrc vsrc 0 pwl(0 0 50u 1.2)
rsrc vsrc vin 10k
* VCORE dips to 0 V for 20 us at 1.3 ms, after DONE.
vcc vcore 0 pwl(0 0 100u {vcore} 1.3m {vcore} 1.301m 0 1.321m 0 1.322m {vcore})

* CLOCK GATED BY DONE
* The user stops CLK while DONE is high: clk = clk_free and not done.
vclk_f clk_f 0 0.5
aclk clk_f clk_free clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
* STEP CONTROL (bench only, drives nothing but its 1 kOhm)
* Breakpoints 20 ns before each clock edge keep the analog step that reaches an edge short. d_cosim
* cannot take back a logic step, and a rejected analog step just after an edge ends the run with
* "time reversal"; with these breakpoints none was seen at tt.
vbp bp 0 pulse(0 1 0.48u 1n 1n 0.248u 0.5u)
rbp bp 0 1k
adone [done] [done_d] done_in
.model done_in adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1n fall_delay=1n)
agate [clk_free ~done_d] clk clk_and
.model clk_and d_and(rise_delay=1n fall_delay=1n)

* BUFFER AND LOAD
xdut vdda vcore 0 vin vout clk done mitrimbuffer_core
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k
cdone done 0 10f

.save v(vdda) v(vin) v(vout) v(done) v(xdut.xan.park) v(xdut.por_n) i(vdd)
.tran 0.5u 2.7m
.control
run
let tend = time[length(time)-1]
let e = abs(v(vout)-v(vin))
let tw = tend - 20u
meas tran e_end avg e from=$&tw to=$&tend
let err = e_end*1e3
echo "err_mv = $&err"
let dmax = vecmax(v(done))
meas tran d_fall when v(done)=0.6 fall=1
if dmax > 0.6
  meas tran t_done2 when v(done)=0.6 rise=last
  let td2 = t_done2*1e3
  echo "t_done_last_ms = $&td2"
end
echo "done_fell_ms = $&d_fall"
.endc
.end
