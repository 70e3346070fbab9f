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

Every figure below is from the CI run on a clean clone of commit 0af95e4 (`.ci/run`, 2026-12-27, 4019 s
on 8 cores: `signoff run signoff/mitrimbuffer.toml`, then `signoff run signoff/ota.toml`), unless the
source column says otherwise. Corners: tt 3.3 V 27 C; slow ss 2.5 V -20 C (res, cap wcs); fast ff
3.6 V 85 C (res, cap bcs). "extracted OTA" means the OTA core simulated from its drawn layout's
extraction (build/layout/ota.gds, capacitance of the wiring included) with every other block from
its schematic; signoff prints such a row as "met on the schematic", since the other blocks have no
layout. Where a row runs seeds or ramps, the cell gives the range over them. Verdicts: SIGNOFF PASS
for mitrimbuffer and for ota; the four planted faults of mitrimbuffer and the OTA layout's one were
caught. What is not met or not built yet is in signoff/pending. The datasheet (doc/datasheet.md)
gives the same figures as min, typ and max.

| row | figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| buffer_tt, buffer, t_ready | startup.err_mv / t_ready_ms, 10 nF, nominal and seeds 1-2 at 100 us and 1 ms ramps | <= 1 mV / <= 1.2 ms | 0.004-0.102 / 0.772-0.853 | 0.017-0.076 / 0.731-0.802 | 0.013-0.120 / 0.750-0.819 | extracted OTA |
| vos_cal | cal.vos_abs_mv, 1 nF, seeds 1-2, 100 us and 1 ms ramps | <= 0.5 mV | 0.004-0.102 | 0.021-0.076 | 0.013-0.120 | extracted OTA |
| cal_edges, startup_edges, vin_late_edges (and _nominal) | clock edges the logic took twice or lost, plus outputs that did not reach the circuit, every whole-buffer run | 0 | 0 | 0 | 0 | extracted OTA, logic in Verilator |
| iq | cal.iq_ua, nominal (seeds 1-2: 50.1, 53.2) | <= 60 uA (tt) | 51.3 | 38.5-41.4 (seeds) | 66.1-69.3 (seeds) | extracted OTA |
| pm | loop.pm_deg, 1 nF / 10 nF | >= 50 deg | 63.7 / 68.7 | 64.5 / 73.3 | 62.9 / 65.8 | extracted OTA |
| pm_noload | loop.pm_noload_deg, ADC load removed, 1 nF / 10 nF | >= 50 deg | 61.8 / 62.0 | 61.8 / 62.6 | 61.7 / 62.0 | extracted OTA |
| ota_pm | otaloop.pm_deg, the drawn OTA alone, 1 nF / 10 nF | >= 50 deg | 63.6 / 68.7 | 62.7 / 70.3 | 64.1 / 66.6 | extracted OTA (signoff/ota.toml) |
| gain | gain.adc_db, 60 kOhm load (M13 at 15.5 / 7.4 / 26.7 uA) | >= 95 dB | 132.4 | 124.2 | 120.1 | extracted OTA |
| t_settle | step.t_settle_us, 0.2 V steps 1.1 V to 1.3 V and back, 10 nF (falling 63.0 / 56.6 / 59.3 us) | <= 800 us | 98.2 | 169.8 | 66.6 | extracted OTA |
| noise | noise.vn_uvrms, 1 Hz-1 kHz, 10 nF, .noise | <= 10 uVrms | 6.72 | 6.20 | 7.40 | extracted OTA |
| psrr (stretch) | psrr.psrr50_db | >= 60 dB | 91.6 | 93.9 | 86.2 | extracted OTA |
| slew (stretch) | step.slew_vus, the slower edge: rising, sustained, on the power-up charge (falling 0.2 V step: 10.5 / 8.7 / 11.9 mV/us; rising 0.2 V step with the boost: 15.6 / 12.7 / 19.5) | >= 10 mV/us | 6.0 | 4.4 | 8.2 | extracted OTA, missed |
| trim_step, trim_step_seeds | trim.step_max_mv, nominal and 10 seeds | <= 0.25 mV | 0.165-0.196 | 0.163-0.206 | 0.170-0.194 | extracted OTA |
| trim_range (stretch), vos_raw | trim.range_mv, nominal and 10 seeds; mismatch.vos_mv, sigma of 30 seeds | goal trim_cover >= 4 | 9.68-10.73; sigma 0.617 mV | 9.49-10.74 | 9.99-10.87 | extracted OTA; trim_cover 16.5 |
| trim_tempco | tempco.vos_max_mv, 27 C code held at -20 C and 85 C, 5 seeds | <= 0.5 mV | 0.046-0.073 | 0.023-0.089 | 0.040-0.073 | extracted OTA |
| iq_seeds | iqrun.iq_ua, 10 seeds (and slow's 10 for m13_floor) | <= 60 uA (tt) | 48.3-57.8 | 36.9-45.7 | | extracted OTA |
| m13_floor | iqrun.i_m13_ua, 10 seeds | >= 2 uA (slow) | 13.4-21.2 | 5.38-12.7 | | extracted OTA |
| bias_start | biasup.t_bias_us, 1 us / 1 ms ramps | <= 100 us | 1.77 / 0 | 1.86 / 0 | 1.72 / 0 | schematic (no OTA in it) |
| por_vcore | porvcore.vcore_release_v | 0.95-1.07 V | 1.019 | 1.021 | 1.017 | schematic (no OTA in it) |
| vin_late, vin_late_done | vinlate.vos_abs_mv / done, 1 nF, VIN rising from 300 us after VDDA, nominal | <= 0.5 mV / 1 (tt) | 0.0372 / 1 | 0.0169 / 1 | 0.0522 / 1 | extracted OTA; slow and fast: make vin-late at e85216f (sweeps/vin-late.txt) |
| supply_step_por, supply_step | supplystep.por_fires / dev_mv, 10 nF, VDDA 2.5 <-> 3.6 V, 1 us and 10 us edges | 0 / <= 2 mV | 0 / 1.31 | 0 / 1.47 | 0 / 1.23 | extracted OTA |
| cmp_referred | cmpoff.vos_in_uv, seeds 1-2 | <= 50 uV | 0.0011-0.0037 | 0.0011-0.0035 | 0.0015-0.0076 | extracted OTA |
| model_settle | model.settle_err_pct, the 0.2 V steps at 10 nF (rising 106.60 against 98.16 us, falling 65.32 against 61.84 us) | <= 15 % (tt) | 8.60 | | | model against the extracted OTA |
| logic_bench, logic_reset_x | logic.failures (seven raw offsets around the model, and the reset test) / logic.reset_unknowns | 0 / 0 (tt) | 0 / 0 | | | model with the RTL in Icarus; RTL |
| flow_violations, flow_setup, flow_hold | flow.violations / setup_slack_ns / hold_slack_ns, worst of slow and fast, 5 % derate | 0 / >= 0 / >= 0 | 0 / 798.6 / 0.100 | | | the logic routed by the stock OpenROAD flow |

Not met, or not built yet, each with its reason in signoff/pending: the slew stretch row (4.4-8.2
mV/us sustained, against 10; the slew-rate enhancer of the later work is not built yet); the
power-down mode of the later work; the clock pin in the whole-buffer runs on transistors, which take
the clock in the logic's event domain (the pin is in the IP's netlist and the bench around the model
drives it); CI's time (below). Crossed corners (slow-cold, fast-hot at 2.5 V, passives against
transistors) are in sweeps/crossings.txt, from the schematic OTA with its estimated wire loads
(commit e2cc82e). The OTA core: DRC zero violations, LVS matched, 25,908 um^2 (layout/README.md,
doc/ota_layout.png).

