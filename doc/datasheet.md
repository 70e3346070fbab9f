# mitrimbuffer datasheet

mitrimbuffer is a self-calibrating 1.2 V reference buffer in IHP SG13G2 for the ADC of a wearable
biopotential chip. It copies the chip's 1.2 V reference (VIN, a bandgap with 10 kOhm of source
impedance) onto an off-chip decoupling capacitor of 1 nF to 10 nF that feeds the ADC, from a coin-cell
rail of 2.5 V to 3.6 V. At power-up it measures its own offset with a StrongARM comparator, trims it
with a 7-bit current DAC under a SystemVerilog search on the 1.2 V core rail, closes its loop and
raises DONE. The amplifier is a three-stage OTA with active single Miller capacitor and inner
half-feedforward compensation (ASMIHF). Analog devices are sg13_hv MOS, cap_cmim and rppd; the
logic is stock sg13g2 cells. The OTA core is drawn (layout/ota.py); the other blocks are schematics.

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

## Pins

| pin | direction | description |
|---|---|---|
| vdda | supply | 2.5 V to 3.6 V, the analog rail |
| vss | supply | ground |
| vcore | supply | 1.08 V to 1.32 V, the logic's rail |
| vin | input | the 1.2 V reference, from 10 kOhm; 2 pF on chip; followed from 1.1 V to 1.3 V; may arrive after the rails (por waits for it) |
| vout | output | to the off-chip 1 nF to 10 nF (0.05 Ohm series resistance) and the ADC (20 uA) |
| clk | input | 1 MHz on VCORE, into a stock input cell (sg13g2_buf_1); it must run whenever DONE is low and may stop once DONE is high |
| done | output | high once the offset is trimmed and VOUT has had its counted time to settle |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 2.5 | 3.3 | 3.6 | V |
| VCORE | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| load capacitance (0.05 Ohm series) | 1 | | 10 | nF |
| load current (ADC) | | 20 | | uA |
| VIN, source impedance 10 kOhm | 1.1 | 1.2 | 1.3 | V |
| CLK | | 1 | | MHz |

The sign-off corners are tt (typical MOS, 3.3 V, 27 C, VCORE 1.2 V), slow (ss, 2.5 V, -20 C,
resistors and capacitors worst case, VCORE 1.08 V) and fast (ff, 3.6 V, 85 C, best case, VCORE
1.32 V).

## Calibration sequence

por holds the logic in reset, and the level shifters in their safe state, until VDDA, VCORE, VIN,
the bias and the input stage's headroom are all good, and for por's timer after that (50 us at tt,
shorter at fast, longer at slow). While reset, the output stage is parked, both OTA inputs sit on
VIN and the code is 64. The sequence then runs on CLK:

| step | clocks | what happens |
|---|---|---|
| reset release | 2 | the reset is released on the second clock edge after por |
| settle | 32 | the parked OTA settles with both inputs on VIN |
| search | 7 x 32 | for each bit from 6 to 0: the bit is set, the residual develops at n2 for 31 clocks, the comparator is clocked once, and the bit is kept or cleared |
| close | 2 | the input mux returns inn to the output, then the output stage is released |
| ready | 450 | VOUT charges from 0 V and settles (1.5 times the slow corner's charge and settle at 10 nF) |
| done | | DONE rises; the comparator clock has stopped, and nothing switches afterwards |

VIN may arrive after the rails: por waits for VIN to pass its VIN-good threshold (0.99 V to 1.07 V
over the corners, with hysteresis: lost below 0.89 V to 0.99 V), then runs its timer. VIN must
have reached its final value by the end of that timer, as a bandgap rising in 50 us does. A lost VIN
re-asserts reset, and the calibration runs again when VIN returns. Steps of VDDA inside 2.5 V to
3.6 V, with edges of 1 us or slower, are not a power-up: por holds and the output stays within 2 mV
(rows supply_step_por and supply_step below).

From the supply reaching 2.5 V to DONE with VOUT within 1 mV of VIN took 0.73 ms to 0.85 ms over
the corners (table below; limit 1.2 ms). When any of the supervised conditions is lost, por parks
the output and clears DONE at once, without a clock, and the calibration runs again when it returns.

## Performance

Every figure below is from the CI run on a clean clone of commit 0af95e4 (`.ci/run`, 2026-12-27:
`signoff run signoff/mitrimbuffer.toml`, then `signoff run signoff/ota.toml`), over the three
corners and, where a row runs them, the fixed mismatch seeds and supply ramps; typ is the tt run
with nominal devices. Source says what was simulated: "extracted" means the OTA core from its
drawn layout's extraction with the other blocks from their schematics (signoff prints such a row
as met on the schematic, since the other blocks have no layout); "schematic" means every block
from its schematic; "model" means the Verilog-A model. Noise is from .noise on the small-signal
operating point; the buffer has no clocked part once DONE is high.

