Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the budgets) and reported only faults they could show. Nothing was simulated in the
review itself. The plan was then fixed; the table gives each failing case, its severity, the fix
and the run that covers it. The state of each item in the built design is kept in the project's
review table (docs/review.md).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The mirror fixes M14's current at 15 uA; the 20 uA ADC load cuts M13 off and rails n1 and n2.
     - high
     - M14 carries load plus a 5 uA floor at slow (33 uA at tt); weak-inversion constant-gm bias.
     - gain bench (M13 current), buffer and pm rows
   * - R2
     - 10 nF charges in 1.2 ms, not 300 us, so a DONE counted for 300 us rises early.
     - high
     - Larger sink-to-tail ratio; DONE waits 1.5 times the slow corner's measured charge-and-settle.
     - startup bench (charge time), t_ready row
   * - R3
     - M11's gate sits at M8's source, so VSG(M11) = VSD(M10) is below threshold: stage 2 has no pull-up.
     - high
     - M7-M8 gates from a VDDA-referred replica stack of M11 over M8.
     - gain bench (M11 current)
   * - R4
     - Claimed that iq would include the ADC load. Not accepted: the load comes out of M13's share.
     - low
     - iq is VDDA's current after DONE with the load in place, nothing subtracted.
     - iq row
   * - R5
     - An ideal 20 uA sink drags the parked output to the junction clamp at -0.6 V.
     - medium
     - The ADC is 60 kOhm to ground in every loaded bench.
     - startup bench (VOUT minimum while parked)
   * - R6
     - A slow supply ramp calibrates a starved input stage; a wrong MSB is never recovered.
     - high
     - por waits for an input-stage replica with its tail saturated, plus 50 us.
     - vos_cal and t_ready at 100 us and 1 ms ramps
   * - R7
     - por ignores VCORE; a late core rail lets DONE rise at once with any code.
     - high
     - por watches VCORE; the down shifter holds its output low without VCORE; reset released synchronously.
     - make vcore-late, make vcore-dip
   * - R8
     - The trim step is PTAT and leaves its window at fast.
     - medium
     - DAC unit current a fixed fraction of the tail, 0.17 mV at tt.
     - trim_step row at every corner, trim bench's smallest step
   * - R9
     - A dominant pole at n1 would need a Cc of about 6 nF at 10 nF.
     - high
     - ASMIHF design equation: the feedforward path drives the load, f_u ~ k gm1/(4 pi CL).
     - pm row at 1 nF and 10 nF, loop bench's f_u
   * - R10
     - 8 clocks a decision leave the last bits 0.2-0.4 mV wrong.
     - medium
     - 32 clocks a decision.
     - vos_cal at slow with seeds; make half-wait

Second round
------------

Three further cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim is a fixed fraction of the tail current over gm1, so a fixed code is worth a voltage
       proportional to absolute temperature. A 3 mV pair offset trimmed at 27 C reads 3.58 mV of trim
       at 85 C, 0.58 mV of residual; -20 C to 85 C moves it 1.2 mV. The offset budget has no
       temperature term and every row calibrates and measures at one temperature.
     - high
     - Derive the DAC unit current from a temperature-stable voltage over rppd (VIN over a resistor
       matched to the bias resistor), so the trim is constant in millivolts.
     - not built yet: a bench holding the 27 C code at -20 C and 85 C
   * - S2
     - With binary weights the 63-64 step has sqrt(127) times the unit sigma. Offsets centre on code
       64, so the likeliest code sits on the widest step, and no row runs the trim with mismatch.
     - medium
     - Unit matching budgeted (80 um^2 a unit, about 0.6 % sigma, so the carry's sigma is about
       7 % of a step) with the step itself held at 0.18 mV at tt; the trim bench runs with ten
       mismatch seeds at each corner, and its largest step is held to 0.25 mV.
     - trim_step_seeds row (the project's own)
   * - S3
     - A user stops CLK after DONE as allowed. A later supply dip re-asserts por, which parks the
       output, but the search needs clocks: the output stays parked and the reference decays to 0 V.
     - high
     - The port contract states that CLK must run whenever DONE is low; por_n clears DONE
       asynchronously, so a clock gated by DONE restarts by itself.
     - make clock-gated (CLK gated by DONE, VCORE lost for 20 us, recovery required): recovered
