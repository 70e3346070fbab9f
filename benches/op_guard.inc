* OPERATING POINT BY POWER-UP
* Every analysis that follows starts from the state that the buffer reaches 1 ms after its sources
* are applied (100 ns steps, no gmin or source stepping): por's 50 us timer runs out, the follower
* charges its load and settles. Plain gmin and source stepping fail at slow, and ngspice's default
* 10 us fallback stops with por still asserted and the output parked.
* The guard then checks that the follower holds VOUT within 10 mV of VIN; the bench prints a
* failing value instead of a figure of a wrong state when op1.opbad is set.
.control
optran 0 0 0 100n 1m 0
op
let opbad = 0
if abs(v(vout)-v(vin)) > 10m
  let opbad = 1
end
.endc