| row | figure | limit | min | typ | max | source |
|---|---|---|---|---|---|---|
| buffer_tt, buffer | \|VOUT - VIN\| after start-up and calibration, 10 nF (nominal, seeds 1-2, 100 us and 1 ms ramps) | <= 1 mV | 0.004 | 0.037 | 0.120 | extracted |
| t_ready | supply at 2.5 V to DONE with VOUT within 1 mV, 10 nF | <= 1.2 ms | 0.731 | 0.773 | 0.853 | extracted |
| vos_cal | \|offset\| after calibration, 1 nF, seeds 1-2, 100 us and 1 ms ramps | <= 0.5 mV | 0.004 | 0.037 | 0.120 | extracted |
| iq | supply current after calibration, clock stopped, ADC load in place, 3.3 V, 27 C | <= 60 uA | | 51.3 | | extracted (seeds at tt 50.1-53.2; slow 38.5-41.4, fast 66.1-69.3, not judged) |
| iq_seeds | VDDA current in run mode, 10 seeds at tt | <= 60 uA | 48.3 | | 57.8 | extracted |
| pm | phase margin as a follower, 1 nF / 10 nF, ADC load | >= 50 deg | 62.9 / 65.8 | 63.7 / 68.7 | 64.5 / 73.3 | extracted |
| pm_noload | the same without the ADC load | >= 50 deg | 61.7 / 62.0 | 61.8 / 62.0 | 61.8 / 62.6 | extracted |
| ota_pm | the same, the drawn OTA alone (signoff/ota.toml) | >= 50 deg | 62.7 / 66.6 | 63.6 / 68.7 | 64.1 / 70.3 | extracted |
| | crossover frequency, 1 nF / 10 nF | | 258 / 29.9 | 285 / 33.6 | 309 / 37.1 | extracted (kHz) |
| gain | open-loop DC gain, 60 kOhm load | >= 95 dB | 120.1 | 132.4 | | extracted |
| t_settle | 0.2 V step to 1 mV, VIN 1.1 V to 1.3 V and back, 10 nF | <= 800 us | 66.6 | 98.2 | 169.8 | extracted (the rising step; falling 56.6-63.0 us) |
| noise | output noise 1 Hz-1 kHz, 10 nF | <= 10 uVrms | 6.20 | 6.72 | 7.40 | extracted, .noise |
| psrr (stretch) | supply rejection at 50 Hz, 10 nF | >= 60 dB | 86.2 | 91.6 | 93.9 | extracted |
| slew (stretch) | slew rate at 10 nF, the slower edge: rising, sustained, on the power-up charge from 0 V | >= 10 mV/us | 4.4 | 6.0 | 8.2 | extracted; missed (falling 0.2 V step 8.7-11.9 mV/us) |
| trim_step, trim_step_seeds | largest step between adjacent codes, nominal and 10 seeds | <= 0.25 mV | 0.163 | 0.165 | 0.206 | extracted |
| trim_range (stretch) | smaller half-range of the trim, nominal and 10 seeds | | 9.49 | 10.17 | 10.87 | extracted (mV) |
| vos_raw (stretch) | offset before trim, sigma of 30 seeds at tt | | | 0.617 | | extracted (mV); trim_cover 16.5 (goal >= 4) |
| trim_tempco | \|offset\| at -20 C and 85 C with the 27 C code held, 5 seeds | <= 0.5 mV | 0.023 | | 0.089 | extracted |
| m13_floor | M13's current with the ADC load, 10 seeds at slow | >= 2 uA | 5.38 | | 12.7 | extracted |
| cmp_referred | comparator offset referred to the input, seeds 1-2 | <= 50 uV | 0.0011 | | 0.0076 | extracted |
| bias_start | supply at 2.5 V to bias within 10 %, 1 us and 1 ms ramps | <= 100 us | 0 | 1.77 | 1.86 | schematic |
| por_vcore | VCORE at which por releases the logic | 0.95-1.07 V | 1.017 | 1.019 | 1.021 | schematic |
| vin_late | \|offset\| with VIN arriving 300 us after VDDA, DONE raised, 1 nF | <= 0.5 mV | | 0.037 | | extracted (slow 0.017 and fast 0.052: make vin-late at e85216f, sweeps/vin-late.txt) |
| supply_step_por, supply_step | por firings / largest VOUT deviation, VDDA stepped 2.5 V <-> 3.6 V, 1 us and 10 us edges, 10 nF | 0 / <= 2 mV | 0 / 1.23 | 0 / 1.31 | 0 / 1.47 | extracted |
| model_settle | \|model - transistors\| / transistors, settling of the 0.2 V steps at 10 nF, tt | <= 15 % | | 8.60 | | model against extracted (rising 106.60 against 98.16 us, falling 65.32 against 61.84 us) |
| logic_bench | failed checks of the bench around the model and of the reset test, tt | 0 | | 0 | | model with the RTL in Icarus, seven raw offsets |
| logic_reset_x | outputs X or Z after reset in Icarus | 0 | | 0 | | RTL |
| cal_edges, startup_edges, vin_late_edges | clock edges the logic took twice or lost, and outputs that did not reach the circuit, every whole-buffer run | 0 | | 0 | | extracted, logic in Verilator |
| flow_violations | router DRC and antenna violations of the stock OpenROAD flow | 0 | | 0 | | logic, routed |
| flow_setup, flow_hold | worst setup / hold slack, slow and fast, 5 % derate | >= 0 ns | | 798.6 / 0.100 | | logic, routed |

