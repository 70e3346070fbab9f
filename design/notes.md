# Design notes

Each failure met while building the first cut, with its symptom, cause and fix. Figures are from
the schematic unless a note says otherwise.

## OTA

**Single Miller capacitor alone is unstable at both loads.**
Symptom: the follower's loop gain was gm1/(s Cc) whatever the load, crossing at 1.5-2.6 MHz with a
negative phase margin at 1 nF and at 10 nF.
Cause: the Cc loop through n1, n2 and M13 holds the output as a Miller integrator up to MHz, where
M13 cannot drive the load, so the feedforward path through the mirror into M14 never takes over.
Only a Cc of about 2 CL/k (nanofarads) would hand over.
Fix: a stage-2 Miller capacitor Cm (15 pF, n2 to the source of M6) rolls the high-gain path off,
M13 runs in strong inversion (37 uS at 14 uA) and the mirror gain k is 60, so the high-gain current
gm1 gm13/(s Cm) falls below the feedforward k gm1/2 at about 13 kHz, under half the 10 nF
crossover. Cc stays at 1 pF. Cm is opened while parked so that n2 stays fast for the comparator.

**Sink current 14 % high, M14 at 48 uA instead of 33 uA.**
Cause: narrow-width threshold shift between a 1 um reference finger and 5 um sink fingers; the
mirror branch is a small difference (Is - It/2 - Idac), which multiplies every ratio error.
Fix: 1 um fingers throughout the sinks and their reference, and a cascode on the reference so its
VDS equals the sinks'.

**Output noise read 7 mV rms in .noise.**
Cause: ngspice's ideal switch, used at first as a stand-in for the input switch, injects noise at the
mV level. Fix: benches use the kit's transmission gates (the real inmux).

**Power-up peak is 2x the quiescent M14 current, not 3x.**
Cause: M2 can sink at most Is - Idac, so while the output charges the pair leaves 2 I10 in M5 and
M14 carries 2 k I10 (72 uA at tt, 58 uA at slow). Charging 10 nF from park to 1 mV takes 261 us at
tt and 373 us at slow (OTA bench). Fix: none in the first cut; the counted wait before DONE is
sized from the slow corner's charge time instead (450 clocks).

## Bias and power-on

**Bias current 2.06x from slow to fast instead of 1.7x.**
Cause: unequal VSD in the PMOS mirror and 2 V of VDS on a 1 um NMOS (DIBL).
Fix: self-biased cascodes in the core; the current now moves 0.3 % from 2.5 V to 3.6 V.

**por's headroom detector never saw a good tail at tt.**
Cause: 0.3 um wide PMOS in the 2:1 tail mirror (narrow-width threshold). Fix: every mirror device
1 um wide or more.

**bias_ok high with the start-up disabled.**
Cause: a cascode on the comparison device starved it in the leakage state. Fix: no cascode there,
and bias_ok also waits for the start-up node to drain, which only a real core current does.

**por released the logic at VCORE = 0.78-0.97 V (design review T4).**
Cause: VCORE-good was a long NMOS gate on VCORE against 25 nA, a threshold that moves with corner
and temperature. Fix: VCORE against 16/19 of VIN: a two-stage follower reads VIN through gates only
and drives a 19-unit rppd divider (8 MOhm, 0.15 uA); a PMOS pair compares VCORE with the tap; once
good, a switch shorts two units, so por re-asserts 22 mV lower. The old gate stays in series as a floor,
since the ratio alone reads good with VIN absent. porvcore bench: release at 1.019 V (tt), 1.022 V (slow),
1.017 V (fast), 2.6 mV sigma over 20 seeds at tt (signoff sim signoff/mitrimbuffer.toml porvcore, schematic).
Cost: por draws 1.07 uA at fast against its 1 uA budget, and the divider is about 0.015 mm^2 of rppd.

**por never released in 3 of 20 mismatch seeds at tt.**
Cause: the headroom detector's sink xnr was 4 um wide, equal to the tail, not the 0.83 of it that its
comment gave, so mismatch decided. Fix: 3.3 um; 20 of 20 seeds release. The headroom check now passes at
a VDDA about 0.1 V lower (1.99 / 2.08 / 1.90 V at tt / slow / fast, VDDA ramped to 3.6 V in 2 ms), still
under the VDDA-good check at tt and slow.

**The porvcore bench stopped at 12.35 ms with the cal line toggled at 20 kHz** (timestep too small,
"trouble at vin", the NaN of the T1 note). The bench holds the line steady, so its shifter switches only at
release and re-assertion; the shifter's level passing is read at the release.

## por: VIN-good and supply steps

**por released the logic with VIN absent (design review of the landed design, V1).**
Symptom: the calibration bench at tt with VIN held at 0 V until 1.0 ms: por released at 121 us, the
search ran to code 127, DONE rose, and once VIN arrived |VOUT - VIN| was 10.13 mV with no recalibration.
Cause: no check looked at VIN itself. The VCORE check compares with 16/19 of VIN and falls back to its
0.8 V floor, and the headroom replica reads good at a low VIN.
Fix: a VIN-good term, an NMOS with its gate on VIN over 24 rppd units (10 MOhm), placed in series under
the headroom sense so that it shares that branch's 25 nA and adds no static current. It is good above
VGS + 25 nA x 10 MOhm, where the PTAT drop offsets the fall of VGS with temperature: 1.03 / 1.07 / 0.99 V
at tt / slow / fast on a rising VIN, and lost at 0.94 / 0.99 / 0.89 V, since all_ok shorts three units
once everything is good (bias and por alone, VIN ramped at 1 V/ms). With the first cut's por the same
run released at VIN = 0 V. A single long-channel gate on VIN would have spread 0.5-0.7 V over the corners.
vinlate bench (the calibration bench with VIN rising in 50 us from 300 us after VDDA is up, 1 nF,
nominal devices): 0.0372 / 0.0169 / 0.0522 mV with DONE raised at tt / slow / fast, por released 111 /
161 / 74 us after VIN starts to rise (tt in CI, row vin_late; slow and fast by make vin-late).

