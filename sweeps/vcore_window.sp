vcore_window: VCORE rests at 0.9 V for 300 us after VDDA, then rises; whole buffer with its logic, 10 nF
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.include "$ROOT/circuits/mitrimbuffer.spice"
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.param tramp=100u

* SUPPLIES
vdd vdda 0 pwl(0 0 100u {vdd})
vsrc vsrc 0 pwl(0 0 50u 1.2)
rsrc vsrc vin 10k
* VCORE follows VDDA to 0.9 V, where a regulator can rest, stays there until 400 us, then rises to its
* corner value in 100 us.
vcc vcore 0 pwl(0 0 100u 0.9 400u 0.9 500u {vcore})

* CLOCK
* 1 MHz in the event domain, straight into the logic.
vclk_f clk_f 0 0.5
aclk clk_f clk clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
* STEP CONTROL (bench only, drives nothing but its 1 kOhm)
* Breakpoints 20 ns before each clock edge keep the analog step that reaches an edge short. d_cosim
* cannot take back a logic step, and a rejected analog step just after an edge ends the run with
* "time reversal".
vbp bp 0 pulse(0 1 0.48u 1n 1n 0.248u 0.5u)
rbp bp 0 1k

* BUFFER AND LOAD
xdut vdda vcore 0 vin vout clk done mitrimbuffer_core
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k
cdone done 0 10f

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 2m
rstop tstop 0 1meg
.save v(tstop) v(vdda) v(vcore) v(vin) v(vout) v(done) v(xdut.xan.park) v(xdut.por_n) i(vdd)
.tran 0.5u 2m
.control
run
let tfin = v(tstop)[0]
let tend = time[length(time)-1]
let err = 9999
let vrel = 9.99
let pn_hold = 9.99
let done_hold = 9.99
let td = 99
if tend > 0.999*tfin

* HELD WHILE VCORE RESTS AT 0.9 V
  meas tran pn_max max v(xdut.por_n) from=100e-6 to=400e-6
  meas tran d_max max v(done) from=100e-6 to=400e-6
  let pn_hold = pn_max
  let done_hold = d_max

* RELEASE OF THE LOGIC'S RESET, AND DONE
  let pn_end = v(xdut.por_n)[length(time)-1]
  if pn_end > 0.6
    meas tran t_rst when v(xdut.por_n)=0.6 rise=last
    meas tran vcore_rst find v(vcore) at=$&t_rst
    let vrel = vcore_rst
  end
  let dmax = vecmax(v(done))
  if dmax > 0.6
    meas tran t_done when v(done)=0.6 rise=1
    let td = t_done*1e3
  end

* OFFSET AT THE END
  let e = abs(v(vout)-v(vin))
  let tw = tend - 20e-6
  meas tran e_end avg e from=$&tw to=$&tend
  let err = e_end*1e3
end
echo "por_n_held_max_v = $&pn_hold"
echo "done_held_max_v = $&done_hold"
echo "vcore_release_v = $&vrel"
echo "t_done_ms = $&td"
echo "err_mv = $&err"
.endc
.end
