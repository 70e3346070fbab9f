* OPERATING POINT BY POWER-UP
* The supplies and VIN's source ramp from 0 V in 20 us and the buffer runs for 300 us with its load
* capacitor (cl, every bench that includes this) at 1 nF: por's timer runs out, the follower
* charges 1 nF in tens of microseconds and settles. A capacitor does not enter the operating point,
* and at 10 nF the charge alone took 300 us at slow (4 mV/us), so the power-up ran 600 us. Steps of
* at most 100 ns: with 1 us steps the slow loop run stalled at 124 us (trouble at vin). Every net of
* the analog level then gets a nodeset at its last value (benches/op_nodes.inc, typed out by
* scripts/op_nodes.py), and the operating point is solved from there with the sources back at their
* DC values and cl set back to the bench's value (reset also restores the bench's own .save lines). Without the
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
let cl_c = @cl[capacitance]
set cl_bench = "$&cl_c"
alter @cl[capacitance] = 1n
save all
tran 1u 300u 0 100n
set opbad = 1
if abs(v(vout)[length(time)-1] - v(vin)[length(time)-1]) < 10m
  set opbad = 0
end
.endc
.include "$ROOT/benches/op_nodes.inc"
.control
delete all
reset
alter @cl[capacitance] = $cl_bench
* A failed solution leaves no vout, so the guard is passed only by a check that reads one.
if $opbad = 0
  set opbad = 1
  op
  if abs(v(vout)-v(vin)) < 10m
    set opbad = 0
  end
end
if $opbad > 0
  echo "op_guard: no operating point held, failing values follow"
end
.endc