**A supply step inside the rated range fired por (design review of the landed design, V2).**
Symptom: run-mode follower at 10 nF, VDDA 3.3 V -> 2.5 V and back: with 2 us and 10 us edges por fired on
the rising edge, the output parked and VOUT fell 145 mV.
Cause: not the timer's coupling capacitor (xcts), which had been suspected: bias and por alone, VDDA
stepped 3.3 -> 3.6 -> 2.5 -> 3.6 V with 1 us edges at tt, ts stayed at 0 V, held by xnts. The VIN
follower's output vo went to 2.2 V on the rising step (0.3 V on the falling one) and took tens of us
to return. Its compensation was a Miller capacitor from vo to the output device's gate ao, so at a
supply edge ao stayed with vo while the source of xa1o moved with VDDA, and xa1o's VSG took the whole
step. The divider's tap followed vo above VCORE, and the VCORE check reset the timer.
Fix: the capacitor from ao to VDDA, so that ao rides the step. vo now moves -48 / +37 mV on 1 us steps
at every corner and por holds. The follower is less damped than with Miller compensation (a 10 mV step
of VIN overshoots by about 50 % at fast and settles in 20 us), which the VCORE check's 60 mV margin at
the lowest VCORE covers. Tried and dropped: 0.2 pF of Miller capacitance beside 2 pF to VDDA (vo
0.75-1.7 V on the step, por fired), and 1.2 MOhm in series with the capacitor to VDDA (a clean
small-signal step, but vo 0.57-3.5 V on the supply step, because xa1o's gate capacitance then holds ao).
supplystep bench (the run-mode follower at 10 nF, VDDA 3.6 -> 2.5 -> 3.6 V with 1 us edges, then with
10 us edges): por fires 0 times at tt, slow and fast (row supply_step_por). The start-up bench at tt
is unchanged in error (0.0372 mV) and reaches t_ready at 0.773 ms against 0.800 ms before; porvcore at
slow still releases at 1.0215 V.

**VOUT moves 4-4.6 mV on a 1 us supply step, with por held (row supply_step, not met).**
Symptom: supplystep bench, 10 nF, code 64: 4.27 / 4.62 / 4.02 mV at tt / slow / fast against 2 mV; at tt
the 1 us fall of VDDA gives +2.4 mV, then -4.2 mV 4.7 us later, and the output is back within 0.1 mV
after about 15 us; the 10 us edges give -2.18 and +1.87 mV.
Cause: the amplifier's rejection of a fast supply edge; por, the shifters and the control lines do
not move (por within 0.1 mV of ground throughout). At tt, on the 1 us fall, M14's gate (the mirror gate
g14) does not follow VDDA: VSG(M14) is 66 mV larger at the end of the edge and 190 mV smaller 2 us later,
while n1, n2 and the folding nodes move by 120-190 mV, and M14's current swing is the deviation
(a copy of the bench saving the OTA's nodes).
Fix: a filter on the OTA's mirror-gate bias (next section).

**The supplystep bench takes 215 / 405 / 227 CPU-s a corner (tt / slow / fast), not the minute aimed at.**
Cause: the operating-point guard's power-up (600 us at 100 ns steps, 7,900-8,300 points) is nine tenths
of it; the steps themselves are 890-1,020 points. Fix: none here; a shorter power-up in
benches/op_guard.inc would shorten every run-mode bench.

**por draws 1.09 uA at fast against its 1 uA budget.** The VIN-good term adds no static current
(bias and por alone, VIN at 1.3 V: 0.885 uA at tt before and after, 1.079 uA before and 1.086 uA after
at fast, 0.738 uA at slow); the excess is the first cut's, mostly the VCORE divider (see above).
Not mended: halving the 25 nA pull-ups would not reach 1 uA by itself, and a smaller vnb current
would move the headroom replica off the OTA input's current density.

## OTA: supply-edge rejection

**The bias current dips on a fast VDDA edge, and M14 carries 70 times a difference of it (row supply_step).**
Symptom: the deviation of the section above (4.27 / 4.62 / 4.02 mV at tt / slow / fast against 2 mV).
Cause, from a copy of the composed supplystep deck saving the OTA's and the bias block's nodes (plain
ngspice, tt, the OTA's schematic, 3.84 mV there): on the 1 us fall the bias core's vn drops 35 mV and
the OTA's reference diode loses 90 mV of VSG, so for 2-3 us the tail and the sink reference carry a
fraction of their current. The tail follows at once, while the sinks follow through the pole of nr
(about 3 pF of sink gates on their reference diode; nr recovers in about 1 us). M14 carries k (Is - It/2), a small
difference, so the lag between the two swings VSG(M14) by +66 mV and then -200 mV (M14 nearly off for
1.5 us), and the output takes the integral. On the 10 us edges the bias current sits about 11 % low
for the whole edge (VSG of the reference diode -16 mV), which alone gave -2.0 mV at tt.
Candidates, each on the same deck copy at tt (schematic OTA, plain `ngspice -b run.sp`, about 110 CPU-s
a run), figure dev_mv:
- 5 pF from VDDA to M14's gate: 3.34 mV. The gate is not the cause, and 5 pF moves the mirror-gate
  pole (1.2 MHz, 0.48 pF) below the 1 nF crossover. Dropped.
- 9 pF of PMOS gate from VDDA to the reference diode's node alone: 3.07 mV. tau = C / gm(mp0) is under
  2 us, shorter than the dip. Dropped.
- An RC on the mirror gates (ibf) with the reference diode outside it, ideal 1 MOhm and 20 pF (a
  bound, not a design): 0.75 mV.
- The same with four 0.3u/10u PMOS in triode (gates on vss) as the resistor: no capacitor 3.61 mV
  (10 us edges worse, -3.0 mV, because the resistor's gate-to-channel capacitance ties ibf to ground);
  with 3.7 pF of PMOS gate 1.51 mV; with 9 pF 0.91 mV; eight resistor devices and 9 pF 1.00 mV, two
  and 9 pF 1.07 mV; eight and 18 pF 0.63 mV.
Fix (kept): four 0.3u/10u PMOS in triode (2.6 MOhm at tt, 13 MOhm at slow, 2.3 MOhm at fast, each
corner's VDDA and temperature) from the reference diode to ibf, 9 pF of PMOS gate (two 100u/10u devices,
source, drain and well on VDDA) from ibf to VDDA, so tau = 33 us at tt beside the 3.3 pF of mirror
gates; a 1u/0.5u PMOS on parkb bypasses the resistor while parked, so the bias settles at power-up as
before and the calibration never runs on a filter that is still charging. rppd would need 10,000 to
50,000 squares for the same resistance, and a MIM three times the area of the gate oxide.
The capacitors are two new PMOS bands of ten 10u/10u fingers (the OTA grows from 109.8 x 200.8 um to
109.8 x 236.0 um); the resistor devices and the bypass sit at the ends of the cascode band, each on its
own diffusion, because a shared 0.3 um strip would leave Metal1 under its minimum area.
supplystep bench, OTA extracted, `signoff sim signoff/mitrimbuffer.toml supplystep --corner C
--samples 0 -j 1`: 1.31 / 1.47 / 1.23 mV at tt / slow / fast (183 / 297 / 159 CPU-s), por fires 0 times.
The other rows on the same OTA, each `signoff sim` at one corner: loop at slow 64.5 / 73.3 deg at
1 / 10 nF and pm_noload 61.8 / 62.6 deg, at fast 62.9 / 65.8 and 61.7 / 62.0 deg (least phase below
crossover at 10 nF -157.7 and -163.2 deg), as before; gain at tt 132.4 dB; noise at tt 6.72 uVrms;
iqrun at slow (nominal) M13 7.19 uA, M14 27.19 uA, VDDA 39.4 uA; biasup at slow 1.86 / 0 us (1 us
and 1 ms ramps); startup at tt 0.0372 mV and t_ready 0.773 ms, as before; otaloop (the drawn OTA alone, LVS
matched) at slow 62.7 / 70.3 deg, as before. benches/op_nodes.inc is typed out again for the new nets
(scripts/op_nodes.py).

## Trim DAC

**128 codes took 20 minutes a corner, and the whole buffer's operating point stalled.**
Symptom: 10 s per operating point; the follower with the DAC in it did not converge in a minute.
Cause: 129 unit instances of eight-high stacks made a matrix of about 4000 equations.
Fix: one stack per bit, 2^k unit fingers wide. Its gate area, and so its mismatch, is that of 2^k
separate units, at a thirtieth of the devices. The stacks are now two high (4u/10u fingers, 80 um^2 a
unit): taller stacks of narrower fingers matched no better and left nodes near zero bias while the
reference started, where the PSP model's Newton iterates failed.

**A DC sweep of the 128 codes needs gmin stepping at every point and stalls at some codes.**
Symptom: codes 68, 81 and 89 did not converge; 128 separate operating points took over 20 minutes.
Cause: the follower's loop gain of about 120 dB with the DAC's high-impedance nodes.
Fix: the trim bench steps the codes in time, as a binary counter of pulse sources, 10 us a code on
1 nF, and reads the offset at the end of each slot: 13 s a run.

**A code found at 27 C was worth 19 % more at 85 C (design review S1).**
Cause: the unit was a fixed fraction of the bias current, and the pair is in weak inversion, so a
code was worth volts in proportion to kT/q.
Fix: the unit is VIN over rppd: a five-transistor amplifier (its gate on VIN only) holds VIN across
Rdac, 24 strips like R1's (0.5u/206u, 2.57 MOhm), and 104 reference units share its 0.47 uA. Since the
tail is n UT ln8 / R1, a code is worth about VIN R1 / (Rdac Nref) volts, flat over temperature and
resistor corner. The DAC's own sinks (two of 64 units from the same reference) take its common mode
back. tempco bench at tt: the 27 C code (64) holds 0.034 mV at -20 C and 0.040 mV at 85 C; trim step
0.164 mV at tt (signoff sim signoff/mitrimbuffer.toml tempco / trim --corner tt, schematic). The
trim bench now leads by 350 us: at slow the follower takes about 250 us from power-up to settle at
code 0, and a 150 us lead read steps of 0.9 mV at codes 0-10.

**Largest step 0.26-0.27 mV, over the 0.25 mV limit.**
Symptom: trim bench, 71 reference units: 0.267 mV at tt; 88 units: 0.214 mV at tt, 0.262 mV at fast.
Cause: the step is a fixed fraction of the tail current over gm1, and gm1 is in weak inversion, so the
step grows as kT/q (19 % from 27 C to 85 C), besides the LSB being set too large.
Fix: 104 reference units, 4.8 nA a unit: 0.181 mV at tt, 0.171 mV at slow, 0.221 mV at fast. The
sinks M3-M4 went from 7.9u to 7.6u so that the folding branches keep their current with the smaller
DAC. The step's temperature drift after calibration stays open (design review S1).

## Comparator

**Hysteresis of a few mV.**
Cause: the SR latch loaded the StrongARM's outputs directly, and its input capacitance depends on its
state. Fix: equal inverters on both outputs ahead of a NAND SR latch.

**Comparator stalled the solver at its decisions (timestep too small, trouble at q, qb, tail).**
Cause, as first read: internal nodes with nothing but device capacitance regenerate in picoseconds.
Fix: 10 fF of estimated wire on every internal node (tail, x1, x2, o1, o2, s1, s2, q, qb, n1, n2, ckb);
the comparator alone then ran 800 decisions. In the cmpoff bench it still stalls: see the stall
traced to the model's impact-ionization term below.

## Whole buffer and its simulation

**The whole buffer stopped at logic events: "time reversal ... in Icarus Shim VPI".**
Cause: d_cosim cannot take back a logic step; when the analog step that crossed a clock edge was
rejected after Icarus had advanced, ngspice asked it to go back.
Fix (bench side): a 1 kOhm dummy source with breakpoints 20 ns before every clock edge keeps the step
that reaches an edge short. No reversal has been seen since.

**Then it stopped just after a logic output changed: timestep too small, trouble at xmux.ron or qb.**
Symptom: at tt the start-up stopped at 379.501 us, the moment cal_n left the logic, and in samples at
comparator clock edges. The same analog level driven by a PWL source through the same bridge and
buffer ran through; driven by a small Verilog counter through d_cosim it stopped at the same moment.
Cause: the logic's output bridge switched in 2 ns, and the stock buffer after it in a few ps onto no
load; with the logic in d_cosim ngspice could not find a step past that edge.
Fix: the bridge ramps in 20 ns (the stock buffers after it give the real edge), and the control lines
from the logic to the analog level carry their estimated 20 fF of wire. With both, the start-up at tt
runs through; some mismatch samples still stop a few ns into the cal_n edge (trouble at vin), which
is the stall of the next note.

**Benches without the logic stopped at an arbitrary point of a settling: timestep too small at vin.**
Symptom: trim bench at tt at 31.3 us whatever reltol, abstol, gmin, itl4, trap or bypass; mismatch and
trim samples likewise. A copy of the kit's model cards with impact ionization off (swimpact = 0), used
for this diagnosis only and for no figure, ran; so did driving vin from 1 Ohm. Lengthening the input
switches' PMOS from 0.4 um to 0.5 um or a 2 pF filter at VIN moved the stall but did not remove it.
Cause: not found; the stall follows the kit's PSP 103 impact-ionization term.
Fix (bench side): trim and mismatch take steps of 20 ns at most; all 36 trim runs and the mismatch
samples ran so. The input switches keep 0.5 um and the 2 pF input filter, which stand on their own
(switch charge at VIN).

**Comparator bench stopped at a decision whatever the comparator's lengths or input load.**
Symptom: cmpoff stopped at 82.0015 us (a clock edge) with 0.45 um or 0.5 um devices and with 15 fF or
100 fF at its inputs; the comparator alone with its shifters stopped at 210 us. With the diagnosis
copy of the model cards (impact ionization off) the comparator alone ran the whole ramp.
Cause: the stall above, at the comparator's regeneration.
Fix (bench side): 20 ns steps at most, and a ramp of 50 decisions instead of 200 (4 mV a decision is
still far under a microvolt at the OTA's input).

**The stalls at "vin": the bias block's start-up pull-up (design review T1).**
Symptom: the whole buffer at tt, mismatch sample 1, stopped at 386.507 us, a few ns into the cal_n
edge ("timestep too small, trouble with node vin"); the comparator bench's operating point failed in
its samples with "trouble with node vinp", even with VIN driven from 1 Ohm and with 2 pF on it.
Cause: when ngspice's matrix goes to NaN it names the first node of its list, which is vin (or vinp)
in every bench, so the name said nothing. A copy of the kit's model cards with impact ionization off
(swimpact = 0, kept outside the project, used for this diagnosis and for no figure) was given to one
block at a time: with it on the bias block alone, then on its ten-device pull-up alone (xsu1-xsu10),
then on xsu6-xsu10, the comparator bench's operating point converged; with it on inmux or on the
comparator the whole buffer still stopped at 386.507 us, and with it on the pull-up alone it ran past.
The pull-up was ten 0.3u/10u PMOS in series with their gates at vss, each in deep triode at
VSG = VDDA with 0.3 V across it, where the model's impact-ionization term fails Newton's iteration.
Fix: the pull-up is three diode-connected 1u/10u PMOS, which stands on its own: its current is least
while the core runs (25 nA at tt, 112 nA at fast, 17 pA at slow, against 0.1 uA before, all far under
mx's 1 uA), no device sits in deep triode or under 1 um of width, and at zero bias any current above
mx's leakage still lifts x and starts the core. (The diagnosis decks are not kept: they need the altered model cards. The buffer's
figures after the change are in the README, from CI.)

**The comparator bench's gain to n2 (design review T6): three attempts.**
Symptom: the DC sweep of the parked 104 dB stage in 10 uV steps failed its operating point in samples.
Attempt 1: .ac at an operating point held by a bench-side servo through 1 GOhm and 1 kF (open above
1e-12 Hz). The plain operating point failed with the servo's loop round the open stage, and the
power-up transient kept the 1 kF at 0 V, so inn sat at 0 V. Attempt 2: the servo as a direct gain of
0.1 (inn = vinp + 0.1 (vref_cal - n2)), the gain as the ratio of the nodes' own AC voltages, which the
servo does not enter. It ran at tt (134.5 dB) and at slow (58-65 dB with n2 held 0.3-1 V off vref_cal,
so the stage nearer a limit and the referred offset larger than at the decision point: 6.9 and 9.7 uV),
but the loop rang through the comparator's transient, 15 minutes a run at slow. Attempt 3: the servo
switched off for the transient (the comparator under test has its own inputs), and por's input diode
standing for por, whose start-up states stalled the operating point ("trouble with xpor.va_b"): the
operating point is found, and the transient stops at a decision at tt (42.0 us, NaN; kept as
tests/cases/cmpoff_stall). The row stays pending with its tool reason.

**cmp_referred at slow read a railed state of the bench (design review of the landed design, V3).**
Symptom: slow seed 1 read 222.8 uV: the servo of attempt 2 sat at its limit (inn - inp = +119 mV,
n2 at 2 mV, n1 at 1.80 V, M6 off, 37 dB to n2); seed 2 found no operating point.
Cause: a plain op of the parked 135 dB stage, in a loop or not, is not found from ngspice's start
at slow: gmin and source stepping fail and the transient fallback returns where it stopped, not a
DC point. A bisection on the input with such ops read n2 non-monotonic in the input and 73 dB at
slow seed 1; nodesets from a power-up in which the stage rails did not help. A servo run through
the power-up cannot settle: the stage's DC gain is 135 dB with its first pole near 1 kHz, so any
loop round it crosses over in the MHz, past the n2 and mirror poles, unless its gain is so low that
its integrator takes seconds to remove a few millivolts.
Fix: benches/cmpgain.sp takes the point by continuation: a power-up transient, nodesets from its
last point, a DC sweep (first of the servo's gain, now of the homotopy of the next note but one),
nodesets again, then op (converges at once) and .ac at 0.01 Hz at that held point; n2 sits within
0.1 uV of vref_cal. The
comparator's own offset runs in benches/cmpvos.sp (comparator, clock buffer, shifters only), and
benches/cmpoff.py refers one through the other.

**The comparator decides at 1.34-1.53 V, not 0.9 V.**
Symptom: at the held point vref_cal reads 1.39-1.43 V at tt, 1.49-1.53 V at fast and 1.39 V at slow
seed 2; the old bench ramped the comparator about 0.9 V, the plan's figure.
Cause: the replica's operating point, not the plan's estimate.
Fix (bench): cmpvos.sp ramps about the corner's own vref_cal (vcm from cmpgain.sp). The comparator
still decides there at slow (2.5 V, -20 C), with 1.1 V for its input pair and tail.

**The servo's DC sweep did not reach the held point at slow, mismatch seed 1: a homotopy does.**
Symptom: at slow seed 1 the sweep of the servo's gain stopped where the stage leaves its rail (servo
DC gain 7.9e-4, vu = -15.1, inn moved about 1 mV) and the operating point after it was not found;
tt seed 1 failed at the same step and was only rescued by the final op (132 CPU s against 36 s). An
odd-power map of the gain failed at slow seed 2 as well, steps of 0.05 and 0.02 decades failed at
the same point or ran out of time, and power-ups with the input 20 mV either side of VIN did not
finish. Seed 1 at slow was held once (135.6 dB), from a 300 us power-up with the servo on as a PI
loop (506 CPU s, not settled).
Cause: on the way off the rail n1 must fall from 1.8 V to M12's gate voltage and M6 turn back on
while the servo's gain hardly changes, so the internal nodes jump between two sweep points; every
failed step then ran gmin and source stepping and the transient op, which destroyed the
continuation and cost most of the run time. Any servo stable round the open 135 dB stage (first pole
near 1 kHz) needs seconds to move inn by a millivolt, so a transient cannot do it either.
Tried and dropped (slow, seeds 1 and 2, one run each):
(1) a sweep of the servo's set point (vref_cal - v(off), off from the railed n2 - vref_cal to 0) at
DC gain 1e4: the first step off the rail already failed, gmin and source stepping off or
itl2 = 500 alike; n2 is no measure of the internal nodes while it sits on its rail.
(2) the input ramped 6 mV up and 12 mV down in the power-up, nodesets where n2 crosses vref_cal,
then the op with the servo on: the crossing lags the DC point by about 0.85 mV (1.8 mV against
0.95 mV), the internal nodes are slewing there, and the op was not found.
Fix: a homotopy in conductances. Two bench conductances of 10^-h S, n1 to n2 and n2 to vref_cal,
and the servo's DC gain 10^(h-6) up to 1e4. The power-up runs at h = 3 (the stage has a gain of
about one and cannot rail), then a DC sweep of h from 3 to 16 in tenths of a decade, each point
solved from the last, nodesets, and the op at h = 30 (1e-30 S) converges at once. n2 stays near
vref_cal all the way, and no run needs gmin or source stepping. All seven runs met, with the same
gains as before wherever the old sweep had held, and at slow seed 1 that of the one long servo run:
tt 135.000/133.960 dB, slow 135.620/134.445, fast 132.776/131.912 (seeds 1/2), tt without mismatch
134.45; vos_in_uv 0.0012-0.0044. Cost (power-up 30 us): 32-40 CPU s a run, 250 CPU s for the seven
(signoff sim ... cmpoff --corner C --samples 2 -j 2, and --samples 0 at tt). In cmpgain at tt,
seed 2: power-up 19 s, sweep 1.6 s, op and .ac 2.2 s; cmpvos 15 s. Before, the 60 us power-up with
the stage railed took 27 s at slow, and a failed sweep step's fallbacks about as much again.
Slow seeds 3 and 4, outside the row, held as well (134.943 and 135.896 dB, no stepping).

**The calibration ran to code 0: VOUT 11 mV from VIN at tt.**
Symptom: startup bench, err_mv 11.3; n2 sat at 0 V through all seven decisions while vref_cal was at
1.3-1.7 V, so every bit was cleared.
Cause: the comparator had n2 on its + input, so q was high for a code that is too high; the logic
keeps a bit while q is high, which it takes to mean "still too low".
Fix: vref_cal on the comparator's + input. err_mv 0.061 at tt (signoff sim signoff/mitrimbuffer.toml
startup --corner tt, schematic).

**Small-signal benches at slow printed figures of a wrong circuit (gain -43 dB, noise 0.54 uVrms).**
Symptom: at 2.5 V, -20 C the operating point of the follower is not found by gmin or source stepping;
ngspice's transient fallback left M13 off and the loop railed, and the noise figure from that state
passed its row.
Cause: the nodesets are those of tt (benches/nodeset_run.spice), far off for the VDDA-referred nodes
at 2.5 V. The circuit itself works at slow: the whole start-up there settles to 0.027 mV.
Fix so far: gain, loop, noise and psrr check that VOUT is within 10 mV of VIN after the operating
point and print a failing value otherwise. Open: nodesets that follow the corner's supply.

**The whole buffer's supply current varies from 33 to 81 uA over mismatch samples (48 uA nominal)
(design review T3).**
Cause: M14 carries k = 60 times the folding branch current, which is the small difference
Is - It/2 - Idac/2 (about 0.56 uA) of larger sink and tail currents from separate mirrors of small
units (1u/2u mirror units, a 1 um sink reference), and the DAC's common mode entered it.
Fix: the branch current is a ratio of unit counts from one reference: one PMOS unit (12u/8u) sets the
tail (six units) and the sink reference (one unit), one NMOS unit (2u/20u) the sinks (seven units a
side, two-high stacks) from a two-unit reference, so I10 = (7/2 - 6/2) Iref = 0.5 uA; the trim DAC
takes its own common mode back (its own sinks), and k is 70. iqrun bench at tt: 51.4 uA in all, M14
35.6 uA, M13 15.6 uA (signoff sim signoff/mitrimbuffer.toml iqrun --corner tt, schematic); the rows
iq_seeds and m13_floor hold it over seeds (CI). After the ratios, the largest error left was the
bias block's own current (sigma 6.5 % over 24 seeds at tt, mostly mn1), which scales every OTA
current: the bias core and output devices are now four times larger (mn1 160 um^2, mp1-mp2 5u/10u),
which brings it to 3.3 % with the same nominal currents. With that bias, in a working copy before the
present trim DAC and por were merged: iqrun 47.7-54.8 uA over seeds 1-10 at tt, M13 at least 4.74 uA
over seeds 1-10 at slow; pm 66.5/68.8, 67.2/73.3, 65.6/65.8 deg; gain 120.9, 140.5, 113.7 dB; noise
6.72, 6.20, 7.41 uVrms; t_settle 92.7, 149.8, 64.5 us (tt, slow, fast; signoff sim, schematic).

**Small-signal operating point: optran stalled at tt and fast, and a plain op put por back in reset.**
Symptom: the power-up transient op (optran) stopped at tt and fast ("trouble at vin", NaN); a plain op
after a power-up transient dropped por back into reset at slow (its timer latch has two DC states), or
failed with seeds. Fix: a ramped 1 ms power-up, then a nodeset on every net of the analog level from its
last point (benches/op_nodes.inc, written by scripts/op_nodes.py, whose test fails while the list is
stale), reset, and the operating point solved from there. iqrun and the noise and loop benches at slow
also stopped in their power-up transients (89.4 us, 99.8 us, at vin) until 20 ns and 100 ns maximum
steps.

**CI took 82 minutes on 8 cores (design review T7): where the time went, and what was cut.**
Symptom: the clean-clone CI of the present blocks passed in 4949 s. Per run (one core each, CI of
89debe9 under load): whole-buffer start-up and calibration 8-30 min, the loop and small-signal runs
2-15 min, trim 3-4 min each of 31.
Cause, read from the time points of one start-up at tt with a 1 ms ramp (75,549 points, 321 s): 30
points a microsecond from start to end. The step-control source had two 1 ns edges a period, one
before each clock edge; each edge is a pair of breakpoints 1 ns apart, after which ngspice restarts
at a tenth of the gap (0.1 ns) and doubles back up, 17 points a pair. It went on after DONE, where
the clock is stopped, until 1.2 ms after the ramp. The short benches (trim, tempco, mismatch, iqrun)
took steps of 20 ns at most, kept from before the bias pull-up was mended (T1), and the small-signal
benches' power-up ran 1 ms in 100 ns steps.
Fix: (1) one breakpoint pair a period, before the rising edge only, where the logic's outputs move
(benches/clock.inc, shared by startup and cal); (2) at DONE the bench stops, takes the breakpoint
source away and resumes with steps up to 2 us (the figures at tt, 1 ms ramp, are the same to the last
digit: err 0.0371911 mV, t_ready 0.860967 ms; 33,026 points, 174 s); (3) steps of the print step
in trim, tempco, mismatch and iqrun (trim at slow 209 s to 49 s, the same figures; 10 seeds at slow
ran); (4) the small-signal power-up 600 us instead of 1 ms (step at slow: t_settle 150.5 us as with
1 ms). Tried and dropped: a breakpoint 20 ns before the edge without the 1 ns pair (a trapezoid
pulse, or no analog source with an event-domain oscillator instead): the step reaching the edge grew
to 20-900 ns and the start-up stopped at tt at the first calibration edges (1.0065 ms, timestep too
small; 1.1675 ms, time reversal). Steps of 1 us in trim and tempco stopped at 540 us (trouble at vin);
in the small-signal power-up the loop run at slow stopped at 124 us. The step bench at 1 us steps
saved 20 % only and was left as it was.
Also tried and dropped: breakpoints only from 0.7 tramp on, while por holds the logic in reset
before that (no output moves then; a run at tt without any breakpoint had passed the ramp): the
start-up at slow with a 1 ms ramp stopped at a decision edge, 1.1275 ms (timestep too small), with
the breakpoints in place there. The stalls move with the step history, so each such change needs
every corner and seed to show it safe. The drawn OTA's extraction (198 devices where the schematic
has 53) makes a whole-buffer run about 1.3 times longer (start-up at tt, 100 us ramp: 215 s against
163 s, one core each on a shared machine).

**CI's 357 CPU-minutes against 200 (design review V4): the stall of "breakpoints only after 0.7 tramp".**
Symptom: with the 1 ns breakpoint pairs dropped while por held the logic in reset, the start-up at
slow with the 1 ms ramp stopped at 1.1275 ms: "time reversal (1.127500999 -> 1.127408484 ms)", then
"timestep too small". Cause, read from the run's time points: there was no pair before that edge at
all. The pairs were switched back on at por_n with `alter @vbp[pwl]`, but ngspice sets a PWL source's
next breakpoint only when the run reaches the source's last one, and the flat level it had held
([0 0 1 0]) had its next corner at 1 s: the step that carried the decision edge of 1.1275 ms was
93.5 ns long and was rejected after the logic had taken the edge. Fix: the flat level keeps one
corner every 20 us, so that the pairs are scheduled within 20 us of the switch, well inside the 34
clocks after por_n in which no output of the logic moves (benches/clock.inc); the switching is one
include, benches/clock_run.inc: no pairs from 0 V until por_n, pairs through the search, none in the
counted wait until 10 clocks before DONE, none after DONE. The start-up at slow, 1 ms ramp: the same
figures to the last digit (err 0.0169106 mV), 8.7 minutes against 19.7 (signoff sim startup --corner
slow --at tramp=1m, one run each, the machine loaded alike); the calibration at tt, 100 us ramp:
0.0371907 mV and 51.2672 uA as before.
Also cut: the small-signal benches' power-up (benches/op_guard.inc) runs 300 us with the load
capacitor at 1 nF instead of 600 us at the bench's own (a capacitor does not enter the operating
point; the charge of 10 nF alone took 300 us at slow): loop at slow, both loads, the same figures
to the last digit, 4.2 minutes a run against 6.3. trim and tempco step a code every 5 us instead of
10 (eight time constants of the follower on 1 nF at slow): trim at slow 10,109 time points, its
steps within 0.4 uV of the 10 us run's (0.16315 against 0.16279 mV); 25 of each slot's 51 points are
the 0.2 us step limit, the rest the code's edges. The planted faults are aimed at their shortest
checks: the logic's at the reset test (make logic, seconds), the trim DAC's at the trim bench (three
runs) instead of the 14-minute logic bench.

