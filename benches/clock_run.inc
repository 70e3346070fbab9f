* RUN OF THE WHOLE-BUFFER BENCHES, with the step control of benches/clock.inc
* The 1 ns pairs stand before the clock edges only where the logic's outputs can move:
*   from 0 V until por's checks are all good (all_ok): none (the logic is held in reset, nothing it
*   drives moves);
*   from all_ok to the first rise of cmp_ck: before every edge (por's timer and its release of
*   the shifters, the reset release, the settling wait and the first bit's wait);
*   then only where rtl/sar_cal.sv moves an output, every DECIDE_CLOCKS (32) clocks: the edge after
*   each rise of cmp_ck (cmp_ck falls, the bit is decided), the two after it (after the last bit, cal
*   and park are released there) and the edge before the next rise of cmp_ck;
*   in the counted wait: none until 30 clocks before its end (READY_CLOCKS, 450; the flat level's
*   next corner, up to 20 us later, brings the pairs back), then before every edge for DONE's;
*   after DONE: none (CLK is stopped).
* An edge that moves an output without its pair may stop the run ("timestep too small" a few
* nanoseconds later), which voids it: a change of the logic's timing shows as a failed run, never as
* a wrong figure, and the logic's own edge count (benches/logic_edges.inc) is held against CLK's.
* The deck gives vstop (v(tstop), the run's end) and saves v(tstop), v(done), v(xdut.xan.xpor.all_ok),
* v(xdut.cmp_ck) and v(xdut.xan.park).
.control
stop when v(xdut.xan.xpor.all_ok) > 1.5
run
if v(xdut.xan.xpor.all_ok)[length(time)-1] > 1.5 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vbp[pwl] = [ 0 0 0.48u 0 0.481u 1 1.48u 0 ]
  stop when v(xdut.cmp_ck) > 0.6
  resume
end
if v(xdut.cmp_ck)[length(time)-1] > 0.6 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
* the edge that raised cmp_ck (rising edges at 0.5 us + k us), and the pattern from the next one on,
* repeated every 32 us (the source's repeat starts at its third coefficient)
  let kc = floor((time[length(time)-1] - 0.5u)/1u)
  let ps = 0.48u + (kc + 1)*1u
  let p1 = ps + 1n
  let p2 = ps + 0.5u
  let p3 = ps + 1u
  let p4 = ps + 1u + 1n
  let p5 = ps + 1.5u
  let p6 = ps + 2u
  let p7 = ps + 2u + 1n
  let p8 = ps + 2.5u
  let p9 = ps + 31u
  let p10 = ps + 31u + 1n
  let p11 = ps + 31.5u
  let p12 = ps + 32u
  alter @vbp[pwl] = [ 0 0 $&ps 0 $&p1 1 $&p2 0 $&p3 0 $&p4 1 $&p5 0 $&p6 0 $&p7 1 $&p8 0 $&p9 0 $&p10 1 $&p11 0 $&p12 0 ]
  stop when v(xdut.xan.park) < 1.0
  resume
end
if v(xdut.xan.park)[length(time)-1] < 1.0 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vbp[pwl] = [ 0 0 0.48u 0 20.48u 0 ]
  let t_pairs = time[length(time)-1] + 420u
  stop when time > $&t_pairs
  resume
end
if time[length(time)-1] < 0.999*v(tstop)[0] & v(done)[length(time)-1] < 0.6
  delete all
  alter @vbp[pwl] = [ 0 0 0.48u 0 0.481u 1 1.48u 0 ]
  stop when v(done) > 0.6
  resume
end
* At DONE the clock stops (clock.inc): its breakpoints go, and the run goes on to the end.
if v(done)[length(time)-1] > 0.6 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vbp[pwl] = [ 0 0 1 0 ]
  resume
end
.endc
