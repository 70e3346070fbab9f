* WHOLE BUFFER WITH ITS LOGIC IN VERILATOR
* mitrimbuffer_core with the logic compiled by Verilator (rtl/cal_logic_vl.sv, make verilator); the
* bench defines model cal_logic_vl with the path of the built library. Everything outside the logic
* is as in mitrimbuffer_core. The logic also reads its own outputs back from their event nodes and
* counts the clock edges it takes; both counts leave with DONE on event nodes d_e11..d_e0 and
* d_m3..d_m0, which the bench reads.
.subckt mitrimbuffer_core_vl vdda vcore vss vin vout clk done

xan vdda vcore vss vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog

* LOGIC
* One input vector (clk, rst_n, cmp, the eleven outputs read back) and one output vector (the eleven
* outputs, then the counts), element 0 the top bit of each.
* d_cosim with Verilator keeps no time: an analog step rejected after the logic took an edge cannot
* be seen by it, so the logic counts what it took and the bench compares.
alogic_in [por_n cmp] [d_rst_n d_cmp] cal_logic_in
alogic [clk d_rst_n d_cmp d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done
+  d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_m3 d_m2 d_m1 d_m0] cal_logic_vl
alogic_out [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done]
+ [l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_cal_n l_park_n l_cmp_ck l_done] cal_logic_out
.model cal_logic_in adc_bridge(in_low=0.45 in_high=0.65 rise_delay=0.1n fall_delay=0.1n)
.model cal_logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=20n t_fall=20n)

* OUTPUT DRIVERS ON THE CORE RAIL
xo_t6 t6 l_t6 vcore vss sg13g2_buf_1
xo_t5 t5 l_t5 vcore vss sg13g2_buf_1
xo_t4 t4 l_t4 vcore vss sg13g2_buf_1
xo_t3 t3 l_t3 vcore vss sg13g2_buf_1
xo_t2 t2 l_t2 vcore vss sg13g2_buf_1
xo_t1 t1 l_t1 vcore vss sg13g2_buf_1
xo_t0 t0 l_t0 vcore vss sg13g2_buf_1
xo_cal cal_n l_cal_n vcore vss sg13g2_buf_1
xo_park park_n l_park_n vcore vss sg13g2_buf_1
xo_ck cmp_ck l_cmp_ck vcore vss sg13g2_buf_1
xo_done done l_done vcore vss sg13g2_buf_1

* ESTIMATED LOADS, as in mitrimbuffer_core
cw_por_n por_n vss 5f
cw_cmp cmp vss 5f
cw_t6 t6 vss 20f
cw_t5 t5 vss 20f
cw_t4 t4 vss 20f
cw_t3 t3 vss 20f
cw_t2 t2 vss 20f
cw_t1 t1 vss 20f
cw_t0 t0 vss 20f
cw_cal cal_n vss 20f
cw_park park_n vss 20f
cw_ck cmp_ck vss 20f
.ends mitrimbuffer_core_vl