### CI's time

CI of 0af95e4 took 4019 s on 8 cores, and its processes used 473 CPU-minutes in all (the shell's
children, builds and layout included: 470.4 user, 2.3 system). By run folder (scripts/ci_minutes.py:
each run's wall time, which is its CPU time only while every worker has a core of its own), its
simulation took 472.5 minutes, the planted faults' runs included, against the 200 aimed at. The
logic bench, one command running its seven model cases in turn, took 22.5 minutes, and the longest
ngspice run 11.8 minutes (start-up at slow), against 10 (signoff/pending, ci_time).

| runs of | runs | CPU-minutes | longest run, minutes |
|---|---|---|---|
| mitrimbuffer/spec/startup | 15 | 108.5 | 11.8 (slow_tramp_100u_sample_1) |
| mitrimbuffer/spec/cal | 13 | 86.1 | 10.7 (slow_tramp_100u_sample_1) |
| mitrimbuffer/spec/trim | 33 | 52.4 | 2.1 (slow) |
| mitrimbuffer/spec/tempco | 15 | 37.4 | 2.7 (slow_sample_2) |
| mitrimbuffer/spec/iqrun | 20 | 26.1 | 1.8 (slow_sample_2) |
| mitrimbuffer/spec/logic | 1 | 22.5 | 22.5 (tt) |
| mitrimbuffer/spec/loop | 6 | 21.0 | 5.7 (slow_cload_1n) |
| mitrimbuffer/spec/mismatch | 30 | 16.0 | 0.6 (tt_sample_17) |
| mitrimbuffer/spec/step | 3 | 10.2 | 5.2 (slow) |
| mitrimbuffer/spec/noise | 3 | 10.0 | 5.4 (slow) |
| mitrimbuffer/spec/psrr | 3 | 9.8 | 5.5 (slow) |
| mitrimbuffer/spec/gain | 3 | 9.7 | 5.3 (slow) |
| mitrimbuffer/faults/m14_sized_for_15ua/run/spec/gain | 3 | 9.6 | 4.1 (fast) |
| ota/spec/otaloop | 6 | 8.8 | 1.8 (slow_cload_1n) |
| mitrimbuffer/spec/supplystep | 3 | 8.8 | 4.7 (slow) |
| mitrimbuffer/spec/model | 1 | 8.6 | 8.6 (tt) |
| mitrimbuffer/spec/biasup | 6 | 8.2 | 2.1 (slow_tramp_1m) |
| mitrimbuffer/faults/trimdac_bit5_half_weight/run/spec/trim | 3 | 4.2 | 1.7 (slow) |
| mitrimbuffer/spec/vinlate | 1 | 4.2 | 4.2 (tt) |
| mitrimbuffer/faults/comparator_inputs_swapped/run/spec/startup | 1 | 3.4 | 3.4 (tt) |
| mitrimbuffer/spec/cmpoff | 6 | 3.3 | 0.6 (slow_sample_1) |
| mitrimbuffer/spec/porvcore | 3 | 1.9 | 0.7 (slow) |
| mitrimbuffer/spec/flow | 1 | 1.8 | 1.8 (tt) |
| ota/faults | 1 | 0.0 | 0.0 (ota_layout_pair_rows_alike) |
| mitrimbuffer/faults | 1 | 0.0 | 0.0 (reset_needs_clock) |
| all | 181 | 472.5 | 22.5 (mitrimbuffer/spec/logic/tt) |

## Port contract

| pin | direction | what |
|---|---|---|
| vdda, vss | supply | 2.5 V to 3.6 V |
| vcore | supply | 1.08 V to 1.32 V, the logic's rail |
| vin | input | the 1.2 V reference, 10 kOhm source; 2 pF inside; followed from 1.1 V to 1.3 V (row t_settle) |
| vout | output | to the off-chip 1 nF to 10 nF (with its series resistance) and the ADC |
| clk | input | 1 MHz on VCORE, into a stock input cell (sg13g2_buf_1). **It must run whenever DONE is low.** It may stop once DONE is high |
| done | output | high once the offset is trimmed and VOUT has had its counted time to settle |

por watches VDDA, VCORE, VIN, the bias and the input stage's headroom. When any of them is lost it parks
the output, clears DONE at once without a clock (the logic's reset is asynchronous on assertion and
released on the second clock edge), and the whole calibration runs again when it returns. A user
who stops CLK after DONE must therefore let it run again while DONE is low: gating CLK with DONE
does exactly that (`make clock-gated`).

VIN may arrive after the rails. por holds the logic in reset and the output parked until VIN passes
its VIN-good threshold (0.99 V to 1.07 V over the corners), then runs its timer (50 us at tt, shorter
at the fast corner and longer at the slow one, since it follows the bias current); VIN falling
below 0.89 V to 0.99 V re-asserts reset, and the calibration runs again when VIN returns. VIN must
have reached its final value by the end of the timer, as a bandgap rising in 50 us does (row
vin_late: VIN arriving 300 us after VDDA). Steps of VDDA inside 2.5 V to 3.6 V with edges of 1 us or
slower are not a power-up: por holds (row supply_step_por), and VOUT moves 1.5 mV at most (row
supply_step).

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
                     # pending list, and the minutes of each bench (see "CI's time" above)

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
