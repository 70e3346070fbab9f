cmpgain: the gain from the OTA input to n2 at the parked operating point where n2 sits at vref_cal
* Part of bench cmpoff (benches/cmpoff.py), which refers the comparator's own offset through it.

* SUPPLY
vdd vdda 0 {vdd}

* OTA PARKED, CODE 64, BOTH INPUTS AT VIN
* inn is fed through 1 kOhm, about the input switch's on-resistance.
vsrc vsrc 0 1.2
rsrc vsrc vinp 10k
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
* ib_por feeds por's input diode; that diode stands for por here
xpor_in ib_por ib_por vdda vdda sg13_hv_pmos w=5u l=10u
xota vdda 0 vinp vinn out trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vinp ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
* the comparator's inputs load n2 and vref_cal (held in reset)
xcmp_load vdda 0 n2 vref_cal 0 q_load qb_load comparator
resr out vc 0.05
cl vc 0 1n
radc out 0 60k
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

* SERVO (bench side): holds n2 at vref_cal, where the comparator decides.
* bsv drives g (vref_cal - n2) into sv, inn = VIN + v(sv); at DC v(sv) = g rlk (vref_cal - n2).
* g = 10^vu S, 1e-20 (off) for the power-up; in the homotopy's sweep it rises with h, to 1e-8
* (DC gain 1e4, n2 within a microvolt of vref_cal) from h = 10 on. rsv and csv only shape the
* servo in time; no transient runs with it on. The gain is the ratio of the nodes' own AC
* voltages, which the servo does not enter.
bsv 0 sv i = pow(10, min(v(u), v(h) - 18))*(v(vref_cal) - v(n2))
* HOMOTOPY (bench side): conductances of 10^-h S from n1 to n2 and from n2 to vref_cal. At h = 3
* (the power-up) the stage has a gain of about one and cannot rail; h = 30 (the held point) leaves
* 1e-30 S, nothing against the stage's own 10 pS at n2.
bg12 xota.n1 n2 i = pow(10, -v(h))*(v(xota.n1) - v(n2))
bg2 n2 0 i = pow(10, -v(h))*(v(n2) - v(vref_cal))
vh h 0 dc 3
vu u 0 dc -20
rsv sv sz 1meg
csv sz 0 16p
rlk sv 0 1e12
esv s vsrc sv 0 1
vdiff vinn_s s dc 0 ac 1
rinn vinn_s vinn 1k

.include "$ROOT/benches/cmpgain_nodes.inc"
.control
* OPERATING POINT: supplies and VIN ramp in 20 us with the servo off and h = 3, and the bias
* starts; every net gets a nodeset at the power-up's last value (30 us). A DC sweep of h then takes
* the stage from a gain of about one (servo DC gain 1e-3) to its own gain with the servo at 1e4,
* each point solved from the last: n2 stays near vref_cal all the way and never leaves a rail,
* where a sweep of the servo's gain alone stopped (design notes, cmpoff). Nodesets again from the
* sweep's last point, and the operating point with the homotopy gone (h = 30) converges at once,
* as in benches/op_guard.inc.
let vdd_dc = @vdd[dc]
let vsrc_dc = @vsrc[dc]
alter @vdd[pwl] = [ 0 0 20u $&vdd_dc ]
alter @vsrc[pwl] = [ 0 0 20u $&vsrc_dc ]
save all
tran 1u 30u
let last = length(time) - 1
let d_tran = v(n2)[last] - v(vref_cal)[last]
print d_tran
.endc
.include "$ROOT/benches/cmpgain_nodes_set.inc"
.control
delete all
reset
alter vu dc = -8
dc vh 3 16 0.1
let d_dc = v(n2)[length(v(n2)) - 1] - v(vref_cal)[length(v(n2)) - 1]
print d_dc
.endc
.include "$ROOT/benches/cmpgain_nodes_set.inc"
.control
delete all
reset
alter vu dc = -8
alter vh dc = 30
op
let held_uv = abs(v(n2) - v(vref_cal))*1e6
let vref_v = v(vref_cal)
echo "held_uv = $&held_uv"
echo "vref_cal_v = $&vref_v"
* GAIN AT THE HELD POINT, at 0.01 Hz: flat there at every corner (the first pole is near 1 kHz)
ac lin 1 0.01 0.01
let g_x = abs((v(n2) - v(vref_cal))/(v(vinp) - v(vinn)))
let gdb = db(g_x)
echo "gain_n2_db = $&gdb"
.endc
.end