## Curves

Each plot was generated by scripts/datasheet_plots.py (`make datasheet-plots
RUN=build/signoff/mitrimbuffer`) from the curves that the benches wrote into their run folders in
the CI of 0af95e4; the caption under each plot names its run.

![Start-up at 10 nF](plots/startup.png)

Start-up of VOUT and DONE at 10 nF, VDDA ramped in 1 ms (bench startup, tt).

![Loop gain](plots/loop.png)

Loop gain and phase of the follower at 1 nF and 10 nF with the ADC load (bench loop, tt).

![Offset against trim code](plots/trim.png)

Input offset against trim code (bench trim, tt).

![0.2 V step](plots/step.png)

The 0.2 V steps at 10 nF, VIN 1.1 V to 1.3 V and back (bench step, tt).

![OTA layout](ota_layout.png)

The OTA core as drawn (make layout-png): 109.8 um x 236.0 um (25,908 um^2), the Miller capacitor over the devices.

## Behavioural model

model/mitrimbuffer.va is a Verilog-A model of the analog level for OpenVAF, with the same ports as
circuits/mitrimbuffer_analog.spice: the supplies, vin, vout, fb, the trim lines t6 to t0 (t6
inverted), cal_n, park_n, cmp_ck, cmp and por_n. Its equations are written at the top of the file:
the offset set by the trim code with each bit's own step, the loop's crossover and the high-gain
path's state (Cm's charge) with the output stage's sustained source and sink currents and the boost
of a rising step, the output resistance, the supply current, and the comparator's decision at n2 as
a continuous function of the residual. It contains no event functions, so it runs in any ngspice
transient with the logic in d_cosim.

To use it in an ngspice bench:

    make model                                  # build/model/mitrimbuffer.osdi
    signoff sim signoff/mitrimbuffer.toml model --corner tt --out build/model-tt

The second command derives the parameters at the corner from block simulations of the transistors
(trim steps and raw offset, loop crossover, output currents, supply current) and writes them as a
.model card, mitrimbuffer.params, in its run folder. In a deck, load the model with `pre_osdi
build/model/mitrimbuffer.osdi` in a .control block, include the card, and instantiate it as
`nbuf vdda vcore vss vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mtb`.
benches/logic_model.sp shows it with the logic (circuits/mitrimbuffer.spice with the model as its
analog level). Without a card the model's own defaults are the parameters of the typical corner.

The model is compared with the transistors on one figure, the settling time of the 0.2 V steps at
10 nF (row model_settle, limit 15 % at tt); the calibration over many raw offsets runs on it
(`make model-cal`, sweeps/model-cal.txt). What it leaves out: noise, supply rejection, the
comparator's own offset and its metastability, and a shift of n2 of 0.1 V to 0.2 V that follows
trimn, which put the model's falling-step overshoot at about 1.4 mV against the transistors' 1.03 mV
on the earlier steps from 1.2 V down to 1.0 V (not measured on the present 1.1 V to 1.3 V steps).

## Not yet met

Each of these is listed in signoff/pending with its reason and the attempts made.

- slew (stretch): 4.4-8.2 mV/us sustained, against 10 mV/us. The slew-rate enhancer of the later
  work is not built yet.
- Power-down with a defined wake-up, the later work's second part, is not built yet.
- The clock pin: the IP's netlist has it (a stock input cell), and the bench around the model
  drives it, but the whole-buffer runs on transistors take the clock in the logic's event domain,
  since the cell's analog edges made such a run eight to nine times longer.
- CI's time is over its budget of 200 CPU-minutes of simulation and 10 minutes a run (README,
  "CI's time").
