cmpoff: comparator offset by a slow ramp, and the gain from the OTA input to n2 in the calibration state
.param code=64

* SUPPLIES
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}

* OTA PARKED, BOTH INPUTS NEAR VIN
* inn is fed through 1 kOhm, about the input switch's on-resistance.
vsrc vsrc 0 1.2
rsrc vsrc vinp 10k
* Bench-side servo: inn = vinp + 0.1 (vref_cal - n2) at DC puts n2 near vref_cal, where the comparator
* decides (the parked state of the calibration's last decision). The gain is the ratio of the nodes'
* own AC voltages, so the servo, which sets the operating point, does not enter it. Where the servo
* leaves n2 off vref_cal, the stage is nearer a limit and its gain lower, so the referred offset
* printed is larger than at the decision point. The servo is switched off for the transient, where a
* loop round the open stage rings; the comparator under test there has inputs of its own.
eservo s vsrc vref_cal n2 0.1
vdiff vinn_s s dc 0 ac 1
rinn vinn_s vinn 1k
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
* ib_por feeds por's input diode; that diode stands for por here (por's own start-up states only
* burden the operating-point search of this bench, and por draws nothing from the nodes read).
xpor_in ib_por ib_por vdda vdda sg13_hv_pmos w=5u l=10u
xota vdda 0 vinp vinn out trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vinp ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xcmp_load vdda 0 n2 vref_cal 0 q_load qb_load comparator
resr out vc 0.05
cl vc 0 1n
radc out 0 60k

* SHIFTER LEVELS, CODE 64, PARKED
vpark park 0 {vdd}
vparkb parkb 0 0
vb6 b6 0 {vdd}
vbb6 bb6 0 0
vb5 b5 0 0
vbb5 bb5 0 {vdd}
vb4 b4 0 0
vbb4 bb4 0 {vdd}
vb3 b3 0 0
vbb3 bb3 0 {vdd}
vb2 b2 0 0
vbb2 bb2 0 {vdd}
vb1 b1 0 0
vbb1 bb1 0 {vdd}
vb0 b0 0 0
vbb0 bb0 0 {vdd}

* COMPARATOR ALONE, RAMPED
* inp ramps from -100 mV to +100 mV about 0.9 V in 50 us, 4 mV a decision: referred through the gain
* to n2 (about 100 dB) a step is well under a microvolt, and fewer decisions give the solver fewer
* chances to stall (see the design notes). Both inputs through 100 kOhm,
* like n2 and vref_cal, with their 15 fF of wire, so kickback counts. The clock comes through a level shifter.
vcm cm 0 0.9
vramp rp cm pwl(0 -100m 50u -100m 100u 100m)
rcp rp cinp 100k
rcn cm cinn 100k
cw_p cinp 0 15f
cw_n cinn 0 15f
vck lck 0 pulse(0 1.2 2u 5n 5n 495n 1u)
xdrv lck_b lck vcore 0 sg13g2_buf_1
vporoff poroff 0 0
xup vdda vcore 0 lck_b ck ckb poroff levelup
xcmp vdda 0 cinp cinn ck q qb comparator
xdn vcore 0 q qc leveldn
cqc qc 0 5f

.control
* GAIN TO N2, PARKED
* Small-signal gain from the OTA's input to n2 at the servo-held operating point, at 0.1 Hz (below
* every pole of the parked stage). (A separate op to print n2 - vref_cal was dropped: it repeats the
* operating-point search, which fails by itself in some runs where the one inside .ac converges.)
ac lin 1 0.1 0.1
let g_x = abs((v(n2) - v(vref_cal))/(v(vinp) - v(vinn)))
let gdb = db(g_x)
echo "gain_n2_db = $&gdb"

* COMPARATOR OFFSET
alter eservo gain = 0
* 20 ns steps at most, as in the trim bench (see the design notes)
tran 0.2u 100u 0 20n
* The ramp's source value is read, not the comparator's pin, which carries the kickback.
* q must be low before the ramp starts, so that its first rise is a decision.
meas tran q_before find v(q) at=49u
meas tran t_flip when v(q)=1.0 rise=1 from=50u
let vr = v(rp) - v(cm)
meas tran vos_cmp find vr at=$&t_flip
let vc_mv = vos_cmp*1e3
* g_x lives in the AC plot (ac1); the transient made a new current plot
let vin_uv = abs(vos_cmp)/ac1.g_x*1e6
if q_before > 0.6
  let vin_uv = 999
end
echo "vos_cmp_mv = $&vc_mv"
echo "vos_in_uv = $&vin_uv"
.endc
.end
