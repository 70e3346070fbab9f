cmpvos: the comparator's own offset by a ramp of decisions, with its clock driver and shifters
* Part of bench cmpoff (benches/cmpoff.py), which sets vcm to the parked OTA's vref_cal at the
* corner (1.34-1.39 V at slow, not the 0.9 V of the plan) and refers the offset through the gain.

vdd vdda 0 {vdd}
vcc vcore 0 {vcore}

* INPUTS: inp ramps 16 decisions from -96 mV to +96 mV about vcm (12.8 mV a decision), inn at
* vcm; both through 100 kOhm with 15 fF of wire, like n2 and vref_cal, so kickback counts.
* The ramp's source value is read, not the pin, which carries the kickback.
vcm cm 0 {vcm}
vramp rp cm pwl(0 -96m 3u -96m 18u 96m)
rcp rp cinp 100k
rcn cm cinn 100k
cw_p cinp 0 15f
cw_n cinn 0 15f

* CLOCK: 1 MHz on the core rail through a stock buffer and the shifter, as from the logic
vck lck 0 pulse(0 {vcore} 2u 5n 5n 495n 1u)
xdrv lck_b lck vcore 0 sg13g2_buf_1
vporoff poroff 0 0
xup vdda vcore 0 lck_b ck ckb poroff levelup
xcmp vdda 0 cinp cinn ck q qb comparator
xdn vcore 0 q qc leveldn
cqc qc 0 5f

.control
tran 0.5u 18.6u
* q must be low after the decision at -96 mV, so that its first rise is a decision.
meas tran q_before find v(q) at=2.9u
meas tran t_flip when v(q)=1.0 rise=1 from=3u
let vr = v(rp) - v(cm)
meas tran v_hi find vr at=t_flip
let t_lo = t_flip - 1u
meas tran v_lo find vr at=t_lo
let hi_mv = v_hi*1e3
let lo_mv = v_lo*1e3
let qb_v = q_before
echo "q_before_v = $&qb_v"
echo "vos_lo_mv = $&lo_mv"
echo "vos_hi_mv = $&hi_mv"
.endc
.end
