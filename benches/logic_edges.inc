* CLOCK EDGES OF THE LOGIC IN VERILATOR
* Rising edges of CLK in its event history, against the logic's own count of the edges it took and
* its count of outputs that did not read back at the next edge (both leave the logic with DONE).
* edge_faults, their difference plus the outputs missed, is zero in a sound run; without DONE, or in
* an aborted run, the counts never left the logic and the figure is printed so that it fails. The
* bench defines dmax (DONE's largest value) and aborted before this.
.control
let nc = length(clk)
let ck = clk
let rises = (ck[1,nc-1] gt 0.75) & (ck[0,nc-2] lt 0.25)
let edges_bench = mean(rises)*(nc-1)
let edges_logic = 0
let k = 0
foreach b xdut.d_e0 xdut.d_e1 xdut.d_e2 xdut.d_e3 xdut.d_e4 xdut.d_e5 xdut.d_e6 xdut.d_e7 xdut.d_e8 xdut.d_e9 xdut.d_e10 xdut.d_e11
  let bv = $b
  let edges_logic = edges_logic + bv[length(bv)-1]*2^k
  let k = k + 1
end
let missed = 0
let k = 0
foreach b xdut.d_m0 xdut.d_m1 xdut.d_m2 xdut.d_m3
  let bv = $b
  let missed = missed + bv[length(bv)-1]*2^k
  let k = k + 1
end
echo "clk_edges_bench = $&edges_bench"
echo "clk_edges_logic = $&edges_logic"
echo "outputs_missed = $&missed"
let edge_faults = abs(edges_bench - edges_logic) + missed
if dmax < 0.6 | aborted > 0
  let edge_faults = 999
end
echo "edge_faults = $&edge_faults"
.endc