**The step bench at slow printed its failing values after the power-up was cut to 300 us.**
Symptom: in the CI run of d1c5c8c (stopped early), step at slow printed t_settle_us = 1000,
the guard's failing value, while loop, noise and gain at slow passed their guards. Cause: the bench's
input source steps by -0.2 V at 101 us, inside the power-up that finds the operating point; with 600
us the follower had settled on it by the end, with 300 us (and, at slow, the mirror filter's 170 us
added by the supply-step fix) it had not, and the guard read more than 10 mV. Fix: step and
model_step hold their input steps flat during the power-up (reset restores them for the steps).
Also met: a local run with a stale build/layout (the OTA drawn before the filter) stopped at once
on ".nodeset syntax error" for the filter's nets; CI rebuilds the layout first.

**The step bench's slew step goes below VIN-good: CI of c3644b4 failed on t_settle (review V7).**
Symptom: step at tt ran 21 minutes and printed t_settle 93 us and a falling sustained slew of 0.99
mV/us; at fast a slew measure found no crossing and the run was voided (t_settle without a value);
at slow the run gave no figures within signoff's 30-minute limit. Cause: the bench steps VIN from 1.2 V to 0.4 V
for the sustained slew (2.1-2.6 ms), below por's VIN-good threshold added for V1 (lost at 0.89-0.99
V); por parks the output, which the ADC load then drains at 1 mV/us, and the timer and shifters
switch in the middle of the run. The 0.2 V steps to 1.0 V also sit only 10 mV above the slow
corner's lost threshold. Fix: VIN stays inside 1.1-1.3 V. The bench is now one transient from
power-up: the supplies and VIN (1.1 V) ramp in 20 us, por releases the shifters, and the follower
charges 10 nF from 0 V, the IP's own power-up charge, where the sustained rising slew is read
(0.5 V to 1.0 V); VIN then rises to 1.3 V at 800 us and falls back at 1.8 ms. The falling slew is
read on the 0.2 V fall (20-80 %), the largest fall inside VIN's range. model_step takes the same
1.1-1.3 V steps. By signoff sim, OTA extracted: t_settle 98.2 / 169.8 / 66.6 us (rising the slower),
sustained slew 6.0 / 4.4 / 8.2 mV/us (tt / slow / fast); the slow run took 5.2 minutes, tt and fast
about 2 each, against 21-30. With the step limited to 1 us (0.2 us before) the slow run printed
the same figures to 0.2 us and took 5.2 minutes against 8.8 (the machine loaded alike).

