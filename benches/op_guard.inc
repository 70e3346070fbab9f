* OPERATING POINT BY POWER-UP
* The supplies and VIN's source ramp from 0 V in 20 us and the buffer runs for 600 us: por's 50 us
* timer runs out, the follower charges 10 nF at its slow corner's 4 mV/us and settles (the step
* bench's 150 us at slow). Steps of at most 100 ns: with 1 us steps the slow loop run stalled at
* 124 us (trouble at vin). Every net of the analog level then
* gets a nodeset at its last value (benches/op_nodes.inc, typed out by scripts/op_nodes.py), and
* the operating point is solved from there with the sources back at their DC values (reset also
* restores the bench's own .save lines). Without the
* nodesets the solution is not found at tt and fast (gmin, source stepping and the transient
* fallback all stall), and at slow it drops por back into reset, whose timer latch has two DC
* states; a transient operating point with the sources switched on at once stalls at tt and fast.
* The guard checks that the follower holds VOUT within 10 mV of VIN, first at the end of the
* power-up (a circuit that cannot hold its output, such as a planted fault, is not given to the
* operating-point search, where ngspice may stop on a NaN) and then at the operating point. Where it
* fails, the variable opbad is 1: the bench runs no analysis and prints a failing value instead of a
* figure of a wrong state.
.control
let vdd_dc = @vdd[dc]
let vcc_dc = @vcc[dc]
let vsrc_dc = @vsrc[dc]
alter @vdd[pwl] = [ 0 0 20u $&vdd_dc ]
alter @vcc[pwl] = [ 0 0 20u $&vcc_dc ]
alter @vsrc[pwl] = [ 0 0 20u $&vsrc_dc ]
save all
tran 1u 600u 0 100n
set opbad = 0
if abs(v(vout)[length(time)-1] - v(vin)[length(time)-1]) > 10m
  set opbad = 1
end
.endc
.include "$ROOT/benches/op_nodes.inc"
.control
delete all
reset
if $opbad = 0
  op
  if abs(v(vout)-v(vin)) > 10m
    set opbad = 1
  end
end
.endc
