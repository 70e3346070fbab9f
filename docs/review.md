# Review table

The state of each finding of the design review of the plan (see the project's design review, first
and second rounds) in the built design. Figures are from the schematic with the kit's models, by
`signoff run signoff/mitrimbuffer.toml` (CI) unless a line names another run; "tt", "slow" and "fast"
are the specification's corners. Nothing here is from an extracted layout: no block is drawn yet.

| No. | Failing case | Shown by | State |
|---|---|---|---|
| R1 | M14 fixed at 15 uA: the 20 uA ADC load cuts M13 off and rails n1 and n2 | gain bench (M13 current, gain with the load); planted fault m14_sized_for_15ua on the gain row | met at tt and fast: I(M13) 12.5 and 22.0 uA, gain 123.3 and 114.9 dB. Open at slow: the bench's operating point is not found there (gmin and source stepping fail), and the figure it prints (-43 dB, M13 off) is of a wrong state; the start-up at slow, same blocks, settles to 0.027 mV |
| R2 | 10 nF charges in 1.2 ms, not 300 us, so a DONE counted for 300 us rises early | startup bench: t_charge_us, t_ready row | met where run: charge 275 us (tt), 401 us (slow), 198 us (fast); t_ready 0.755, 0.782, 0.732 ms and at most 0.929 ms over the mismatch samples that ran (limit 1.2 ms). Two tt samples stalled in the simulator (pending, tool) |
| R3 | VSG(M11) = VSD(M10) is below threshold: stage 2 has no pull-up | gain bench: M11 current | met at tt and fast: 2.22 and 2.90 uA; slow as R1 |
| R4 | iq was to include the ADC load (not accepted: the load is M13's share) | iq row, cal bench | met: 48.2 uA at tt with the ADC load in place (limit 60). The mismatch samples of the cal bench range from 32.7 to 80.9 uA: M14's current is k times a small difference of sink and tail currents, see the pending list |
| R5 | An ideal 20 uA sink drags the parked output to -0.6 V | startup bench: vout_min_parked_mv | met: 0 mV at tt, slow and fast (ADC as 60 kOhm) |
| R6 | A slow supply ramp calibrates a starved input stage | vos_cal and t_ready at 100 us and 1 ms ramps | met where run: offset at most 0.29 mV (fast, 1 ms ramp), 0.09 mV at slow, 0.034 mV at tt; two tt samples stalled (pending, tool) |
| R7 | por ignores VCORE; a late core rail lets DONE rise at once | make vcore-late, make vcore-dip | open: both recorded runs stopped in the simulator before a figure. vcore-late (slow): "timestep too small" at 691.5 us; vcore-dip (tt): d_cosim "time reversal" at 1.6335 ms, during the recalibration after the dip. The design side (por watches VCORE, the down shifter holds por_n low without VCORE, reset released synchronously) is in place; the clock-gated run below loses VCORE too and recovers |
| R8 | The trim step is PTAT and leaves its window at fast | trim_step row, trim bench's smallest step, trim_step_seeds row | met: largest step 0.181 (tt), 0.176 (slow), 0.221 mV (fast); smallest 0.175, 0.146, 0.215 mV; over 30 mismatch samples at most 0.242 mV (limit 0.25). The drift of a fixed code with temperature is design review S1, open |
| R9 | A dominant pole at n1 would need about 6 nF at 10 nF | pm row at 1 nF and 10 nF; loop bench's f_u | met at tt and fast: 70.8 and 66.0 deg at tt (f_u 252 and 29.3 kHz), 69.7 and 62.3 deg at fast; slow: open, the bench's operating point is not found (pending) |
| R10 | 8 clocks a decision leave the last bits 0.2-0.4 mV wrong | vos_cal at slow; make half-wait (16 clocks) | vos_cal met at slow (0.09 mV); make half-wait at slow with 16 clocks a decision: offset 0.027 mV, so 32 clocks leave at least a factor of 2 of margin in time |
| S1 | A code found at 27 C is off by 19 % at 85 C (PTAT trim) | none yet | not built: the rule is in the trim DAC's header; pending trim_tempco |
| S2 | Binary carry 63-64 with mismatch, where most offsets land | trim_step_seeds row (10 seeds at each corner) | met: at most 0.242 mV (tt sample 7) |
| S3 | CLK stopped after DONE; a supply dip then leaves VOUT parked | make clock-gated; port contract in the README | fixed: with CLK gated by DONE and VCORE lost for 20 us at 1.3 ms, DONE fell at 1.3005 ms without a clock, the search ran again and DONE rose at 2.084 ms, VOUT 0.061 mV from VIN at the end (make clock-gated, tt) |

## Recorded runs

The make targets below are too long for CI. Each writes its result to sweeps/ with the command that
made it; the table above quotes them.

| target | corner | result (sweeps/*.txt) |
|---|---|---|
| make vcore-late | slow | stopped at 691.5 us ("timestep too small"); no figure |
| make vcore-dip | tt | stopped at 1.6335 ms (d_cosim "time reversal"); no figure |
| make clock-gated | tt | DONE fell at 1.3005 ms, rose again at 2.0835 ms; err 0.061 mV |
| make half-wait | slow | 16 clocks a decision: offset 0.027 mV, iq 37.5 uA |