**Every whole-buffer bench in Verilator; without any breakpoint pair the runs stopped after a decision.**
With the logic in Verilator (calibration bench first, then start-up and vinlate, so that the three
whole-buffer benches run one logic image and each prints its edge counts, benches/logic_edges.inc),
the pairs were taken away altogether, since a rejected step after an edge is not an error there.
The calibration at fast, 1 ms ramp, nominal, ran so (0.0521739 mV, 1520/1520 edges, two "XSPICE
time is behind vtime", 285 s against about 360 s), but the start-up stopped with "timestep too
small" 0.5-2 ns after a decision edge at tt, 100 us ramp (300.502 us) and at slow, 1 ms ramp
(1.1205 ms): the pairs also keep the step small where the trim lines and cmp_ck switch. Kept: the
pairs where an output can move. Verilator and Icarus took the same time on the same deck (start-up
at tt, 100 us ramp: 307 s and 294 s, the machine loaded alike). The pairs were then cut to the edges
where rtl/sar_cal.sv moves an output (benches/clock_run.inc): after the first rise of cmp_ck the
pattern repeats every 32 clocks (the edge after each rise, the two after it, the edge before the
next rise).

**The calibration at fast, 1 ms ramp, seed 2, reported "time reversal" (CI of a7e4417): three attempts.**
Symptom: five "Error: time reversal (1.035500999 ms -> 1.0354979 ms) in Icarus Shim VPI" at a rising
clock edge; the run went on and printed 0.1125 mV, the figure of the same seed with the 100 us ramp,
but signoff voids a run with an ngspice error, so vos_cal has no value there.
Cause: the step that carried the edge (about 3 ns here, from 2.1 ns before the 1 ns pair's restart
had grown back) was rejected after the logic had taken the edge at 0.501 us + k us.
Attempt 1: two breakpoint pairs a period, as before T7: three reversals on the same deck (393 s).
Attempt 2: the pair 0.4 ns before the logic takes the edge (0.5005/0.5006 us): this deck ran without
reversal (0.1125 mV, 236 s), but in the next CI five other whole-buffer runs stopped 8.5 ns after an
edge ("timestep too small"), the start-up at tt among them: the steps, restarted at a few ps, were
still tiny when the logic's outputs switched. Attempt 3: the pair back at 20 ns before the edge, the
one setting under which every other whole-buffer run of CI finished. The deck is kept as
tests/cases/cal_reversal, and vos_cal stays pending with its tool reason.

**The planted fault m14_sized_for_15ua went uncaught in CI (a7e4417): the gain run at tt errored.**
Symptom: with M14 sized for 15 uA the follower cannot hold its output against the 20 uA load; at tt
the operating point solved from the power-up's end state stopped on a NaN ("trouble with node vin"),
so the row had no value, which signoff counts as an error, not as the fault caught. Cause: the guard
on VOUT was read only after the operating point. Fix: benches/op_guard.inc reads the guard at the end
of the power-up first and gives the search only a circuit that holds its output; a bench whose guard
fails prints its failing values and stops (gain at tt with the fault: adc_db -999; without: 132.4 dB,
signoff sim gain --corner tt).

**The model settled the rising 0.2 V step 21 % slower than the transistors (model_settle, limit 15 %).**
Symptom: first cut of model/mitrimbuffer.va at tt (OTA extracted): rising step 112.8 us against the
transistors' 93.0 us (21.3 %), falling 61.7 against 62.7 us. Cause: the high-gain path's state wound
up without bound while the output slewed, and the model had neither the boost that Cm's charge gives
M14 on a rising step (164 uA above the sustained 73.8 uA) nor M13's dead zone.
Attempt 1: the boost as a raised source limit: 50 us (46 % fast), since the transistors release that
charge after the output arrives. Attempt 2 (model alone against the saved transistor waveform): Cm's
charge as the state, with n2's rails, and trimn moving at a fixed rate below the rail: rising 127.2 us
(+37 %); the model used 1.32 V of trimn's range against the transistors' 0.57 V, so n2 left its rail
45 us late. trimn takes the pair's excess over M4's sink, which reverses as soon as M14's demand drops
below its sustained current; with that rate (srb (i14d - isrc) / ibst) the rising step read 89.3 us
(-4.0 %), the falling one 68.8 us (+9.7 %). Attempt 3: n2's rate per volt of residual, derived from
the loop's phase margin, was 4.10/us; measured in model_out's +-10 mV holds it is 3.61/us (poles the
model lacks add phase): rising 96.6 us (+3.8 %), falling 68.0 us (+8.5 %), met.
The first bench run of that model stopped at t = 0 of the power-up ("timestep too small", then
"trouble with node vin"): the model's output started at 0 V, the 1.2 V residual saturated the pair's
tanh and n2's rates and the equations went flat. Fix: `.nodeset v(vout_m)=1.2` in model_step.sp, and
the state written as q - n2q so that a first guess of zero is the rest point.
The falling edge's error sits in its tail: the transistors overshoot by 1.03 mV, just above the 1 mV
settling band, the model by about 1.4 mV; the model lacks a 0.1-0.2 V shift of n2 that follows trimn.

**A real clock pin through a stock input cell made the start-up run five times longer (clock_source).**
Symptom: the start-up at tt, 100 us ramp (236 s, 22,159 time points with CLK in the logic's event
domain) with CLK as an analog pin: a 1 ns-edge source through 2 kOhm and 20 fF into sg13g2_buf_1 on
VCORE, its output through an adc_bridge into the logic, por_n and cmp through the same cells. With no
load on the cells' outputs the run stopped at 294.5 us ("timestep too small") after 670 s; with 20 fF
and 10 fF there it finished in 1159 s (100,403 points, 23,798 rejected) and failed (err 10.4 mV,
t_ready 99); with 5 ns edges it was slower still. Cause, read from the time points of the first 300 us
(d_clkB): about 45 points inside each 1 ns input edge, at 7-10 ps, where the cell switches, twice a
period, and the restart after each corner: 150 points a microsecond against 17-38 with the event
clock.
The wrong result came from the bridge's band (0.45 V to 0.65 V) behind the cell: each edge reached
the logic as 0, X, 1, two rising edges (found in the logic bench, entry below).
A fourth cut, with the single-threshold bridge, the breakpoint pair kept before each rising edge and
the clock ended at its normal fall after DONE, gave the baseline's figures to the last digit at tt
(err 0.0371907 mV, t_ready 0.799757 ms) in 1818 s against 236 s: 187,387 time points, 7.7 times
as long. The same cut at slow and fast with the 1 ms ramp, run from the composed decks by hand since
signoff's 30-minute limit stopped them: err 0.0169 / 0.0522 mV, t_ready 0.7396 / 0.8251 ms, in
6015 s and 3194 s (303,947 and 306,950 points); the calibration at tt, 100 us ramp: 0.037191 mV in
1691 s. No run of the pin reported a time reversal. Where the points go, on the clock path alone
(source, cell, bridge, logic): 126-160 a period for source edges of 0.05-2 ns, falling edges of
20-100 ns and 5-60 fF on the cell's output; each edge of the cell takes about 35 steps of 7-10 ps
through its 150 ps output transition, set by the truncation error at reltol 1e-4, then about 17 to
grow back (trtol 7 and itl4 100 changed nothing). Without the 1 ns pair before each rising edge the
start-up at tt stopped 6.3 ns after a decision edge (327.5063 us, every node NaN in the last Newton
iterate), also with impact ionisation off in copies of the model cards (diagnosis only); with the
pair it finished, and as the steps after the edge are nearly the same either way, that may be
chance. Only tt, slow 1 ms, fast 1 ms and the calibration at tt were run.
Fix, in part: the IP's netlist has the pin (circuits/mitrimbuffer.spice, subcircuit mitrimbuffer: the
stock input cell, 20 fF on its output, one bridge threshold at half the rail), and the logic bench
around the model drives it through 1 kOhm with 5 ns edges (about 2 minutes a case against 25 s with
the clock straight into a bridge). The 28 whole-buffer runs of the locked rows run the same netlist
without the cell (mitrimbuffer_core); at eight to nine times their run time (171 CPU-minutes in the
CI of 72691c2) they would take CI past its 120 minutes. Open in signoff/pending (clock_source).

