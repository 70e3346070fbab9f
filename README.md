# mitrimbuffer

A self-calibrating 1.2 V reference buffer for a wearable biopotential chip, in IHP SG13G2. It copies
the chip's 1.2 V reference (VIN, a bandgap with 10 kOhm source impedance) onto an off-chip capacitor
of 1 nF to 10 nF that feeds the ADC, from a coin-cell rail VDDA of 2.5 V to 3.6 V, -20 C to 85 C.
At power-up it measures its own offset with a StrongARM comparator, trims it with a 7-bit current
DAC under a SystemVerilog SAR on the 1.2 V core rail (VCORE), closes its loop, raises DONE and
stops its comparator clock. Devices: sg13_hv MOS, cap_cmim and rppd; logic: stock sg13g2 cells.

## Block diagram

```
 VDDA 2.5-3.6 V                                                      VCORE 1.2 V
 +--------+ bias  +-------------------------------+
 |  bias  |------>|  ota  (three stages, ASMIHF)  |  out
 | cgm +  |       |  inp <- VIN (2 pF filter)     |----------+--> VOUT --0.05R--||-- 1..10 nF
 | start  |  +--->|  inn <- inmux                 |          |                  ADC 60 kOhm
 +---+----+  |    |  trimp/trimn   park   n2  vref_cal       |
     |       |    +------------------^-----+----+-+          |
     |  +----+----+                  |     |    |            |
     |  | trimdac |           +------+-----v----v-+   +------v-------+
     |  |  7 bit  |           | comparator        |   | inmux        |
     |  +----^----+           | StrongARM + SR    |   | inn <- out   |  run
     |       |                +--^-----------+----+   | inn <- VIN   |  calibrate
     |       |                   | ck        | q      +------^-------+
 +---v---+ +-+-------------------+----+ +----v----+          |
 |  por  | | levelup (VCORE -> VDDA)   | | leveldn |          |
 +---+---+ +-^-----------------------^-+ +----+----+          |
     |       | trim[6:0]    park, cal|  cmp   |               |
     |       |  cmp_ck               +--------+---------------+
     |     +-+----------------------------------+
     +---->|  sar_cal.sv  (stock cells, VCORE)  |<-- CLK 1 MHz
  por_n    |                                    |--> DONE
           +------------------------------------+
```

## Results

**Not renewed yet.** The table below is from the CI of 72691c2, before this round's changes (por's
VIN-good term and its VIN follower compensated to VDDA, the OTA's mirror bias filtered against fast
supply edges, the comparator's referred offset taken from a held DC point, the whole-buffer benches
with the logic in Verilator, the loop without the ADC load). The CI of c3644b4 (`.ci/run` on a clean
clone, 2026-12-26) did not pass: the step bench's sustained-slew step takes VIN from 1.2 V to 0.4 V,
below por's new VIN-good threshold, so por parks the output in the middle of the run; at tt the run
took 21 minutes and printed t_settle 93 us with a falling "slew" of 0.99 mV/us (the parked output
drained by the ADC load), at fast a slew measure found no crossing and voided the run, and at slow
the run gave no figures within signoff's 30-minute limit (signoff/pending, step_bench). The figures of this round
measured bench by bench are in design/notes.md, each with its command and corner; those of that CI
run (whole-buffer runs, loop, gain, noise) are quoted in the review table (doc/design_review.rst,
fifth round).

Every figure below is from the CI run on a clean clone of commit 72691c2 (`.ci/run`, 2026-12-25,
3822 s on 8 cores with other simulations on the machine for most of it: `signoff run
signoff/mitrimbuffer.toml`, then `signoff run signoff/ota.toml`), unless the run column says
otherwise. The CI of 5334dd5 (the same benches; 4422 s, two other simulations on the machine
throughout) gave every row the same values and the same verdicts. Corners: tt 3.3 V 27 C; slow ss 2.5 V -20 C (res, cap wcs); fast ff 3.6 V 85 C (res,
cap bcs). "extracted OTA" means the OTA core simulated from its drawn layout's extraction
(build/layout/ota.gds, capacitance of the wiring included) with every other block from its
schematic; signoff prints such a row as "met on the schematic", since the other blocks have no
layout. Where a row runs seeds or ramps, the cell gives the range over them. Verdicts:
mitrimbuffer SIGNOFF OPEN (all that fails is in signoff/pending; the four planted faults caught),
ota SIGNOFF PASS. The datasheet (doc/datasheet.md) gives the same figures as min, typ and max.

