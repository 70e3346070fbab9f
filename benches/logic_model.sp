logic_model: the calibration logic in Icarus around the buffer's model, power-up to DONE, 10 nF
* Run by benches/logic.py (command bench logic) once for each raw offset of its case file, with the
* corner's header and netlist (the stock sg13g2_buf_1), the compiled model (pre_osdi) and its card
* (.model mtb: the case's vos_raw, the trim steps w0..w6 that benches/model_trim.sp measured at the
* same corner, every other parameter the model's own) in front.
* The whole buffer as the chip sees it (circuits/mitrimbuffer.spice, subcircuit mitrimbuffer: the clock
* pin's stock input cell, the logic in d_cosim, the stock core-rail buffers, with their estimated wire)
* with the model as its analog level.
.include "$ROOT/circuits/mitrimbuffer.spice"
.subckt mitrimbuffer_analog vdda vcore vss vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n
nmodel vdda vcore vss vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mtb
.ends mitrimbuffer_analog
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.param tramp=100u

* SUPPLIES AND INPUT
* VCORE ramps with VDDA; VIN comes from a bandgap that is up by mid-ramp, through 10 kOhm.
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tramp/2} 1.2)
rsrc vsrc vin 10k

* CLOCK PIN
* 1 MHz at the core rail's level with 5 ns edges, through 1 kOhm and 20 um of wire into the IP's clock
* pin, the stock input cell. The clock rises at 0.5 us + k us from the start (por holds the logic in
* reset meanwhile) and stops at DONE.
vck ck_src 0 pulse(0 {vcore} 0.5u 5n 5n 495n 1u)
rck ck_src clk 1k
cw_clk clk 0 5f

* BUFFER AND LOAD: 10 nF through 0.05 Ohm, the ADC's 60 kOhm, DONE into a stock input
xdut vdda vcore 0 vin vout clk done mitrimbuffer
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k
cdone done 0 5f

* END OF THE RUN, read back so that an aborted run is seen
vstop tstop 0 {tramp+1.3m}
rstop tstop 0 1meg
.save v(tstop) v(vdda) v(vcore) v(vin) v(vout) v(done)
+ v(xdut.xcore.t6) v(xdut.xcore.t5) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)
.tran 0.5u {tramp+1.3m} 0 2u
.control
* At DONE the clock stops low, as the port contract lets the user stop it, and its breakpoints go
* (first edge at 1 s); the run goes on to the end.
stop when v(done) > 0.6
run
if v(done)[length(time)-1] > 0.6 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vck[pulse] = [ 0 0 1 5n 5n 495n 2 ]
  resume
end
let n = length(time)
let tend = time[n-1]
let tend_us = tend*1e6
let tstop_us = v(tstop)[0]*1e6
echo "t_end_us = $&tend_us"
echo "t_stop_us = $&tstop_us"
* supply at 2.5 V
meas tran t25 when v(vdda)=2.5 rise=1
let t25_us = t25*1e6
echo "t_supply_us = $&t25_us"
* DONE: first rise through half the core rail, if it rose at all
let dmax = vecmax(v(done))
echo "done_max_v = $&dmax"
if dmax > 0.6
  meas tran t_done when v(done)=0.6 rise=1
  let t_done_us = t_done*1e6
  echo "t_done_us = $&t_done_us"
end
* output against input over the last 20 us (signed, mV)
let tw = tend - 20u
let e = v(vout) - v(vin)
meas tran e_end avg e from=$&tw to=$&tend
let e_mv = e_end*1e3
echo "vos_end_mv = $&e_mv"
* the trim lines at the end, at the stock buffers' outputs
let lv6 = v(xdut.xcore.t6)[n-1]
let lv5 = v(xdut.xcore.t5)[n-1]
let lv4 = v(xdut.xcore.t4)[n-1]
let lv3 = v(xdut.xcore.t3)[n-1]
let lv2 = v(xdut.xcore.t2)[n-1]
let lv1 = v(xdut.xcore.t1)[n-1]
let lv0 = v(xdut.xcore.t0)[n-1]
let vc_end = v(vcore)[n-1]
echo "t6_v = $&lv6"
echo "t5_v = $&lv5"
echo "t4_v = $&lv4"
echo "t3_v = $&lv3"
echo "t2_v = $&lv2"
echo "t1_v = $&lv1"
echo "t0_v = $&lv0"
echo "vcore_v = $&vc_end"
.endc
.end
