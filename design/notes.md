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

## Trim DAC

**128 codes took 20 minutes a corner, and the whole buffer's operating point stalled.**
Symptom: 10 s per operating point; the follower with the DAC in it did not converge in a minute.
Cause: 129 unit instances of eight-high stacks made a matrix of about 4000 equations.
Fix: one eight-high stack per bit, 2^k unit fingers wide. Its gate area, and so its mismatch, is that
of 2^k separate units, at a thirtieth of the devices; the operating point takes 2.6 s.

**Major-carry step too wide with four-high units.**
Cause: 0.85 % unit sigma gives 9.6 % sigma on the 63-64 step, 0.26 mV at fast +3 sigma.
Fix: eight-high stacks (1u/80u a unit), about 5-7 % sigma on that step.

## Comparator

**Hysteresis of a few mV.**
Cause: the SR latch loaded the StrongARM's outputs directly, and its input capacitance depends on its
state. Fix: equal inverters on both outputs ahead of a NAND SR latch.
