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

RESULTS_TABLE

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

    make startup     # the main job: the whole buffer powers up and calibrates with its logic, tt, 10 nF
    make test        # the project's own tests: the SAR's self-check and the Python measurement's tests
    make signoff     # signoff run signoff/mitrimbuffer.toml: every row at every corner
    .ci/run          # what CI runs: build, tests, sign-off of each configuration, the pending list

Longer recorded runs, not in CI, whose results are kept in sweeps/*.txt and docs/review.md:
`make vcore-late`, `make vcore-dip`, `make clock-gated`, `make half-wait`.

## Files

| where | what |
|---|---|
| circuits/ | one block a file (bias, por, ota, trimdac, comparator, inmux, levelup, leveldn); mitrimbuffer_analog.spice, the analog level with its control ports; mitrimbuffer.spice, the whole buffer with its logic through d_cosim |
| rtl/ | sar_cal.sv, the calibration sequence; cal_logic.sv, its wrapper for d_cosim |
| benches/ | one ngspice deck a locked bench: loop, gain, step, noise, psrr, startup, cal, cmpoff, trim, mismatch, biasup |
| sweeps/ | the recorded runs named above |
| signoff/ | the configuration, the equal copy of the locked limits, the pending list |
| tests/ | the SAR's self-check, the Python tests, planted faults (tests/faults) |
| scripts/ | nodeset.py, which turns a converged operating point into .nodeset lines for the benches |
| design/notes.md | each design failure met: symptom, cause, fix |
| docs/review.md | the state of each finding of the design review |
| doc/design_review.rst | the findings of the design review of the plan |