**The logic took each edge of an analog clock twice (logic bench around the model).**
Symptom: the first run of benches/logic_model.sp with the clock as an analog pin raised DONE at
546 us instead of 901 us. Cause: the adc_bridge's band between in_low and in_high (0.45 V, 0.65 V)
turns each edge into 0, X, 1, which the logic takes as two rising edges. Fix: the clock's bridge has
one threshold, half the core rail, as a stock input cell has. Also met there: a pulse source altered
to zero amplitude keeps its breakpoints, so after DONE the run still took 26 points a microsecond;
the bench moves the stopped clock's first edge to 1 s instead.

## The calibration with the logic in Verilator (vos_cal at fast, 1 ms ramp, seed 2: fourth attempt)

**The same calibration bench with the logic verilated, to see whether the voided run is Icarus's.**
The bench was benches/cal.sp with mitrimbuffer_core_vl (circuits/mitrimbuffer_vl.spice): the
same analog level, bridges, buffers and loads, the logic (rtl/sar_cal.sv through cal_logic) wrapped by
rtl/cal_logic_vl.sv and built by ngspice's vlnggen (make verilator, build/verilator/cal_logic_vl.so).
vlnggen orders ports by its own rules and its shim shifts an int, so the wrapper has one input vector
(clk, rst_n, cmp, the eleven outputs read back) and one output vector (the eleven outputs, a 12-bit
count of the clock edges the logic took and a 4-bit count of outputs that did not read back at the
next edge), each under 32 bits. The counts leave with DONE only, so they add no output event before
it. Verilator's shim keeps no time, so a rejected analog step that the logic had already taken raises
no error there; the bench counts CLK's rising edges in its event history and prints both counts.
make verilator-check runs the image alone against known answers (tests/cases/cal_vl_count: comparator
held high, then low; 713 edges counted by both, no output lost, codes 127 and 0).
Runs (the bench in a configuration of its own, --samples 2, seeds 1 and 2; OTA extracted, other blocks
from their schematics):
- fast, tramp=1m, seed 2: vos_abs_mv 0.1125, iq_ua 70.7948, the figures the Icarus run printed before
  signoff voided it; clock edges 1520 by the bench and 1520 by the logic, outputs missed 0. No "time
  reversal", no ngspice error or warning line; d_cosim printed once "XSPICE time is behind vtime"
  (XSPICE 1.03549788 ms, logic 1.035501 ms), the very edge and rollback of Icarus's reversal. Here it
  did no harm: the counts show that no edge was taken twice and no output lost (in a two-state model
  an edge sent again finds clk already high). signoff did not void the run. Seed 1: 0.0401008 mV, 66.0666 uA,
  1520/1520, 0 missed, no message. 1319 s of CPU for the two (on a machine loaded with seven runs).
  The same composed deck with the Icarus logic put back (plain ngspice, by hand) still reports the
  five reversals at 1.0355 ms and prints the same figures and 1520 edges, in 671 s of CPU.
