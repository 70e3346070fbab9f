biasup: bias start-up from a supply ramp of {tramp}, loaded by its consumers
.param tramp=1m code=64

* SUPPLIES
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tramp/2} 1.2)
rsrc vsrc vin 10k

* BIAS AND ITS CONSUMERS
* vam measures the OTA's reference current.
xbias vdda 0 ib_ota_m ib_dac ib_por bias_ok bias
vam ib_ota ib_ota_m 0
xpor vdda vcore 0 bias_ok vin ib_por por por_n por
xota vdda 0 vin vout out trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k
rfb out vout 1

* SHIFTER LEVELS, CODE 64, RUNNING
vpark park 0 0
vparkb parkb vdda 0
vb6 b6 vdda 0
vbb6 bb6 0 0
vb5 b5 0 0
vbb5 bb5 vdda 0
vb4 b4 0 0
vbb4 bb4 vdda 0
vb3 b3 0 0
vbb3 bb3 vdda 0
vb2 b2 0 0
vbb2 bb2 vdda 0
vb1 b1 0 0
vbb1 bb1 vdda 0
vb0 b0 0 0
vbb0 bb0 vdda 0

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 {tramp+300u}
rstop tstop 0 1meg
.save v(tstop) v(vdda) i(vam)
.tran 0.2u {tramp+300u}
.control
run
let tfin = v(tstop)[0]
let aborted = 0
if time[length(time)-1] < 0.999*tfin
  let aborted = 1
end
let ib = abs(i(vam))
let n = length(time)
let ifinal = ib[n-1]
meas tran t25 when v(vdda)=2.4999 rise=1
* LAST TIME OUTSIDE 10 %
let tlast = 0
let k = 0
while k < n
  if abs(ib[k] - ifinal) > 0.1*ifinal
    let tlast = time[k]
  end
  let k = k + 1
end
let tb = (tlast - t25)*1e6
if tb < 0
  let tb = 0
end
let ibf = ifinal*1e9
if aborted > 0
  let ibf = 0
  let tb = 9999
end
echo "ib_ota_na = $&ibf"
echo "t_bias_us = $&tb"
.endc
.end
