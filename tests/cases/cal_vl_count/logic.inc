* THE LOGIC ALONE IN VERILATOR, CLOCK GATED BY DONE AS IN THE WHOLE-BUFFER BENCHES
* The deck that includes this sets .param cmp_level (0 or 1.2). Reset is released at 3 us, so DONE
* rises on the 713th rising edge of CLK (2 to leave reset, 32 to settle, 7 x 32 decisions, 2 to
* close the loop, 450 to ready, and the three in reset).
vclk_f clk_f 0 0.5
aclk clk_f clk_free clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
agate [clk_free ~done] clk clk_and
.model clk_and d_and(rise_delay=1n fall_delay=1n)
vrst rst_s 0 pwl(0 0 3u 0 3.01u 1.2)
rrst rst_s por_n 1k
crst por_n 0 5f
vcmp cmp_s 0 {cmp_level}
rcmp cmp_s cmp 1k
ccmp cmp 0 5f
ain [por_n cmp] [d_rst_n d_cmp] inb
.model inb adc_bridge(in_low=0.45 in_high=0.65 rise_delay=0.1n fall_delay=0.1n)
alogic [clk d_rst_n d_cmp d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck done]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck done
+  d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_m3 d_m2 d_m1 d_m0] cal_logic_vl
.model cal_logic_vl d_cosim simulation="../../../build/verilator/cal_logic_vl.so"
.tran 0.1u 800u 0 1u
.control
run
let nc = length(clk)
let ck = clk
let rises = (ck[1,nc-1] gt 0.75) & (ck[0,nc-2] lt 0.25)
let edges_bench = mean(rises)*(nc-1)
let edges_logic = 0
let k = 0
foreach b d_e0 d_e1 d_e2 d_e3 d_e4 d_e5 d_e6 d_e7 d_e8 d_e9 d_e10 d_e11
  let bv = $b
  let edges_logic = edges_logic + bv[length(bv)-1]*2^k
  let k = k + 1
end
let missed = 0
let k = 0
foreach b d_m0 d_m1 d_m2 d_m3
  let bv = $b
  let missed = missed + bv[length(bv)-1]*2^k
  let k = k + 1
end
* trim_lv as the logic sends it, bit 6 inverted
let code = 0
let k = 0
foreach b d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6
  let bv = $b
  let code = code + bv[length(bv)-1]*2^k
  let k = k + 1
end
let dn = done
let done_last = dn[length(dn)-1]
echo "clk_edges_bench = $&edges_bench"
echo "clk_edges_logic = $&edges_logic"
echo "outputs_missed = $&missed"
echo "trim_lv = $&code"
echo "done = $&done_last"
.endc
.end