| row | figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| buffer_tt, buffer, t_ready | startup.err_mv / t_ready_ms, 10 nF, nominal and seeds 1-2 at 100 us and 1 ms ramps | <= 1 mV / <= 1.2 ms | 0.037-0.134 / 0.798-0.860 | 0.017-0.073 / 0.737-0.806 | 0.040-0.113 / 0.764-0.825 | extracted OTA |
| vos_cal | cal.vos_abs_mv, 1 nF, seeds 1-2, 100 us and 1 ms ramps | <= 0.5 mV | 0.037-0.134 | 0.019-0.073 | 0.040-0.113 (3 of 4 runs; pending, tool: see below) | extracted OTA |
| iq | cal.iq_ua, nominal (seeds 1-2: 50.0, 54.6) | <= 60 uA (tt) | 51.3 | 38.3-42.7 (seeds) | 66.1-70.8 (seeds) | extracted OTA |
| pm | loop.pm_deg, 1 nF / 10 nF | >= 50 deg | 63.7 / 68.7 | 64.5 / 73.3 | 62.8 / 65.8 | extracted OTA |
| ota_pm | otaloop.pm_deg, the drawn OTA alone, 1 nF / 10 nF | >= 50 deg | 63.5 / 68.6 | 62.7 / 70.3 | 64.0 / 66.6 | extracted OTA (signoff/ota.toml) |
| gain | gain.adc_db, 60 kOhm load (M13 at 15.5 / 7.4 / 26.7 uA) | >= 95 dB | 132.4 | 124.2 | 120.1 | extracted OTA |
| t_settle | step.t_settle_us, 0.2 V steps, 10 nF | <= 800 us | 93.0 | 150.7 | 64.7 | extracted OTA |
| noise | noise.vn_uvrms, 1 Hz-1 kHz, 10 nF, .noise | <= 10 uVrms | 6.72 | 6.20 | 7.40 | extracted OTA |
| psrr (stretch) | psrr.psrr50_db | >= 60 dB | 91.6 | 93.8 | 86.2 | extracted OTA |
| slew (stretch) | step.slew_vus, sustained (boost apart: 10.3 / 8.7 / 11.5 mV/us) | >= 10 mV/us | 5.6 | 4.1 | 7.8 | extracted OTA, missed |
| trim_step, trim_step_seeds | trim.step_max_mv, nominal and 10 seeds | <= 0.25 mV | 0.158-0.204 | 0.156-0.210 | 0.163-0.201 | extracted OTA |
| trim_range (stretch), vos_raw | trim.range_mv; mismatch.vos_mv sigma of 30 seeds | goal trim_cover >= 4 | 9.68-10.69; sigma 0.514 mV | 9.48-10.70 | 9.99-10.84 | trim_cover 19.8 |
| trim_tempco | tempco.vos_max_mv, 27 C code held at -20 C and 85 C, 5 seeds | <= 0.5 mV | 0.011-0.058 | 0.025-0.074 | 0.014-0.051 | extracted OTA |
| iq_seeds | iqrun.iq_ua, 10 seeds (and slow's 10 for m13_floor) | <= 60 uA (tt) | 47.3-58.5 | 36.1-46.4 | | extracted OTA |
| m13_floor | iqrun.i_m13_ua, 10 seeds | >= 2 uA (slow) | 12.1-22.1 | 4.26-13.5 | | extracted OTA |
| bias_start | biasup.t_bias_us, 1 us / 1 ms ramps | <= 100 us | 1.83 / 0 | 1.93 / 0 | 1.79 / 0 | schematic (no OTA in it) |
| por_vcore | porvcore.vcore_release_v | 0.95-1.07 V | 1.019 | 1.021 | 1.017 | schematic (no OTA in it) |
| vin_late, vin_late_done | vinlate.vos_abs_mv / done, 1 nF, VIN rising from 300 us after VDDA, nominal | <= 0.5 mV / 1 (tt) | 0.037 / 1 | 0.017 / 1 | 0.052 / 1 | extracted OTA; `signoff sim` of b151e28 (slow and fast: make vin-late, sweeps/vin-late.txt) |
| supply_step_por, supply_step | supplystep.por_fires / dev_mv, 10 nF, VDDA 2.5 <-> 3.6 V, 1 us and 10 us edges | 0 / <= 2 mV | 0 / 4.27 | 0 / 4.62 | 0 / 4.02 | extracted OTA; `signoff sim` of b151e28; supply_step pending |
| cmp_referred | cmpoff.vos_in_uv, seeds 1-2 | <= 50 uV | 0.002-0.003 | 222.8 (seed 1); seed 2 stopped | 0.002-0.006 | extracted OTA; pending, see below |
| model_settle | model.settle_err_pct, the 0.2 V steps at 10 nF (falling 68.01 against 62.73 us, rising 96.59 against 93.03 us) | <= 15 % (tt) | 8.41 | | | model against the extracted OTA |
| logic_bench, logic_reset_x | logic.failures (seven raw offsets around the model, and the reset test) / logic.reset_unknowns | 0 / 0 (tt) | 0 / 0 | | | model with the RTL in Icarus; RTL |
| flow_violations, flow_setup, flow_hold | flow.violations / setup_slack_ns / hold_slack_ns, worst of slow and fast, 5 % derate | 0 / >= 0 / >= 0 | 0 / 798.6 / 0.100 | | | the logic routed by the stock OpenROAD flow |

Not met or not run, each with its reason in signoff/pending: cmp_referred (at slow the bench's
servo left n2 off vref_cal, so the gain to n2 read 37 dB and the referred offset 222.8 uV; seed 2
stopped in its operating point; tool: the comparator's transient stalls, tests/cases/cmpoff_stall);
vos_cal at fast, 1 ms ramp, seed 2 (tool: d_cosim's Icarus shim reports "time reversal" at a clock
edge and signoff voids the run, which printed 0.1125 mV; tests/cases/cal_reversal); the slew
stretch row; the clock pin in the whole-buffer runs on transistors, which take the clock in the
logic's event domain (the pin is in the IP's netlist and the bench around the model drives it);
CI's time, 64 minutes against the 25 aimed at (design review T7). supply_step: VOUT moves 4.0-4.6 mV on a 1 us
VDDA edge with por held, because M14's gate lags the edge (design notes). Crossed corners
(slow-cold, fast-hot at 2.5 V, passives against transistors) are in sweeps/crossings.txt, from the
schematic OTA with its estimated wire loads (commit e2cc82e). The OTA core: DRC zero violations,
LVS 56 devices and 12 ports matched, 22,043 um^2, LU.b worst 16.26 um from a tie (layout/README.md,
doc/ota_layout.png).

## Port contract

| pin | direction | what |
|---|---|---|
| vdda, vss | supply | 2.5 V to 3.6 V |
| vcore | supply | 1.08 V to 1.32 V, the logic's rail |
| vin | input | the 1.2 V reference, 10 kOhm source; 2 pF inside |
| vout | output | to the off-chip 1 nF to 10 nF (with its series resistance) and the ADC |
| clk | input | 1 MHz on VCORE, into a stock input cell (sg13g2_buf_1). **It must run whenever DONE is low.** It may stop once DONE is high |
| done | output | high once the offset is trimmed and VOUT has had its counted time to settle |

por watches VDDA, VCORE, VIN, the bias and the input stage's headroom. When any of them is lost it parks
the output, clears DONE at once without a clock (the logic's reset is asynchronous on assertion and
released on the second clock edge), and the whole calibration runs again when it returns. A user
who stops CLK after DONE must therefore let it run again while DONE is low: gating CLK with DONE
does exactly that (`make clock-gated`).

VIN may arrive after the rails. por holds the logic in reset and the output parked until VIN passes
its VIN-good threshold (0.99 V to 1.07 V over the corners), then runs its 50 us timer; VIN falling
below 0.89 V to 0.99 V re-asserts reset, and the calibration runs again when VIN returns. VIN must
have reached its final value by the end of the timer, as a bandgap rising in 50 us does (row
vin_late: VIN arriving 300 us after VDDA). Steps of VDDA inside 2.5 V to 3.6 V with edges of 1 us or
slower are not a power-up: por holds (row supply_step_por), and VOUT moves up to 4.6 mV for about
15 us on a 1 us edge (row supply_step, 2 mV, pending).

## Use

The datasheet is doc/datasheet.md, with its plots in doc/plots.

Needs: ngspice 45 with d_cosim, Icarus Verilog's libvvp (ivlng) and the vlnggen script, Icarus
Verilog 13, Verilator 5 (the whole-buffer benches run the logic in it), OpenVAF (the model), OpenROAD-flow-scripts with Yosys and OpenROAD (the logic's flow, under `$FLOW_HOME`), the IHP
SG13G2 kit under `$PDK_ROOT`, Magic and Netgen (for the sign-off's extraction and LVS), Python 3 with
venv (the Makefile installs pytest, klayout, psutil and matplotlib from PyPI into build/venv), and `signoff`, the
project's sign-off tool. The
last line that `signoff run` prints is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending.

    make startup     # the main job: one run of the whole buffer powering up and calibrating with its
                     # logic, tt, 10 nF; it prints its figures and how long it took
    make test        # the project's own tests: the SAR's self-check, the reset test in Icarus,
                     # the tests of scripts/op_nodes.py, scripts/rulecheck.py,
                     # scripts/datasheet_plots.py, benches/devices.py, benches/model.py and
                     # benches/logic.py
    make model       # the Verilog-A model for ngspice (build/model/mitrimbuffer.osdi)
    make verilator   # the logic as a Verilator library for d_cosim (build/verilator/cal_logic_vl.so)
    make verilator-check  # that library alone against known answers (tests/cases/cal_vl_count)
    make flow        # the logic through the stock OpenROAD flow, slow and fast, 5 % derate
    make layout      # the OTA core's GDS (build/layout/ota.gds) and its LU.b and wide-metal checks
    make datasheet-plots RUN=build/signoff/mitrimbuffer
                     # doc/plots/*.png from the curves that startup, loop, trim and step write into
                     # their run folders (typical corner), each plot naming its run
    make signoff     # signoff run signoff/mitrimbuffer.toml: every row at every corner
    .ci/run          # what CI runs: build, tests, the layout, sign-off of each configuration, the
                     # pending list (64 minutes on 8 cores for commit 72691c2; 25 are aimed at,
                     # see the review table, T7)

Longer recorded runs, not in CI, whose results are kept in sweeps/*.txt and quoted in the review
table: `make vcore-late`, `make vcore-dip`, `make vcore-window`, `make clock-gated`, `make
half-wait`, `make model-cal` (the calibration on the model over 301 raw offsets,
sweeps/model-cal.txt), and `make crossings` (each block's shortest bench at four crossed corners,
sweeps/crossings.txt).

## Files

| where | what |
|---|---|
| circuits/ | one block a file (bias, por, ota, trimdac, comparator, inmux, levelup, leveldn); mitrimbuffer_analog.spice, the analog level with its control ports; mitrimbuffer.spice, the whole buffer with its logic through d_cosim (mitrimbuffer, with the clock pin's input cell; mitrimbuffer_core, without it, for the long whole-buffer benches) |
| rtl/ | sar_cal.sv, the calibration sequence; cal_logic.sv, its wrapper for d_cosim |
| flow/ | the logic's stock OpenROAD flow (config.mk, constraint.sdc, run.sh) and its figures (figures.tcl) |
| benches/ | one ngspice deck a bench: the locked ones (loop, gain, step, noise, psrr, startup, cal, cmpoff, trim, mismatch, biasup), and the project's (iqrun, porvcore, tempco, and otaloop for the drawn core, run by otaloop.py); devices.py, which runs gain and iqrun with their device probes summed over the extracted fingers; run_mode.inc, op_guard.inc and op_nodes.inc (written by scripts/op_nodes.py), included by the small-signal benches; model.py, the model's command bench (model_trim.sp, model_out.sp, loop and iqrun give its parameters; model_step.sp runs its 0.2 V steps beside the transistors'); logic.py, the reset test and the self-checking bench around the model (logic_model.sp); clock.inc, the clock and step control of startup and cal |
| model/ | mitrimbuffer.va, the Verilog-A model of the analog level for OpenVAF (make model builds build/model/mitrimbuffer.osdi) |
| layout/ | the OTA core's layout script (make layout), its picture script and README (floorplan, figures); the picture is doc/ota_layout.png |
| sweeps/ | the recorded runs named above |
| signoff/ | the configurations (mitrimbuffer.toml; ota.toml, the drawn core alone), the equal copies of the locked limits, the pending list |
| tests/ | the SAR's self-check, the reset test (reset_tb.sv), the scripts' tests, planted faults (tests/faults), the logic bench's raw offsets (tests/cases/logic_offsets.txt) and kept simulator cases (tests/cases: cmpoff_stall, cal_reversal) |
| scripts/ | model_cal.py, the calibration on the model over many raw offsets (make model-cal, sweeps/model-cal.txt); op_nodes.py, which writes benches/op_nodes.inc from circuits/; rulecheck.py, LU.b and the wide-metal spacing on a GDS; datasheet_plots.py, the datasheet's plots (doc/plots) from a sign-off output folder |
| doc/ | the datasheet (datasheet.md), its plots (plots/, from scripts/datasheet_plots.py), the OTA's layout picture, the review table |
| design/notes.md | each design failure met: symptom, cause, fix |
| doc/design_review.rst | the review table: every finding of every review round, its fix, run and state |
