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

All figures are from the schematic (no block is drawn yet) with the kit's models, made by
`signoff run signoff/mitrimbuffer.toml` on 2026-12-25 (the run CI makes); "-" is a run that gave
no figure, for the reason in signoff/pending. Corners: tt 3.3 V 27 C; slow ss 2.5 V -20 C;
fast ff 3.6 V 85 C.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| buffer_tt | startup.err_mv, 10 nF, whole buffer with its logic | <= 1 mV | 0.061 | | | met |
| buffer | startup.err_mv | <= 1 mV | 0.061 | 0.027 | 0.085 | met |
| t_ready | startup.t_ready_ms, 2 seeds x 100 us and 1 ms ramps | <= 1.2 ms | 0.68-0.75 (2 of 4 ran) | 0.71-0.93 | 0.60-0.73 | pending (tool) |
| vos_cal | cal.vos_abs_mv, 1 nF, same runs | <= 0.5 mV | 0.034 (2 of 4 ran) | 0.032-0.091 | 0.007-0.289 | pending (tool) |
| iq | cal.iq_ua | <= 60 uA | 48.2 | | | met |
| pm | loop.pm_deg, 1 nF / 10 nF | >= 50 deg | 70.8 / 66.0 | - | 69.7 / 62.3 | pending (slow) |
| t_settle | step.t_settle_us, 10 nF | <= 800 us | 96.8 | - | 68.6 | pending (tool) |
| gain | gain.adc_db, 60 kOhm load | >= 95 dB | 123.3 | - | 114.9 | pending (slow) |
| noise | noise.vn_uvrms, 1 Hz-1 kHz, 10 nF | <= 10 uVrms | 7.63 | - | 8.36 | pending (slow) |
| cmp_referred | cmpoff.vos_in_uv, 2 seeds (1 of 2 ran at tt and slow) | <= 50 uV | 0.12 | 0.13 | 0.11-0.14 | pending (tool) |
| trim_step | trim.step_max_mv | <= 0.25 mV | 0.181 | 0.176 | 0.221 | met |
| trim_step_seeds | trim.step_max_mv, 10 seeds a corner (own row) | <= 0.25 mV | 0.242 | 0.207 | 0.236 | met |
| trim_range | trim.range_mv (stretch) | | 11.09 | 9.26 | 13.58 | printed |
| vos_raw | mismatch.vos_mv, sigma of 30 seeds (stretch) | | 0.85 | | | printed |
| trim_cover | trim_range / vos_raw (goal) | >= 4 | 13.0 | | | met |
| bias_start | biasup.t_bias_us, 1 us and 1 ms ramps | <= 100 us | 0 (1 ms) | 0.41 (1 us) | 0.57 / 0 | pending (tool) |
| psrr | psrr.psrr50_db (stretch) | >= 60 dB | 88.1 | - | 84.0 | printed |
| slew | step.slew_vus (stretch) | >= 0.01 V/us | 0.0100 | - | 0.0111 | printed |
| model_settle, logic_bench, logic_reset_x, flow_* | | | | | | not built |

Recorded runs (sweeps/*.txt): with CLK gated by DONE and VCORE lost for 20 us after DONE, the
buffer recalibrates by itself (`make clock-gated`, tt); with 16 clocks a decision instead of 32 it
still trims to 0.027 mV at slow (`make half-wait`). `make vcore-late` and `make vcore-dip` stopped in
the simulator before a figure. "tool" marks ngspice stopping with "timestep too small" (or d_cosim's
"time reversal"), traced to the kit's PSP impact-ionization term in the design notes; "slow" marks
small-signal benches whose operating point ngspice does not find at slow.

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
    make layout      # the OTA core's layout (build/layout/ota.gds) and the project's own rule checks
    make test        # the project's own tests: the SAR's self-check and the rule script's tests
    make signoff     # signoff run signoff/mitrimbuffer.toml: every row at every corner
    .ci/run          # what CI runs: build, tests, sign-off of each configuration, the pending list
                     # (46 minutes on 8 cores from a clean clone, 2026-12-25; it ends SIGNOFF OPEN)

Longer recorded runs, not in CI, whose results are kept in sweeps/*.txt and quoted in the review
table: `make vcore-late`, `make vcore-dip`, `make vcore-window`, `make clock-gated`, `make
half-wait`, and `make crossings` (each block's shortest bench at four crossed corners,
sweeps/crossings.txt).

## Files

| where | what |
|---|---|
| circuits/ | one block a file (bias, por, ota, trimdac, comparator, inmux, levelup, leveldn); mitrimbuffer_analog.spice, the analog level with its control ports; mitrimbuffer.spice, the whole buffer with its logic through d_cosim |
| rtl/ | sar_cal.sv, the calibration sequence; cal_logic.sv, its wrapper for d_cosim |
| benches/ | one ngspice deck a bench: the locked ones (loop, gain, step, noise, psrr, startup, cal, cmpoff, trim, mismatch, biasup), the OTA's own (otaloop) and the project's (iqrun, porvcore, tempco); run_mode.inc and op_guard.inc, included by the small-signal benches |
| layout/ | ota.py, the OTA core drawn from the kit's PCells with klayout.db; ota_png.py, the plot in doc/ |
| sweeps/ | the recorded runs named above |
| signoff/ | the configurations (mitrimbuffer.toml, the whole buffer; ota.toml, the drawn OTA core), the equal copies of the locked limits, the pending list |
| tests/ | the SAR's self-check, the rule script's tests, planted faults (tests/faults) |
| scripts/ | rulecheck.py, the project's own measurement of two of the kit's rules (LU.b, wide-metal spacing) |
| design/notes.md | each design failure met: symptom, cause, fix |
| doc/design_review.rst | the review table: every finding of every review round, its fix, run and state |
