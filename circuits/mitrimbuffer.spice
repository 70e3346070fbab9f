* WHOLE BUFFER WITH ITS CALIBRATION LOGIC
* The logic runs in Icarus through d_cosim (model cal_logic, defined by the bench with the path of the
* built image). Its outputs leave through stock core-rail buffers on vcore, so they carry the rail's
* real levels and edges, and go dark with it. mitrimbuffer is the IP as the chip sees it, its clock
* pin a stock input cell. mitrimbuffer_core is the same without that cell, its clk an event-domain
* node straight into the logic: the long whole-buffer benches (startup, cal and the sweeps) run it,
* since the cell's two analog edges a period made such a run eight to nine times longer (design
* notes).
.subckt mitrimbuffer vdda vcore vss vin vout clk done

* CLOCK PIN
* The stock input cell on the core rail, loaded by the logic's clock pins and 50 um of wire. Its
* output enters the logic through one threshold at half the rail, as a cell's input has: a band
* would make each edge 0-X-1, two edges to the logic.
xi_clk clk_c clk vcore vss sg13g2_buf_1
cw_clk_c clk_c vss 20f
aclk_in [clk_c] [d_clk] cal_logic_clk
.model cal_logic_clk adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=0.1n fall_delay=0.1n)
xcore vdda vcore vss vin vout d_clk done mitrimbuffer_core
.ends mitrimbuffer

* THE SAME WITHOUT THE CLOCK PIN'S CELL, CLK IN THE LOGIC'S EVENT DOMAIN
.subckt mitrimbuffer_core vdda vcore vss vin vout clk done

xan vdda vcore vss vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog

* LOGIC
alogic_in [por_n cmp] [d_rst_n d_cmp] cal_logic_in
alogic [clk d_rst_n d_cmp] [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done] cal_logic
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

* ESTIMATED LOADS
* Logic inputs: a stock cell's input and 20 um of wire.
cw_por_n por_n vss 5f
cw_cmp cmp vss 5f
* Control lines from the logic to the analog level: about 200 um of wire each. They also slow the
* drivers' few-ps edges, which with the 20 ns bridge ramp got the solver past the logic's edges
* (see the design notes).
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
.ends mitrimbuffer_core
