Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the budgets) and reported only faults they could show. Nothing was simulated in the
review itself. The plan was then fixed. The first cut built on transistors was then reviewed in the same way
(third round), then the plan for the slew-rate enhancer and power-down (fourth round) and the
landed design (fifth round). This is the project's one review table: each finding's failing case, severity, fix,
the run that covers it and its state in the built design. "CI" is `signoff run
signoff/mitrimbuffer.toml` as .ci/run makes it; figures are from the schematic unless an entry says
extracted; the README's results table gives the figures of the last CI run.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The mirror fixes M14's current at 15 uA; the 20 uA ADC load cuts M13 off and rails n1 and n2.
     - high
     - M14 carries load plus a 5 uA floor at slow (33 uA at tt); weak-inversion constant-gm bias.
     - gain bench (M13 current), buffer and pm rows
     - See T3: M14's current now rests on matched ratios; gain with M13's current at every corner (CI).
   * - R2
     - 10 nF charges in 1.2 ms, not 300 us, so a DONE counted for 300 us rises early.
     - high
     - Larger sink-to-tail ratio; DONE waits 1.5 times the slow corner's measured charge-and-settle.
     - startup bench (charge time), t_ready row
     - Met where run: t_charge_us and t_ready at every corner (CI).
   * - R3
     - M11's gate sits at M8's source, so VSG(M11) = VSD(M10) is below threshold: stage 2 has no pull-up.
     - high
     - M7-M8 gates from a VDDA-referred replica stack of M11 over M8.
     - gain bench (M11 current)
     - Met: M11's current printed by the gain bench at every corner (CI).
   * - R4
     - Claimed that iq would include the ADC load. Not accepted: the load comes out of M13's share.
     - low
     - iq is VDDA's current after DONE with the load in place, nothing subtracted.
     - iq row
     - Met: iq row, whole buffer with the load in place (CI); its spread over seeds is T3.
   * - R5
     - An ideal 20 uA sink drags the parked output to the junction clamp at -0.6 V.
     - medium
     - The ADC is 60 kOhm to ground in every loaded bench.
     - startup bench (VOUT minimum while parked)
     - Met: vout_min_parked_mv 0 mV at tt, slow and fast (startup bench, CI).
   * - R6
     - A slow supply ramp calibrates a starved input stage; a wrong MSB is never recovered.
     - high
     - por waits for an input-stage replica with its tail saturated, plus 50 us.
     - vos_cal and t_ready at 100 us and 1 ms ramps
     - Met where run: vos_cal and t_ready at 100 us and 1 ms ramps (CI).
   * - R7
     - por ignores VCORE; a late core rail lets DONE rise at once with any code.
     - high
     - por watches VCORE; the down shifter holds its output low without VCORE; reset released synchronously.
     - make vcore-late, make vcore-dip
     - make vcore-late and make vcore-dip: see the recorded runs below; por's VCORE window is T4.
   * - R8
     - The trim step is PTAT and leaves its window at fast.
     - medium
     - DAC unit current a fixed fraction of the tail, 0.17 mV at tt.
     - trim_step row at every corner, trim bench's smallest step
     - Met: trim_step at every corner; the temperature drift of a code is S1.
   * - R9
     - A dominant pole at n1 would need a Cc of about 6 nF at 10 nF.
     - high
     - ASMIHF design equation: the feedforward path drives the load, f_u ~ k gm1/(4 pi CL).
     - pm row at 1 nF and 10 nF, loop bench's f_u
     - pm row at 1 nF and 10 nF at every corner (CI); loop bench prints f_u.
   * - R10
     - 8 clocks a decision leave the last bits 0.2-0.4 mV wrong.
     - medium
     - 32 clocks a decision.
     - vos_cal at slow with seeds; make half-wait
     - vos_cal at slow with seeds (CI); make half-wait: 16 clocks a decision still trim to 0.027 mV at slow.

Second round
------------

