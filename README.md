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

All figures below are from the schematic with the kit's models. The OTA core is now drawn for the
present netlist (layout/README.md: DRC and LVS clean, ota_pm met extracted at tt, slow and fast), and
the sign-off simulates its extraction in every bench that holds it; the rows below were not rerun on
it. Corners: tt 3.3 V 27 C;
slow ss 2.5 V -20 C; fast ff 3.6 V 85 C. The present blocks were put together on 2026-12-25. "CI" is the
finished items of the CI run on a clean clone of commit 89debe9 (`.ci/run`, `signoff run
signoff/mitrimbuffer.toml`), which had not finished when these lines were written; the bias block's
core and output devices were made four times larger after that commit (same nominal currents, half
the mismatch), so those figures are of the smaller bias. "sim" is a single `signoff sim
signoff/mitrimbuffer.toml BENCH --corner C` run (nominal devices unless seeds are named); "sim, 4x
bias" is one of the present commit. A blank is a figure not yet read from a run of the present blocks.

| row | figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|---|
| buffer_tt, buffer | startup.err_mv, 10 nF, whole buffer with its logic | <= 1 mV | 0.037 | | 0.052 | CI |
| t_ready | startup.t_ready_ms (nominal here; the row runs 2 seeds x 100 us and 1 ms ramps) | <= 1.2 ms | 0.80 | | 0.77 | CI |
| pm | loop.pm_deg, 1 nF / 10 nF | >= 50 deg | 66.5 / 68.8 | 67.2 / 73.4 | 65.6 / 65.8 | CI |
| gain | gain.adc_db, 60 kOhm load | >= 95 dB | | 124.3 | | sim |
| vos_cal | cal.vos_abs_mv, 1 nF, seeds 1-2, 100 us and 1 ms ramps | <= 0.5 mV | 0.022-0.062 | 0.028 (1 of 4 read) | 0.015-0.103 (100 us) | CI |
| iq | cal.iq_ua; seeds 1-2 at tt for the spread | <= 60 uA | 47.0, 58.9 (seeds) | | | CI |
| iq_seeds | iqrun.iq_ua, seeds 1-10 (nominal 51.3) | <= 60 uA | 47.9-59.6 | | | sim, 4x bias |
| bias_start | biasup.t_bias_us, 1 us / 1 ms ramps | <= 100 us | | 1.92 / 0 | | sim, 4x bias |
| trim_step | trim.step_max_mv | <= 0.25 mV | 0.164 | | | sim |
| trim_tempco | tempco.vos_max_mv, 27 C code held at -20 C and 85 C | <= 0.5 mV | 0.040 | | | sim |
| por_vcore | porvcore.vcore_release_v | 0.95-1.07 V | 1.019 | 1.022 | 1.017 | sim, before the OTA and DAC of this commit (the bench holds neither) |
| cmp_referred | cmpoff.vos_in_uv | <= 50 uV | | | | pending (tool): the comparator's transient stops at a decision |
| model_settle, logic_bench, logic_reset_x, flow_* | | | | | | not built |

Rows not in the table (vos_cal, t_settle, noise, psrr, slew, bias_start, vos_raw, trim_range,
trim_step_seeds, m13_floor) have no figure from the present blocks yet: their runs are part of the
unfinished CI run. The last finished CI run (first cut, 46 minutes) and single runs of this
session's intermediate steps are in the review table and the design notes.

## Port contract

| pin | direction | what |
|---|---|---|
| vdda, vss | supply | 2.5 V to 3.6 V |
| vcore | supply | 1.08 V to 1.32 V, the logic's rail |
| vin | input | the 1.2 V reference, 10 kOhm source; 2 pF inside |
| vout | output | to the off-chip 1 nF to 10 nF (with its series resistance) and the ADC |
| clk | input | 1 MHz. **It must run whenever DONE is low.** It may stop once DONE is high |
| done | output | high once the offset is trimmed and VOUT has had its counted time to settle |

por watches VDDA, VCORE, the bias and the input stage's headroom. When any of them is lost it parks
the output, clears DONE at once without a clock (the logic's reset is asynchronous on assertion and
released on the second clock edge), and the whole calibration runs again when it returns. A user
who stops CLK after DONE must therefore let it run again while DONE is low: gating CLK with DONE
does exactly that (`make clock-gated`).

## Use

Needs: ngspice 45 with d_cosim and Icarus Verilog's libvvp (ivlng), Icarus Verilog 13, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off tool. The
last line that `signoff run` prints is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending.

    make startup     # the main job: one run of the whole buffer powering up and calibrating with its
                     # logic, tt, 10 nF; it prints its figures and how long it took
    make test        # the project's own tests: the SAR's self-check, scripts/op_nodes.py's and
                     # scripts/rulecheck.py's tests
    make layout      # the OTA core's GDS (build/layout/ota.gds) and its LU.b and wide-metal checks
    make signoff     # signoff run signoff/mitrimbuffer.toml: every row at every corner
    .ci/run          # what CI runs: build, tests, sign-off of each configuration, the pending list
                     # (the first cut's run took 46 minutes on 8 cores; the run of the present
                     # blocks took longer than the 25 minutes aimed at, see the review table, T7)

Longer recorded runs, not in CI, whose results are kept in sweeps/*.txt and quoted in the review
table: `make vcore-late`, `make vcore-dip`, `make vcore-window`, `make clock-gated`, `make
half-wait`, and `make crossings` (each block's shortest bench at four crossed corners,
sweeps/crossings.txt).

## Files

| where | what |
|---|---|
| circuits/ | one block a file (bias, por, ota, trimdac, comparator, inmux, levelup, leveldn); mitrimbuffer_analog.spice, the analog level with its control ports; mitrimbuffer.spice, the whole buffer with its logic through d_cosim |
| rtl/ | sar_cal.sv, the calibration sequence; cal_logic.sv, its wrapper for d_cosim |
| benches/ | one ngspice deck a bench: the locked ones (loop, gain, step, noise, psrr, startup, cal, cmpoff, trim, mismatch, biasup), and the project's (iqrun, porvcore, tempco, and otaloop for the drawn core, run by otaloop.py); devices.py, which runs gain and iqrun with their device probes summed over the extracted fingers; run_mode.inc, op_guard.inc and op_nodes.inc (written by scripts/op_nodes.py), included by the small-signal benches |
| layout/ | the OTA core's layout script (make layout), its picture script and README (floorplan, figures); the picture is doc/ota_layout.png |
| sweeps/ | the recorded runs named above |
| signoff/ | the configurations (mitrimbuffer.toml; ota.toml, the drawn core alone), the equal copies of the locked limits, the pending list |
| tests/ | the SAR's self-check, op_nodes.py's tests, planted faults (tests/faults), kept simulator cases (tests/cases) |
| scripts/ | op_nodes.py, which writes benches/op_nodes.inc from circuits/; rulecheck.py, LU.b and the wide-metal spacing on a GDS |
| design/notes.md | each design failure met: symptom, cause, fix |
| doc/design_review.rst | the review table: every finding of every review round, its fix, run and state |
