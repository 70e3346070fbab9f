* CLOCK AND STEP CONTROL OF THE WHOLE-BUFFER BENCHES
* CLK: 1 MHz in the event domain, into the logic; it rises at 0.5 us + k us (d_osc from phase 0,
* 1 ns) and reaches the logic 1 ns later through the gate. The port contract lets the user stop CLK
* once DONE is high; the benches do, with CLK gated by DONE, so that nothing switches after DONE (as
* in use). por clears DONE without a clock, so a recalibration would restart it.
vclk_f clk_f 0 0.5
aclk clk_f clk_free clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
adone [done] [done_d] done_in
.model done_in adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1n fall_delay=1n)
agate [clk_free ~done_d] clk clk_and
.model clk_and d_and(rise_delay=1n fall_delay=1n)

* STEP CONTROL (bench only, drives nothing but its 1 kOhm)
* d_cosim cannot take back a logic step. With the logic in Icarus, an analog step that has passed a
* clock edge and is then rejected ended the run with "time reversal"; in Verilator, which keeps no
* time, the logic counts the edges it took and the outputs that did not reach the circuit instead
* (benches/logic_edges.inc). Without step control the runs stopped a few nanoseconds after a decision
* edge ("timestep too small", start-up at tt and at slow, design notes). A 1 ns corner pair 20 ns
* before each rising edge, the only edge on which the logic's outputs move, restarts the analog step
* there, so the step that reaches the edge is about 10 ns: it is not rejected and the switching that
* follows starts from small steps. One pair a period: a second pair before each
* falling edge (where no output moves) doubled the run's time points and was not needed (design
* notes). The pairs are needed only where the logic's outputs can move, so benches/clock_run.inc
* switches this source between the pairs and a flat level with one corner every 40 us (20 us in
* the counted wait) (ngspice
* sets a source's next breakpoint only at its last one, so a flat level with no corner would leave
* the pairs unscheduled once switched back).
vbp bp 0 pwl(0 0 0.48u 0 40.48u 0) r=0.48u
rbp bp 0 1k