Three further cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - The trim is a fixed fraction of the tail current over gm1, so a fixed code is worth a voltage
       proportional to absolute temperature. A 3 mV pair offset trimmed at 27 C reads 3.58 mV of trim
       at 85 C, 0.58 mV of residual; -20 C to 85 C moves it 1.2 mV. The offset budget has no
       temperature term and every row calibrates and measures at one temperature.
     - high
     - Derive the DAC unit current from a temperature-stable voltage over rppd (VIN over a resistor
       matched to the bias resistor), so the trim is constant in millivolts.
     - trim_tempco row: tempco bench, the 27 C code held at -20 C and 85 C, 5 seeds a corner
     - Built: the DAC unit from VIN over rppd; row trim_tempco (CI).
   * - S2
     - With binary weights the 63-64 step has sqrt(127) times the unit sigma. Offsets centre on code
       64, so the likeliest code sits on the widest step, and no row runs the trim with mismatch.
     - medium
     - Unit matching budgeted (80 um^2 a unit, about 0.6 % sigma, so the carry's sigma is about
       7 % of a step) with the step itself held at 0.18 mV at tt; the trim bench runs with ten
       mismatch seeds at each corner, and its largest step is held to 0.25 mV.
     - trim_step_seeds row (the project's own)
     - Met: trim_step_seeds, 10 seeds a corner (CI).
   * - S3
     - A user stops CLK after DONE as allowed. A later supply dip re-asserts por, which parks the
       output, but the search needs clocks: the output stays parked and the reference decays to 0 V.
     - high
     - The port contract states that CLK must run whenever DONE is low; por_n clears DONE
       asynchronously, so a clock gated by DONE restarts by itself.
     - make clock-gated (CLK gated by DONE, VCORE lost for 20 us, recovery required): recovered
     - Fixed: make clock-gated recovered (DONE fell at 1.3005 ms without a clock, rose again at 2.0835 ms, 0.061 mV).

Third round: the first cut
--------------------------

The landed whole buffer was reviewed by reading its netlists and benches and by short runs of
single benches (one corner each). Each finding names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - Transients stop with "timestep too small": the step bench at slow at 79.7 us, the whole
       buffer at tt in mismatch samples (100 us ramp at 386.5 us, 1 ms ramp at 848.5 us).
     - high
     - trtol=1 for every transient. The stall named "vin" was the matrix going to NaN (ngspice names
       the first node of its list); it was traced block by block to the bias block's start-up
       pull-up, ten 0.3u/10u PMOS in deep triode, now three diode-connected 1u/10u PMOS (design notes).
     - step at slow; startup and cal with their seeds (t_ready, vos_cal); cmpoff with its seeds
     - Every whole-buffer run of CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted) ran to its end: start-up nominal and seeds 1-2 at both ramps, every corner, err 0.017-0.134 mV, t_ready 0.737-0.860 ms; calibration 12 of 13 (vos_cal 0.019-0.134 mV). The one left, fast with the 1 ms ramp and seed 2, reports "time reversal" in d_cosim's Icarus shim at a clock edge and is voided (it printed 0.1125 mV): vos_cal pending (tool), three attempts in the design notes, deck tests/cases/cal_reversal. The comparator bench stops at a decision or in its operating point in some runs: cmp_referred pending (tool).
   * - T2
     - The small-signal benches find no operating point at slow (tt nodesets).
     - high
     - The operating point is taken from a power-up transient of the bench itself (one include,
       benches/op_guard.inc), with the guard on VOUT kept.
     - gain, loop, noise, psrr at slow
     - Met at every corner (CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted)): gain 132.4 / 124.2 / 120.1 dB, pm 63.7-68.7 / 64.5-73.3 / 62.9-65.8 deg, noise 6.72 / 6.20 / 7.40 uVrms, psrr 91.6 / 93.8 / 86.2 dB (tt / slow / fast). The guard is now read at the end of the power-up first, so a circuit that cannot hold its output (the planted M14 fault) prints failing values instead of stopping the operating-point search.
   * - T3
     - M14's quiescent current is k = 60 times a small difference of currents: iq spans 33-81 uA over
       the cal bench's seeds, and at slow M13 cuts off at the low end.
     - high
     - The folding branch current is a ratio of unit counts from one reference (I10 = (7/2 - 6/2) Iref), the trim DAC takes its own common mode back, k = 70.
     - own rows iq_seeds (10 seeds, tt) and m13_floor (10 seeds, slow), bench iqrun
     - Met (CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted)): iq_seeds 47.3-58.5 uA over 10 seeds at tt; m13_floor 4.26-13.5 uA over 10 seeds at slow; iq 51.3 uA nominal at tt; gain prints M13 at 15.5 / 7.4 / 26.7 uA.
   * - T4
     - por releases the logic at VCORE = 0.78-0.97 V, under the 1.08 V the logic is rated for.
     - medium
     - VCORE compared with 16/19 of VIN (follower on VIN through gates, rppd divider, 22 mV hysteresis).
     - own row por_vcore (bench porvcore, every corner); make vcore-window
     - Met (CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted)): por_vcore 1.019 / 1.021 / 1.017 V (tt / slow / fast); crossed corners 1.017-1.020 V (make crossings); make vcore-window on the present blocks: por held through the 300 us at 0.9 V, DONE at 1.2035 ms, 0.037 mV (sweeps/vcore-window.txt).
   * - T5
     - The slew row read a 17 us boost (M14 at 205 uA while Cm's charge leaves trimn).
     - medium
     - The step bench prints the sustained rate (60-90 % of a 0.8 V step, the slower edge) as
       step.slew_vus and the boost apart (slew_boost_vus); ota.spice's header corrected.
     - slew row (stretch), step bench
     - Fixed (CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted)): sustained 5.6 / 4.1 / 7.8 mV/us, boost 10.3 / 8.7 / 11.5 mV/us (tt / slow / fast); the stretch row stays unmet and printed.
   * - T6
     - cmpoff swept a 104 dB open stage in DC with 10 uV steps; its operating point failed in samples.
     - medium
     - The gain to n2 is taken by .ac at the parked operating point, held near vref_cal by a
       bench-side servo whose effect the ratio of node voltages leaves out.
     - cmp_referred row (2 seeds a corner)
     - Built; in CI of 2cea1a1 (.ci/run on a clean clone, 2026-12-25, OTA extracted) the row reads 0.002-0.006 uV at tt and fast (gain to n2 132-135 dB), but at slow seed 1 the servo left n2 off vref_cal (37 dB) and the row reads 222.8 uV, and seed 2 stopped in its operating point: cmp_referred pending (tool, with the slow servo named as the bench's own open point); three attempts in the design notes.
   * - T7
     - make startup ran five whole-buffer runs for 11 minutes; CI took 46 minutes.
     - medium
     - make startup is one run at tt; the whole-buffer benches stop CLK after DONE as the port
       contract allows, and their breakpoints stop with the clock.
     - .ci/run's time on a clean clone
     - make startup: one run at tt (0.80 ms to ready, 0.037 mV; 215 s with the OTA extracted, one run on a shared machine). CI: 4949 s before, 2816 s for 2cea1a1 (47 minutes; 352 CPU-minutes of simulation, of which start-up 88.5, calibration 77.2, cmpoff 44.9, trim 38.1, tempco 23.0), 3822 s for 72691c2 with the model, the logic bench and the flow (64 minutes, other simulations on the machine; 4422 s for 5334dd5 with two simulations beside it throughout; 357 CPU-minutes, and 857 s of planted faults, two of them rerunning the 14-minute logic bench). Unmet against 25 minutes after three recorded attempts (design notes): pending, ci_time.
   * - T8
     - Two review tables, and the run-mode lines and the operating-point guard copied into benches.
     - low
     - This table is the one table; benches/run_mode.inc and benches/op_guard.inc are included.
     - this file; the benches
     - Fixed; the clock and step control of the two whole-buffer benches is one include too (benches/clock.inc).

Fourth round: the slew-rate enhancer and power-down plan
--------------------------------------------------------

The plan's section on the slew-rate enhancer and power-down was read with the built netlists for
facts, and cases were worked by hand (nothing simulated). Neither part is built yet: each state below
is "for the enhancer / power-down work", and the rows and cells they need stand in signoff/pending
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - U1
     - A weak-inversion sense pair with its band edge at 20-40 mV pulls its output gate back with
       about 0.1 uA on 1 uA of standby: a 0.5 mA output device (30-60 fC of gate) turns off in
       0.3-0.7 us, gm t_off / CL = 0.9-2.1 at 1 nF against 0.3, and the two sections chatter.
       Buying 100 ns with standby takes iq_seeds over 60 uA.
     - high
     - Drive sized from the slew row (150-300 uA at slow, gm at most 1.2 mS beyond the band);
       t_off budgeted as gate charge over pull-back current (250 ns or less at slow); more drive only
       by a class-B pull-back; standby 0.5 uA or less.
     - the enhancer's bench (band edges, gate charge, t_off, opposite-section firings on a 1 nF step)
     - For the enhancer / power-down work: not built.
   * - U2
     - Power-down removes por's bias but not its state: por never re-asserts, the logic leaves reset
       two clocks after pd falls with the bias still off, and the MSB is decided on an unbiased OTA;
       with the start-up left free a pull-up fights por's reset for 10-20 uA.
     - high
     - pd holds the start-up with a series switch, forces por's reset and empties its timer, pulls
       mirror-fed nodes to their reset levels and turns the DAC's unit source off.
     - the power-down current bench (each block's current); wakes at slow after short and long
       power-downs and with VCORE at 0.9 V
     - For the enhancer / power-down work: not built.
   * - U3
     - The CI budget cannot be reached with the levers the plan named: with the wake runs, the 1 nF
       step and the enhancer's benches CI would take 380-400 CPU-minutes against 200.
     - high
     - A table per bench with its minutes, target and lever, summing to 200 or less (the plan's
       "CI budget"); the logic faults aimed at the RTL self-check and the reset test; cmpoff cut;
       one wake run a corner; the 1 nF step on the analog level.
     - the README's table of CPU-minutes per bench from the last CI
     - Taken up before the enhancer (V4 below); the wake runs, the 1 nF step and the enhancer's
       benches are for the enhancer / power-down work.
   * - U4
     - pd read low without VCORE wakes the buffer in sleep: a chip that asserts pd and then switches
       its core rail off draws about 17 uA for the whole sleep.
     - high
     - VCORE absent counts as power-down, through a latch on VDDA set by VDDA rising or VCORE
       falling and cleared only by pd low with VCORE present.
     - a wake case that drops VCORE during power-down
     - For the enhancer / power-down work: not built.
   * - U5
     - The model leaves out the enhancer: on transistors it removes 20-35 us of slewing, so the
       model's 0.2 V steps would be 24-42 % slow against the 15 % of model_settle.
     - medium
     - The model gains the enhancer (dead band, saturation current each side, turn-off) from the
       enhancer's bench at the corner.
     - model_settle row (model bench)
     - For the enhancer / power-down work: not built.

Fifth round: the landed design
------------------------------

The landed IP (model, logic bench, flow and datasheet in) was read as at a design review, by one
reviewer and by the review's own runs, each a single bench at one corner; its held-out decks stay
outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 15 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - V1
     - The calibration runs without VIN: cal bench at tt with VIN held at 0 V until 1.0 ms, the search
       ran to code 127 (the DAC unit is VIN over rppd), DONE rose at 0.831 ms, and once VIN arrived
       \|VOUT - VIN\| = 10.13 mV with DONE high.
     - high
     - A VIN-good term in por from its VIN follower (threshold near 1.1 V, with hysteresis); a lost
       VIN re-asserts reset and so recalibrates. The port contract states VIN's sequencing.
     - own row vin_late (bench vinlate, tt, in CI); make vin-late at slow and fast (sweeps/)
     - Fixed: por's VIN-good term (good at 1.03 / 1.07 / 0.99 V, lost at 0.94 / 0.99 / 0.89 V, tt / slow / fast, bias and por alone). vin_late met in the CI of b1c3920: 0.0372 mV at tt, DONE raised, por released 111 us after VIN starts, 0 edge faults; make vin-late (sweeps/vin-late.txt, recorded at e85216f, before the last OTA change): slow 0.0169 mV, fast 0.0522 mV, DONE raised, por released 161 / 74 us after VIN starts.
   * - V2
     - A supply rise inside the rated range fires por: VDDA 3.3 V to 2.5 V and back after 200 us with
       2 us or 10 us edges, the output parks and VOUT falls 145 mV at tt.
     - high
     - The path, found with a run, was not xcts: the VIN follower's Miller capacitor threw its output by about a volt on the edge and the VCORE check's tap crossed VCORE; its capacitor now goes to VDDA. The remaining 4.0-4.6 mV came from the bias current's dip on the edge, which the mirror multiplies by 70 into M14: the mirror gates now take their bias through an RC to VDDA (four long PMOS in triode, 9 pF of PMOS gate, bypassed while parked), drawn in the OTA.
     - own rows supply_step_por and supply_step (bench supplystep, every corner, both directions,
       1 us and 10 us edges)
     - Met in the CI of b1c3920 (OTA extracted): 1.31 / 1.47 / 1.23 mV at tt / slow / fast, por fired 0 times (4.27 / 4.62 / 4.02 mV before the filter).
   * - V3
     - cmp_referred at slow is the bench's state: the servo sits at its limit (inn - inp = +119 mV),
       n2 at 2 mV, M6 off, a state the calibration never visits; seed 2 found no operating point.
     - medium
     - The gain to n2 from a true DC point held by continuation (a 30 us power-up with two bench conductances that keep the stage off its rail, a DC sweep that removes them while a bench servo holds n2 at vref_cal, then op and .ac); the comparator's own offset in a deck of its own with its clock driver and shifters at vref_cal's common mode (1.34-1.53 V, not the 0.9 V of the plan); benches/cmpoff.py refers one through the other.
     - cmp_referred (cmpoff, every corner, seeds 1-2)
     - Met in the CI of b1c3920 at every corner with seeds 1-2: 0.0011-0.0037 uV at tt, 0.0011-0.0035 at slow, 0.0015-0.0076 at fast; 4.8 CPU-minutes for the row's six runs against 52 before.
   * - V4
     - CI does not fit a 2-core machine: 357 CPU-minutes of simulation (CI of 72691c2), about 180
       minutes on 2 cores against CI's 120.
     - high
     - The budget of the plan ("CI budget"): the whole-buffer runs keep the 1 ns breakpoint pairs only
       while the logic's outputs can move (benches/clock_run.inc); the small-signal benches take
       their operating point from a 300 us power-up at 1 nF; trim and tempco at 5 us a code; the
       comparator's benches cut; each planted fault aimed at its shortest check.
     - the README's table of CPU-minutes per bench (scripts/ci_minutes.py in .ci/run)
     - Not met. The CI of 0af95e4 took 4019 s on 8 cores; by its run folders (scripts/ci_minutes.py) 472.5 minutes of simulation, faults included: start-up 108.5 (15 runs, longest 11.8), calibration 86.1 (13, longest 10.7), trim 52.4, tempco 37.4, iqrun 26.1, logic 22.5 (one command), loop 21.0, mismatch 16.0, step 10.2 (52.5 before, V7), the rest at most 10.0 each. Attempts and figures in signoff/pending (ci_time) and the design notes.
   * - V5
     - The vos_cal run voided by "time reversal" (fast, 1 ms ramp, seed 2) is the tool's: the kept
       deck reran with five reversals and 0.1125 mV.
     - low
     - A fourth attempt by another route: the calibration bench runs the logic in Verilator, whose
       shim keeps no time; the logic counts the clock edges it took and the outputs that did not
       reach the circuit, and the bench compares them with CLK's own count.
     - vos_cal and own row cal_edges (every run of vos_cal); make verilator-check
     - Fixed: vos_cal met in every run of the CI of b1c3920 (0.004-0.120 mV; fast, 1 ms ramp, seed 2 at 0.120 mV), with 0 edge faults in every run of the three whole-buffer benches (cal_edges, startup_edges, vin_late_edges). The Icarus deck stays as tests/cases/cal_reversal.
   * - V6
     - Smaller: no bench covers the loop without the ADC load (61.8 / 62.6 deg at slow); the comment
       on cmp in rtl/sar_cal.sv had the sense backwards; the vref_cal replica's load copy scales with
       the bias while the real load is a fixed 60 kOhm (vref_cal 146 mV above the closed-loop n2 at
       slow); the loop's phase dips to -158 to -163 deg below crossover at 10 nF.
     - low
     - Own row pm_noload (loop bench with the ADC load removed, 1 nF and 10 nF, every corner); the
       comment corrected; the loop bench prints the least phase below crossover (phmin_deg); the
       replica and the doublet are left for the next compensation work.
     - pm_noload; loop bench
     - pm_noload met in the CI of b1c3920: 61.8 / 62.0 deg (tt), 61.8 / 62.6 (slow), 61.7 / 62.0 (fast) at 1 / 10 nF; least phase below crossover at 10 nF -161.4 / -157.7 / -163.2 deg (tt / slow / fast), printed by the loop bench; the comment on cmp corrected (80bfa2d). The replica's load copy and the doublet: open for the next compensation work.
   * - V7
     - Found by the CI of c3644b4 (this round's own, not the review's): the step bench's 0.8 V
       sustained-slew step takes VIN to 0.4 V, below por's new VIN-good threshold (lost at 0.89-0.99 V),
       so por parks the output mid-run: at tt the run took 21 minutes and its falling "slew" read
       0.99 mV/us (the parked output drained by the ADC load), at fast a slew measure found no
       crossing and voided the run (t_settle then has no value), at slow the run gave no figures within the
       30-minute limit. The 0.2 V steps (1.2 V to 1.0 V) also sit only 10 mV above the slow
       corner's lost threshold.
     - high
     - VIN stays inside 1.1-1.3 V: the bench is one transient from power-up, where the follower
       charges 10 nF from 0 V (the sustained rising slew, 0.5 V to 1.0 V), then VIN steps 1.1 V to
       1.3 V and back (t_settle, and the falling slew on the 0.2 V fall); model_step takes the same
       steps.
     - t_settle, slew (stretch): step bench; model_settle: model bench
     - Fixed; in the CI of b1c3920 (OTA extracted): t_settle 98.2 / 169.8 / 66.6 us, sustained slew
       6.0 / 4.4 / 8.2 mV/us (tt / slow / fast), model_settle 8.60 % at tt; the three step runs took
       10.1 CPU-minutes against 52.5.
   * - V8
     - Found by the CI of c3644b4: trim_step_seeds missed at slow, seed 1 (0.298 mV, codes 0-8) and
       trim_tempco at slow, seed 5 (1.315 mV). The signal-path benches held the OTA unparked from
       power-up, so the mirror bias filter of V2 was never bypassed and still charged at -20 C when
       the codes began (350 us) and when the cold point was read (380 us).
     - medium
     - trim, tempco, mismatch and iqrun hold calibrate and park from 25 us to 60 us (park to 62 us),
       after the supply ramp, so the filter is bypassed until the loop closes, as in the IP. Raised
       from 0 V with the supply, they stopped trim at tt, seeds 8 and 9, at 16.4 us in the CI of
       cec252f (timestep too small at vin).
     - trim_step_seeds, trim_tempco, vos_raw, iq_seeds, m13_floor
     - Fixed; in the CI of b1c3920 all 33 trim runs ended, largest step 0.206 mV (slow, seed 5), and
       trim_tempco read 0.023-0.089 mV.
   * - V9
     - Found by the CI of cec252f: the planted fault m14_sized_for_15ua was not caught. gain at fast
       gave no value after 14.4 minutes: the faulty follower held VOUT at the end of the power-up,
       the operating-point search failed and left no vout, the guard's check then read nothing and
       did not fire, and benches/devices.py voided the run on ngspice's errors.
     - high
     - The guard passes only on a check that reads a vout and prints a line when it fails;
       devices.py takes the failing values printed after that line and still fails a run with
       errors and no such line.
     - faults (m14_sized_for_15ua on gain); tests/test_devices.py
     - Fixed; caught in the CI of b1c3920 (gain -999 dB after the guard's line at slow and fast, 33.8 dB at tt).
   * - V10
     - Found by the CI of b1c3920: logic_bench and logic_reset_x gave no value. The logic and model
       benches, running at the same time, both asked make for build/model/mitrimbuffer.osdi, and
       the two OpenVAF runs wrote the same temporary object files; one link failed.
     - medium
     - .ci/run builds the model before sign-off (make model), and each compile writes a name of its
       own (the make's process number), moved in place when done.
     - logic_bench, logic_reset_x, model_settle
     - Fixed: with build/model removed, `signoff sim signoff/mitrimbuffer.toml logic model -j 2` at
       4ef4104 compiled the model in both benches at once and met logic_bench 0, logic_reset_x 0 and
       model_settle 8.60 % (the logic bench took 33 minutes). The CIs of 132065b (4506 s) and 0af95e4
       (4019 s; logic_bench 0, logic_reset_x 0) passed.
   * - V11
     - README and datasheet gave por's timer as 50 us at every corner; it follows the bias current.
     - low
     - Words: 50 us at tt, shorter at fast, longer at slow.
     - none (no bench times it)
     - Fixed in the documents.

Recorded runs
-------------

The make targets below are too long for CI. Each writes its result to sweeps/ with the command that
made it.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - target
     - corner
     - result (the files sweeps/NAME.txt)
   * - make vcore-late
     - slow
     - first cut: stopped at 691.5 us ("timestep too small"); no figure; not rerun
   * - make vcore-dip
     - tt
     - first cut: stopped at 1.6335 ms (d_cosim "time reversal"); no figure; not rerun
   * - make vcore-window
     - tt
     - present blocks (e2cc82e): VCORE held at 0.9 V for 300 us, por held and DONE low throughout (0.03 uV, 0.07 uV); por released at VCORE = 1.183 V on the way up, DONE at 1.2035 ms, 0.037 mV
   * - make clock-gated
     - tt
     - first cut: DONE fell at 1.3005 ms, rose again at 2.0835 ms; 0.061 mV
   * - make half-wait
     - slow
     - first cut: 16 clocks a decision: 0.027 mV, iq 37.5 uA
   * - make crossings
     - slow_cold, fast_hot_low, ss_passives_bcs, ff_passives_wcs
     - present blocks (e2cc82e), nominal devices, every bench ran at every crossing: bias_start 1.7-2.1 us, por release 1.017-1.020 V, gain 123.3-136.5 dB, pm 65.9-70.7 deg (1 nF and 10 nF), trim step 0.161-0.171 mV, cmp_referred 0.04-1.5 uV (the servo left n2 off vref_cal at the slow crossings: gain to n2 26 and 58 dB, so these read high), iq 43.6-60.0 uA (the iq row is set at tt; fast_hot_low reads 59.98 uA)