- tt, tramp=100u: seed 1 0.0367249 mV, 49.9775 uA, 877/877 edges; seed 2 0.13388 mV, 54.5578 uA,
  874/874; 0 missed. The Icarus cal bench at the same settings: 0.0367249 mV, 49.9775 uA and 0.13388
  mV, 54.5578 uA, the same to the last digit. CPU: 781 s for the two Verilator runs, 1217 s for the
  three Icarus runs (the two seeds and the nominal iq run).
So the Verilator route gives vos_cal a value at fast, 1 ms, seed 2 (0.1125 mV, limit 0.5), and agrees
with Icarus where both run. Fix: the calibration bench (benches/cal.sp, rows vos_cal and iq) runs the
logic in Verilator, prints both edge counts and the outputs missed, and its figure edge_faults (the
counts' difference plus the outputs missed) is held at 0 by the project's row cal_edges on every run
of vos_cal. The start-up bench keeps Icarus, where no run has reported a reversal.

**vlnggen wrote its library as a bare ".so".** It names its output after the first argument ending in
".v"; with only SystemVerilog sources the name is empty. make verilator renames it.

**The first evaluation sent outputs out of reset, and d_cosim warned "output scheduled with
impossible delay (-2e-12)" at 1 ns.** Cause: Verilator starts every register at zero and sees no
negedge on a reset that is low from time 0, so until the first clock edge the logic sat in its zero
state (trim_lv[6], cal_n and park_n high), not in reset. Fix: the wrapper holds its outputs at zero,
the reset state and d_cosim's initial value, until the first clock edge, at which the reset (held by
por) is taken.

