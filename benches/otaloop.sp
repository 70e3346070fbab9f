otaloop: the drawn OTA alone as a follower, loop gain by Tian's method, ADC load, {cload} with 0.05 Ohm
* The OTA is the only block of the IP here, as the row asks (the drawn block alone, extracted). What
* the buffer puts around it in run mode at code 64 is stood in for by the bench, each part through
* its own source impedance or load:
* - ibias: the bias block's output, 1.0 uA drawn out of the OTA's reference diode (0.999 uA at tt
*   from the bias block's schematic; 0.85 to 1.17 uA over the crossed corners, sweeps/crossings.txt),
*   by a current source with 1 GOhm across it, the order of the bias block's cascoded output;
* - trimp, trimn: at code 64 the trim DAC puts 64 units into each line and its own sinks take the
*   same common mode back, so 1.2 nA is left on each (tt, schematic of bias and DAC, lines held at
*   0.45 V): no current here, only the DAC's output capacitance, 38 um of switch drain and a sink a
*   line, about 40 fF, and 10 fF of wire;
* - inn: the input switch in run mode, its transmission gates' 1 kOhm from the feedback sense, with
*   10 fF of wire at each end;
* - n2, vref_cal: the comparator's input gates (1u/0.45u) and 15 fF of wire each;
* - park, parkb: the shifters' outputs in run mode, at vss and vdda through 10 kOhm;
* - inp: VIN's 10 kOhm source and the input switch block's 2 pF filter at VIN.
* The whole buffer's pm row (bench loop) holds the OTA, extracted too, with those blocks themselves.
.param cload=10n

* SUPPLY AND INPUT
vdd vdda 0 {vdd}
vsrc vsrc 0 1.2
rsrc vsrc vin 10k
cvin vin 0 2.1p

* THE OTA
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib ota

* WHAT THE BUFFER PUTS AROUND IT (run mode, code 64)
ibias ib 0 dc 1u
rbias ib 0 1g
ctp trimp 0 50f
ctn trimn 0 50f
rsw fb inn 1k
cw_fb fb 0 10f
cw_inn inn 0 10f
cn2 n2 0 18f
cvref vref_cal 0 18f
rpark park 0 10k
vpb pb 0 {vdd}
rparkb pb parkb 10k

* FOLLOWER, PROBE BETWEEN OUTPUT AND SENSE
vi fb vout dc 0 ac 0
ii 0 fb dc 0 ac 0
resr vout vc 0.05
cl vc 0 {cload}
radc vout 0 60k

* POWER-UP
* From 0 V with the supply, VIN's source and the bias current ramped in 20 us, held to 1 ms: the
* follower charges its load and settles. benches/otaloop.py runs this block alone first and gives its
* last node voltages to the next block as .nodeset: ngspice's own DC stepping misses the run state at
* slow, and its transient operating point (optran) stalls at the first step at every corner.
.control
let vdd_dc = @vdd[dc]
let ib_dc = @ibias[dc]
let vsrc_dc = @vsrc[dc]
alter @vdd[pwl] = [ 0 0 20u $&vdd_dc ]
alter @ibias[pwl] = [ 0 0 20u $&ib_dc ]
alter @vsrc[pwl] = [ 0 0 20u $&vsrc_dc ]
tran 1u 1m 0.998m
.endc

* OPERATING POINT AND LOOP GAIN
* The guard: VOUT within 10 mV of VIN at the operating point, or the bench prints a failing value
* instead of a figure of a wrong state.
.control
op
let opbad = 0
if abs(v(vout)-v(vin)) > 10m
  let opbad = 1
end
alter vi acmag=1
alter ii acmag=0
ac dec 20 0.01 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 20 0.01 100meg
let ip1 = ac1.i(vi)
let vp1 = ac1.v(fb)
let ip2 = ac2.i(vi)
let vp2 = ac2.v(fb)
let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac f0 when tmag=0 fall=1
if op1.opbad > 0
  let f0 = -1
  echo "pm_deg = -999"
  echo "ugf_khz = 0"
end
if f0 > 0
  meas ac ph0 find tph at=f0
  let pm = 180 + ph0
  let ugf = f0/1k
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf"
end
.endc
.end
