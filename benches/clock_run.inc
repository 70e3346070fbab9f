* RUN OF THE WHOLE-BUFFER BENCHES, with the step control of benches/clock.inc
* The 1 ns pairs stand before the clock edges only while the logic's outputs can move:
*   from 0 V until por_n rises: no pairs (the logic is held in reset, nothing it drives moves);
*   from por_n to the output's release (park falls): pairs (the search);
*   the counted wait: no pairs until 10 clocks before its end (READY_CLOCKS, 450, in rtl/sar_cal.sv),
*   then pairs again for DONE's edge;
*   after DONE: none (CLK is stopped).
* A wait shorter than 440 clocks would meet DONE's edge without its pair: the run may then stop with
* "time reversal", which voids it (it never passes silently).
* The deck gives vstop (v(tstop), the run's end) and saves v(tstop), v(done), v(xdut.por_n) and
* v(xdut.xan.park).
.control
stop when v(xdut.por_n) > 0.3
run
if v(xdut.por_n)[length(time)-1] > 0.3 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vbp[pwl] = [ 0 0 0.48u 0 0.481u 1 1.48u 0 ]
  stop when v(xdut.xan.park) < 1.0
  resume
end
if v(xdut.xan.park)[length(time)-1] < 1.0 & time[length(time)-1] < 0.999*v(tstop)[0]
  delete all
  alter @vbp[pwl] = [ 0 0 0.48u 0 20.48u 0 ]
  let t_pairs = time[length(time)-1] + 440u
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