**With Verilator's --x-initial-edge the logic counted 714 clock edges against the clock's 713.**
The option was tried to fire the reset's initial edge; it also fires a posedge of the clock at the
first evaluation. Dropped; the edge count caught it.

**The shim keeps its last outputs in a static array**, so two d_cosim instances loading the same
library would share it: one instance a library (the benches have one).

**trim_step_seeds and trim_tempco missed at slow in the CI of c3644b4 (0.298 mV and 1.315 mV).**
Symptom: trim at slow, seed 1: the steps of codes 0-8 read 0.30 mV falling to 0.21 mV, the rest
0.17 mV; tempco at slow, seed 5: 1.3 mV. Cause: the signal-path benches (trim, tempco, mismatch,
iqrun) held the OTA unparked from power-up, so the mirror bias filter added for supply_step was never
bypassed and charged through its triode PMOS. At -20 C and ss its time constant is several times the
33 us of tt, so the offset still drifted when trim's codes began at 350 us and when tempco read its
cold point at 380 us. In the IP the output is parked during calibration, the filter bypassed, and it
has settled when the loop closes. Fix: the four benches hold calibrate and park for the first 60 us,
as the shifters do during power-up, then close the loop (mux first, output 2 us later). By signoff
sim at slow: trim seed 1 0.199 mV (0.298 before), tempco seed 5 0.159 mV (1.315 before).
In the CI of cec252f trim at tt, seeds 8 and 9, then stopped at 16.4 us ("timestep too small",
trouble at vin), inside the supply ramp, with calibrate and park raised from 0 V with VDDA. Park
alone through the ramp (calibrate low) stopped six other seeds at 14-23 us; with both low through
the ramp, as before, and raised from 25 us to 60 us (park to 62 us), all 33 trim runs ended, largest
step 0.206 mV (slow, seed 5; signoff sim signoff/mitrimbuffer.toml trim, every corner, seeds 1-10).
tempco, mismatch and iqrun take the same timing.

**The planted fault m14_sized_for_15ua went uncaught in the CI of cec252f: gain at fast voided.**
Symptom: "no item of spec:gain went from pass to fail", because gain at fast gave no value (the
command exited with "Transient op failed, timestep too small"); the run took 14.4 minutes. Cause:
with the power-up at 1 nF and 300 us the faulty follower still held VOUT within 10 mV at fast, so
the guard let the operating-point search run; the search failed and left no vout, the guard's
second check (VOUT more than 10 mV from VIN) then read nothing and did not fire, and benches/devices.py
voided the run on ngspice's errors. Fix: op_guard.inc passes only on a check that reads a vout and
prints a line when it fails; devices.py takes the values printed after that line, the bench's
failing values, and still fails a run with errors and no such line (tests/test_devices.py).

**The logic bench gave no value in the CI of b1c3920: two benches compiled the model at once.**
Symptom: logic_bench and logic_reset_x errored: "ld: cannot find build/model/mitrimbuffer.tmp.o1"
and "failed to compile model/mitrimbuffer.va" in the logic bench's make, while the model bench,
started at the same time, built the same file. Cause: both benches ask make for
build/model/mitrimbuffer.osdi, the recipe wrote a fixed temporary name, and OpenVAF names its
object files after the output, so the two compiles overwrote and removed each other's objects.
Fix: .ci/run runs make model before sign-off, and the recipe writes mitrimbuffer.PID.osdi and moves
it in place. Two makes of the model started together in a scratch folder both finished, and with
build/model removed `signoff sim signoff/mitrimbuffer.toml logic model -j 2` (4ef4104) met
logic_bench, logic_reset_x and model_settle (8.60 %), the two benches compiling at once. The CIs of
132065b and 0af95e4, with the fix, passed.

